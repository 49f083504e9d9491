* Run-time probe: 100 sg13_lv inverters (200 transistors) at 533 MHz

vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0.2n 30p 30p 0.908n 1.876n)
rsrc src n0 50

xn0 n1 n0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp0 n1 n0 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw0 n1 0 2f
xn1 n2 n1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp1 n2 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw1 n2 0 2f
xn2 n3 n2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp2 n3 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw2 n3 0 2f
xn3 n4 n3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp3 n4 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw3 n4 0 2f
xn4 n5 n4 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp4 n5 n4 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw4 n5 0 2f
xn5 n6 n5 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp5 n6 n5 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw5 n6 0 2f
xn6 n7 n6 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp6 n7 n6 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw6 n7 0 2f
xn7 n8 n7 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp7 n8 n7 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw7 n8 0 2f
xn8 n9 n8 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp8 n9 n8 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw8 n9 0 2f
xn9 n10 n9 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp9 n10 n9 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw9 n10 0 2f
xn10 n11 n10 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp10 n11 n10 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw10 n11 0 2f
xn11 n12 n11 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp11 n12 n11 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw11 n12 0 2f
xn12 n13 n12 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp12 n13 n12 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw12 n13 0 2f
xn13 n14 n13 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp13 n14 n13 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw13 n14 0 2f
xn14 n15 n14 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp14 n15 n14 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw14 n15 0 2f
xn15 n16 n15 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp15 n16 n15 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw15 n16 0 2f
xn16 n17 n16 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp16 n17 n16 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw16 n17 0 2f
xn17 n18 n17 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp17 n18 n17 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw17 n18 0 2f
xn18 n19 n18 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp18 n19 n18 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw18 n19 0 2f
xn19 n20 n19 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp19 n20 n19 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw19 n20 0 2f
xn20 n21 n20 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp20 n21 n20 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw20 n21 0 2f
xn21 n22 n21 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp21 n22 n21 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw21 n22 0 2f
xn22 n23 n22 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp22 n23 n22 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw22 n23 0 2f
xn23 n24 n23 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp23 n24 n23 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw23 n24 0 2f
xn24 n25 n24 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp24 n25 n24 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw24 n25 0 2f
xn25 n26 n25 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp25 n26 n25 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw25 n26 0 2f
xn26 n27 n26 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp26 n27 n26 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw26 n27 0 2f
xn27 n28 n27 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp27 n28 n27 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw27 n28 0 2f
xn28 n29 n28 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp28 n29 n28 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw28 n29 0 2f
xn29 n30 n29 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp29 n30 n29 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw29 n30 0 2f
xn30 n31 n30 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp30 n31 n30 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw30 n31 0 2f
xn31 n32 n31 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp31 n32 n31 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw31 n32 0 2f
xn32 n33 n32 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp32 n33 n32 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw32 n33 0 2f
xn33 n34 n33 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp33 n34 n33 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw33 n34 0 2f
xn34 n35 n34 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp34 n35 n34 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw34 n35 0 2f
xn35 n36 n35 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp35 n36 n35 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw35 n36 0 2f
xn36 n37 n36 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp36 n37 n36 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw36 n37 0 2f
xn37 n38 n37 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp37 n38 n37 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw37 n38 0 2f
xn38 n39 n38 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp38 n39 n38 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw38 n39 0 2f
xn39 n40 n39 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp39 n40 n39 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw39 n40 0 2f
xn40 n41 n40 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp40 n41 n40 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw40 n41 0 2f
xn41 n42 n41 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp41 n42 n41 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw41 n42 0 2f
xn42 n43 n42 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp42 n43 n42 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw42 n43 0 2f
xn43 n44 n43 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp43 n44 n43 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw43 n44 0 2f
xn44 n45 n44 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp44 n45 n44 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw44 n45 0 2f
xn45 n46 n45 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp45 n46 n45 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw45 n46 0 2f
xn46 n47 n46 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp46 n47 n46 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw46 n47 0 2f
xn47 n48 n47 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp47 n48 n47 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw47 n48 0 2f
xn48 n49 n48 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp48 n49 n48 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw48 n49 0 2f
xn49 n50 n49 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp49 n50 n49 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw49 n50 0 2f
xn50 n51 n50 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp50 n51 n50 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw50 n51 0 2f
xn51 n52 n51 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp51 n52 n51 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw51 n52 0 2f
xn52 n53 n52 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp52 n53 n52 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw52 n53 0 2f
xn53 n54 n53 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp53 n54 n53 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw53 n54 0 2f
xn54 n55 n54 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp54 n55 n54 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw54 n55 0 2f
xn55 n56 n55 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp55 n56 n55 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw55 n56 0 2f
xn56 n57 n56 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp56 n57 n56 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw56 n57 0 2f
xn57 n58 n57 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp57 n58 n57 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw57 n58 0 2f
xn58 n59 n58 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp58 n59 n58 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw58 n59 0 2f
xn59 n60 n59 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp59 n60 n59 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw59 n60 0 2f
xn60 n61 n60 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp60 n61 n60 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw60 n61 0 2f
xn61 n62 n61 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp61 n62 n61 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw61 n62 0 2f
xn62 n63 n62 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp62 n63 n62 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw62 n63 0 2f
xn63 n64 n63 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp63 n64 n63 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw63 n64 0 2f
xn64 n65 n64 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp64 n65 n64 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw64 n65 0 2f
xn65 n66 n65 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp65 n66 n65 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw65 n66 0 2f
xn66 n67 n66 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp66 n67 n66 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw66 n67 0 2f
xn67 n68 n67 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp67 n68 n67 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw67 n68 0 2f
xn68 n69 n68 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp68 n69 n68 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw68 n69 0 2f
xn69 n70 n69 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp69 n70 n69 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw69 n70 0 2f
xn70 n71 n70 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp70 n71 n70 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw70 n71 0 2f
xn71 n72 n71 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp71 n72 n71 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw71 n72 0 2f
xn72 n73 n72 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp72 n73 n72 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw72 n73 0 2f
xn73 n74 n73 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp73 n74 n73 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw73 n74 0 2f
xn74 n75 n74 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp74 n75 n74 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw74 n75 0 2f
xn75 n76 n75 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp75 n76 n75 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw75 n76 0 2f
xn76 n77 n76 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp76 n77 n76 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw76 n77 0 2f
xn77 n78 n77 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp77 n78 n77 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw77 n78 0 2f
xn78 n79 n78 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp78 n79 n78 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw78 n79 0 2f
xn79 n80 n79 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp79 n80 n79 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw79 n80 0 2f
xn80 n81 n80 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp80 n81 n80 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw80 n81 0 2f
xn81 n82 n81 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp81 n82 n81 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw81 n82 0 2f
xn82 n83 n82 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp82 n83 n82 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw82 n83 0 2f
xn83 n84 n83 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp83 n84 n83 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw83 n84 0 2f
xn84 n85 n84 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp84 n85 n84 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw84 n85 0 2f
xn85 n86 n85 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp85 n86 n85 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw85 n86 0 2f
xn86 n87 n86 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp86 n87 n86 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw86 n87 0 2f
xn87 n88 n87 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp87 n88 n87 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw87 n88 0 2f
xn88 n89 n88 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp88 n89 n88 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw88 n89 0 2f
xn89 n90 n89 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp89 n90 n89 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw89 n90 0 2f
xn90 n91 n90 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp90 n91 n90 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw90 n91 0 2f
xn91 n92 n91 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp91 n92 n91 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw91 n92 0 2f
xn92 n93 n92 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp92 n93 n92 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw92 n93 0 2f
xn93 n94 n93 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp93 n94 n93 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw93 n94 0 2f
xn94 n95 n94 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp94 n95 n94 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw94 n95 0 2f
xn95 n96 n95 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp95 n96 n95 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw95 n96 0 2f
xn96 n97 n96 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp96 n97 n96 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw96 n97 0 2f
xn97 n98 n97 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp97 n98 n97 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw97 n98 0 2f
xn98 n99 n98 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp98 n99 n98 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw98 n99 0 2f
xn99 n100 n99 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp99 n100 n99 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw99 n100 0 2f

.option method=trap acct
.tran 1p 40n 0 10p
.meas tran chain_edge when v(n100)='vdd/2' rise=10

.end
