* inverter pair for the netlist reader of the jitter estimate

.subckt inv in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp out in vdd vdd sg13_lv_pmos
+ w=2u l=0.13u ng=1 m=1
XCw out vss cparasitic C=0.5f
.ends

* an inner net, a plain capacitor and a kit cell that the reader does not know
.subckt pair a b vdd vss
X1 a mid vdd vss inv
X2 mid b vdd vss inv
cmid mid vss 2f
Xkeep b vdd vss sg13g2_tiehi_unknown
.ends

* a second definition of inv, which ngspice ignores
.subckt inv in out vdd vss
XMn out in vss vss sg13_lv_nmos w=9u l=0.13u
.ends
