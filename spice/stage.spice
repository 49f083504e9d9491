* walphase delay stage

.subckt stage in out tap r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ vdd vss

* range selector
Xunit0 in fwd0 ret1 coarse t0 tb0 vdd vss rdu
Xunit1 fwd0 fwd1 ret2 ret1 t1 tb1 vdd vss rdu
Xunit2 fwd1 fwd2 ret3 ret2 t2 tb2 vdd vss rdu
Xunit3 fwd2 fwd3 ret4 ret3 t3 tb3 vdd vss rdu
Xunit4 fwd3 fwd4 ret5 ret4 t4 tb4 vdd vss rdu
Xunit5 fwd4 fwd5 ret6 ret5 t5 tb5 vdd vss rdu
Xunit6 fwd5 fwd6 ret7 ret6 t6 tb6 vdd vss rdu
Xunit7 fwd6 fwd7 vdd ret7 vss vdd vdd vss rdu

* range latches, clocked once the rising edge has left the stage
Xlatch0 tap r0 t0 tb0 vdd vss relatch
Xlatch1 tap r1 t1 tb1 vdd vss relatch
Xlatch2 tap r2 t2 tb2 vdd vss relatch
Xlatch3 tap r3 t3 tb3 vdd vss relatch
Xlatch4 tap r4 t4 tb4 vdd vss relatch
Xlatch5 tap r5 t5 tb5 vdd vss relatch
Xlatch6 tap r6 t6 tb6 vdd vss relatch

* coarse loads
Xcoarse0 coarse c0 vdd vss cdu
Xcoarse1 coarse c1 vdd vss cdu
Xcoarse2 coarse c2 vdd vss cdu
Xcoarse3 coarse c3 vdd vss cdu

* fine stage and tap buffer
Xfine coarse out f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ vdd vss fine
Xtap tap out vdd vss sg13g2_buf_2

* wire estimates
XCcoarse coarse vss cparasitic C=1f
XCout out vss cparasitic C=1f
XCfwd0 fwd0 vss cparasitic C=0.5f
XCfwd1 fwd1 vss cparasitic C=0.5f
XCfwd2 fwd2 vss cparasitic C=0.5f
XCfwd3 fwd3 vss cparasitic C=0.5f
XCfwd4 fwd4 vss cparasitic C=0.5f
XCfwd5 fwd5 vss cparasitic C=0.5f
XCfwd6 fwd6 vss cparasitic C=0.5f
XCret1 ret1 vss cparasitic C=0.5f
XCret2 ret2 vss cparasitic C=0.5f
XCret3 ret3 vss cparasitic C=0.5f
XCret4 ret4 vss cparasitic C=0.5f
XCret5 ret5 vss cparasitic C=0.5f
XCret6 ret6 vss cparasitic C=0.5f
XCret7 ret7 vss cparasitic C=0.5f
XCt0 t0 vss cparasitic C=1f
XCtb0 tb0 vss cparasitic C=1f
XCt1 t1 vss cparasitic C=1f
XCtb1 tb1 vss cparasitic C=1f
XCt2 t2 vss cparasitic C=1f
XCtb2 tb2 vss cparasitic C=1f
XCt3 t3 vss cparasitic C=1f
XCtb3 tb3 vss cparasitic C=1f
XCt4 t4 vss cparasitic C=1f
XCtb4 tb4 vss cparasitic C=1f
XCt5 t5 vss cparasitic C=1f
XCtb5 tb5 vss cparasitic C=1f
XCt6 t6 vss cparasitic C=1f
XCtb6 tb6 vss cparasitic C=1f
.ends stage
