* walphase delay line: eight stages

.subckt line in p1 p2 p3 p4 p5 p6 p7 p8 t1 t2 t3 t4 t5 t6 t7 t8
+ r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld
+ vdd_load vdd vss

Xstage1 in p1 t1 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld vdd_load vdd vss stage
Xstage2 p1 p2 t2 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld vdd_load vdd vss stage
Xstage3 p2 p3 t3 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld vdd_load vdd vss stage
Xstage4 p3 p4 t4 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld vdd_load vdd vss stage
Xstage5 p4 p5 t5 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld vdd_load vdd vss stage
Xstage6 p5 p6 t6 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld vdd_load vdd vss stage
Xstage7 p6 p7 t7 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld vdd_load vdd vss stage
Xstage8 p7 p8 t8 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld vdd_load vdd vss stage

* p8 sees the input of a ninth stage, held at range 0
Xreplica p8 replica_fwd vdd replica_ret vss vdd vdd vss rdu

* stage-to-stage wire of the floorplan: 53.2 um of metal4 and metal5 from one stage's out to the
* next stage's in, and the same from the driver to stage 1 and from stage 8 to the replica
XCwire_in in vss cparasitic c=3.4f
XCwire_p1 p1 vss cparasitic c=3.4f
XCwire_p2 p2 vss cparasitic c=3.4f
XCwire_p3 p3 vss cparasitic c=3.4f
XCwire_p4 p4 vss cparasitic c=3.4f
XCwire_p5 p5 vss cparasitic c=3.4f
XCwire_p6 p6 vss cparasitic c=3.4f
XCwire_p7 p7 vss cparasitic c=3.4f
XCwire_p8 p8 vss cparasitic c=3.4f
.ends line
