v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -700 0 0 {name=p1 lab=tap}
C {devices/ipin.sym} -1000 -660 0 0 {name=p2 lab=pe2}
C {devices/ipin.sym} -1000 -620 0 0 {name=p3 lab=pd4}
C {devices/ipin.sym} -1000 -580 0 0 {name=p4 lab=pe4}
C {devices/ipin.sym} -1000 -540 0 0 {name=p5 lab=pd6}
C {devices/ipin.sym} -1000 -500 0 0 {name=p6 lab=pe6}
C {devices/ipin.sym} -1000 -460 0 0 {name=p7 lab=s}
C {devices/ipin.sym} -1000 -420 0 0 {name=p8 lab=idle}
C {devices/opin.sym} -1000 -380 0 0 {name=p9 lab=pb}
C {devices/opin.sym} -1000 -340 0 0 {name=p10 lab=pd}
C {devices/opin.sym} -1000 -300 0 0 {name=p11 lab=pe}
C {devices/opin.sym} -1000 -260 0 0 {name=p12 lab=enb}
C {devices/iopin.sym} -1000 -220 0 0 {name=p13 lab=hold}
C {devices/iopin.sym} -1000 -180 0 0 {name=p14 lab=xset}
C {devices/iopin.sym} -1000 -140 0 0 {name=p15 lab=xclear}
C {devices/iopin.sym} -1000 -100 0 0 {name=p16 lab=set_foot}
C {devices/iopin.sym} -1000 -60 0 0 {name=p17 lab=clear_foot}
C {devices/iopin.sym} -1000 -20 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -1000 20 0 0 {name=p19 lab=vss}
T {One branch of the multiplexer, on tap p(k). While en is high its stacks pull xset low from p(k) rising to p(k+2) rising, and xclear low from p(k+4) rising to p(k+6) rising.} -700 -900 0 0 0.3 0.3 {}
T {The select is asked for while p(k+4) and p(k+6) are low (ask, a latch open at power-up too), and taken into hold while p(k+6) is high and p(k) low, after the clear and before the next set.} -700 -860 0 0 0.3 0.3 {}
T {A branch asks for its phase only while no branch has en (idle) or it has en itself, so a select change drops the old phase first, and ask has two eighths of a period to settle before it is taken.} -700 -820 0 0 0.3 0.3 {}
T {tap chain} -700 -740 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -660 0 0 {name=xin VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -640 -660 0 0 {name=l1 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -560 -660 0 1 {name=l2 sig_type=std_logic lab=pb}
T {inv_1: the only gate on the tap} -640 -630 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -600 -560 0 0 {name=xd VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -640 -560 0 0 {name=l3 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -560 -560 0 1 {name=l4 sig_type=std_logic lab=pd}
T {inv_2: pd opens a set and a clear alike, and times the latches} -640 -530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -460 0 0 {name=xe VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -640 -460 0 0 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -560 -460 0 1 {name=l6 sig_type=std_logic lab=pe}
T {inv_1: pe closes a set and a clear, and times the latches} -640 -430 0 0 0.2 0.2 {}
T {set and clear stacks} -300 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -660 0 0 {name=MNSE
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -690 0 1 {name=l7 sig_type=std_logic lab=xset}
C {devices/lab_pin.sym} -320 -660 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -280 -630 0 1 {name=l9 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} -280 -660 0 1 {name=l10 sig_type=std_logic lab=vss}
T {1.5u: en next to xset, so a branch without en adds one drain to xset} -210 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -560 0 0 {name=MNSO
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -590 0 1 {name=l11 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l12 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -280 -530 0 1 {name=l13 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} -280 -560 0 1 {name=l14 sig_type=std_logic lab=vss}
T {1.5u: set on p(k) rising, three in series} -210 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -460 0 0 {name=MNSC
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -490 0 1 {name=l15 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} -320 -460 0 0 {name=l16 sig_type=std_logic lab=pe2}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l17 sig_type=std_logic lab=set_foot}
C {devices/lab_pin.sym} -280 -460 0 1 {name=l18 sig_type=std_logic lab=vss}
T {1.5u: until p(k+2) rises} -210 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -660 0 0 {name=MNCE
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -690 0 1 {name=l19 sig_type=std_logic lab=xclear}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l21 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 220 -660 0 1 {name=l22 sig_type=std_logic lab=vss}
T {1.5u: the set stack's twin} 290 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=MNCO
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l23 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l24 sig_type=std_logic lab=pd4}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l25 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l26 sig_type=std_logic lab=vss}
T {1.5u: clear on p(k+4) rising} 290 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -460 0 0 {name=MNCC
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l27 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l28 sig_type=std_logic lab=pe6}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l29 sig_type=std_logic lab=clear_foot}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l30 sig_type=std_logic lab=vss}
T {1.5u: until p(k+6) rises} 290 -480 0 0 0.2 0.2 {}
T {ask = s and (en or idle), open while p(k+4) and p(k+6) are low} -300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -220 0 0 {name=MPAS
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -220 0 0 {name=l32 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l33 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -280 -220 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {0.6u: ask is not timed, so small} -210 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 0 {name=MPAE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l36 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l37 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {0.6u: as MPAS} 290 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MPAI
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l39 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l40 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l41 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {0.6u: as MPAS} 290 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -120 0 0 {name=MPAW
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l43 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -320 -120 0 0 {name=l44 sig_type=std_logic lab=pd4}
C {devices/lab_pin.sym} -280 -90 0 1 {name=l45 sig_type=std_logic lab=gw}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {0.6u: as MPAS} -210 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -20 0 0 {name=MPAV
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l47 sig_type=std_logic lab=gw}
C {devices/lab_pin.sym} -320 -20 0 0 {name=l48 sig_type=std_logic lab=pd6}
C {devices/lab_pin.sym} -280 10 0 1 {name=l49 sig_type=std_logic lab=ask_b}
C {devices/lab_pin.sym} -280 -20 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {0.6u: as MPAS} -210 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MNAV
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 70 0 1 {name=l51 sig_type=std_logic lab=ask_b}
C {devices/lab_pin.sym} -320 100 0 0 {name=l52 sig_type=std_logic lab=pe6}
C {devices/lab_pin.sym} -280 130 0 1 {name=l53 sig_type=std_logic lab=hw}
C {devices/lab_pin.sym} -280 100 0 1 {name=l54 sig_type=std_logic lab=vss}
T {0.5u: ask is not timed, so small} -210 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MNAW
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 170 0 1 {name=l55 sig_type=std_logic lab=hw}
C {devices/lab_pin.sym} -320 200 0 0 {name=l56 sig_type=std_logic lab=pe4}
C {devices/lab_pin.sym} -280 230 0 1 {name=l57 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} -280 200 0 1 {name=l58 sig_type=std_logic lab=vss}
T {0.5u: as MNAV} -210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MNAS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 270 0 1 {name=l59 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} -320 300 0 0 {name=l60 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -280 330 0 1 {name=l61 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} -280 300 0 1 {name=l62 sig_type=std_logic lab=vss}
T {0.5u: as MNAV} -210 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=MNAE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 370 0 1 {name=l63 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} -320 400 0 0 {name=l64 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -280 430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 400 0 1 {name=l66 sig_type=std_logic lab=vss}
T {0.5u: as MNAV} -210 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNAI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l67 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l68 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 220 430 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l70 sig_type=std_logic lab=vss}
T {0.5u: as MNAV} 290 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=MPAQ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 10 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 40 0 0 {name=l72 sig_type=std_logic lab=ask_b}
C {devices/lab_pin.sym} 220 70 0 1 {name=l73 sig_type=std_logic lab=ask}
C {devices/lab_pin.sym} 220 40 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {0.5u: ask to the hold gate and the keeper} 290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MNAQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 110 0 1 {name=l75 sig_type=std_logic lab=ask}
C {devices/lab_pin.sym} 180 140 0 0 {name=l76 sig_type=std_logic lab=ask_b}
C {devices/lab_pin.sym} 220 170 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 140 0 1 {name=l78 sig_type=std_logic lab=vss}
T {0.3u: as MPAQ} 290 120 0 0 0.2 0.2 {}
T {ask keeper, on while p(k+4) or p(k+6) is high. A clocked inverter rather than a weak one, so a sample taken while s or idle moves settles long before hold takes it} 700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 0 {name=MPKA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l80 sig_type=std_logic lab=ask}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l81 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {0.3u: the keeper only holds} 790 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MPKA4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l83 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l84 sig_type=std_logic lab=pe4}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l85 sig_type=std_logic lab=ask_b}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {0.3u: as MPKA} 790 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=MPKA6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l87 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l88 sig_type=std_logic lab=pe6}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l89 sig_type=std_logic lab=ask_b}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {0.3u: as MPKA} 1290 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNKA4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l91 sig_type=std_logic lab=ask_b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l92 sig_type=std_logic lab=pd4}
C {devices/lab_pin.sym} 720 30 0 1 {name=l93 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 720 0 0 1 {name=l94 sig_type=std_logic lab=vss}
T {0.3u: as MPKA} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNKA6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l95 sig_type=std_logic lab=ask_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l96 sig_type=std_logic lab=pd6}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l97 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l98 sig_type=std_logic lab=vss}
T {0.3u: as MPKA} 1290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNKA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 70 0 1 {name=l99 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 680 100 0 0 {name=l100 sig_type=std_logic lab=ask}
C {devices/lab_pin.sym} 720 130 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l102 sig_type=std_logic lab=vss}
T {0.3u: as MPKA} 790 80 0 0 0.2 0.2 {}
T {hold = not ask, open while p(k+6) is high and p(k) low} 700 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPHA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l104 sig_type=std_logic lab=ask}
C {devices/lab_pin.sym} 720 330 0 1 {name=l105 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 720 300 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {1u: hold settles early in its window} 790 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPHW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 0 1 {name=l107 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 680 400 0 0 {name=l108 sig_type=std_logic lab=pe6}
C {devices/lab_pin.sym} 720 430 0 1 {name=l109 sig_type=std_logic lab=hq}
C {devices/lab_pin.sym} 720 400 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {1u: as MPHA} 790 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MPHV
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 470 0 1 {name=l111 sig_type=std_logic lab=hq}
C {devices/lab_pin.sym} 680 500 0 0 {name=l112 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 720 530 0 1 {name=l113 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 500 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {1u: as MPHA} 790 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 620 0 0 {name=MNHV
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 590 0 1 {name=l115 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 680 620 0 0 {name=l116 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 720 650 0 1 {name=l117 sig_type=std_logic lab=hr}
C {devices/lab_pin.sym} 720 620 0 1 {name=l118 sig_type=std_logic lab=vss}
T {0.7u: as MPHA} 790 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MNHW
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 690 0 1 {name=l119 sig_type=std_logic lab=hr}
C {devices/lab_pin.sym} 680 720 0 0 {name=l120 sig_type=std_logic lab=pd6}
C {devices/lab_pin.sym} 720 750 0 1 {name=l121 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 720 720 0 1 {name=l122 sig_type=std_logic lab=vss}
T {0.7u: as MPHA} 790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 820 0 0 {name=MNHA
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 790 0 1 {name=l123 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 680 820 0 0 {name=l124 sig_type=std_logic lab=ask}
C {devices/lab_pin.sym} 720 850 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 820 0 1 {name=l126 sig_type=std_logic lab=vss}
T {0.7u: as MPHA} 790 800 0 0 0.2 0.2 {}
T {hold keeper, on while p(k+6) is low or p(k) high} 1200 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPKH
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l128 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l129 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {0.3u: the keeper only holds} 1290 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPKH6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l131 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l132 sig_type=std_logic lab=pd6}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l133 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {0.3u: as MPKH} 1290 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MPKH0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l135 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l136 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l137 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {0.3u: as MPKH} 1790 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNKH6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l139 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l140 sig_type=std_logic lab=pe6}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l141 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l142 sig_type=std_logic lab=vss}
T {0.3u: as MPKH} 1290 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=MNKH0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l143 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l144 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l145 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l146 sig_type=std_logic lab=vss}
T {0.3u: as MPKH} 1790 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 0 {name=MNKH
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l147 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1180 620 0 0 {name=l148 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l150 sig_type=std_logic lab=vss}
T {0.3u: as MPKH} 1290 600 0 0 0.2 0.2 {}
T {enable drivers} 1700 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -660 0 0 {name=MPEN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -690 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -660 0 0 {name=l152 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l153 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -660 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {1.5u: en to both stacks, the ask gate and the keeper} 1790 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -560 0 0 {name=MNEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -590 0 1 {name=l155 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1680 -560 0 0 {name=l156 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -560 0 1 {name=l158 sig_type=std_logic lab=vss}
T {1u: as MPEN} 1790 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -440 0 0 {name=MPEB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -440 0 0 {name=l160 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l161 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1720 -440 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {0.5u: enb to the idle detector only} 1790 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -340 0 0 {name=MNEB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l163 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1680 -340 0 0 {name=l164 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -310 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -340 0 1 {name=l166 sig_type=std_logic lab=vss}
T {0.3u: as MPEB} 1790 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -200 0 0 {name=CEN model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l167 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l168 sig_type=std_logic lab=vss}
T {en across the branch} 1740 -210 0 0 0.2 0.2 {}
