* multiplexer with the enable latch nodes hold0 to hold7 and nothing else of the real cell

.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1

.subckt smux p1 p2 p3 p4 p5 p6 p7 p8 s0 s1 s2 s3 s4 s5 s6 s7 out vdd vss
xkeep0 kn0 hold0 vdd vss sg13g2_inv_1
xback0 hold0 kn0 vdd vss sg13g2_inv_1
xkeep1 kn1 hold1 vdd vss sg13g2_inv_1
xback1 hold1 kn1 vdd vss sg13g2_inv_1
xkeep2 kn2 hold2 vdd vss sg13g2_inv_1
xback2 hold2 kn2 vdd vss sg13g2_inv_1
xkeep3 kn3 hold3 vdd vss sg13g2_inv_1
xback3 hold3 kn3 vdd vss sg13g2_inv_1
xkeep4 kn4 hold4 vdd vss sg13g2_inv_1
xback4 hold4 kn4 vdd vss sg13g2_inv_1
xkeep5 kn5 hold5 vdd vss sg13g2_inv_1
xback5 hold5 kn5 vdd vss sg13g2_inv_1
xkeep6 kn6 hold6 vdd vss sg13g2_inv_1
xback6 hold6 kn6 vdd vss sg13g2_inv_1
xkeep7 kn7 hold7 vdd vss sg13g2_inv_1
xback7 hold7 kn7 vdd vss sg13g2_inv_1
xout out hold0 vdd vss sg13g2_inv_1
.ends smux
