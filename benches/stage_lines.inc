* code lines and latch start states for the stage bench

* one source for every code line of the stage under test; the bench writes
* their waveforms
Vr0 r0 0 pwl(0 0)
Vr1 r1 0 pwl(0 0)
Vr2 r2 0 pwl(0 0)
Vr3 r3 0 pwl(0 0)
Vr4 r4 0 pwl(0 0)
Vr5 r5 0 pwl(0 0)
Vr6 r6 0 pwl(0 0)
Vc0 c0 0 pwl(0 0)
Vc1 c1 0 pwl(0 0)
Vc2 c2 0 pwl(0 0)
Vc3 c3 0 pwl(0 0)
Vf0 f0 0 pwl(0 0)
Vf1 f1 0 pwl(0 0)
Vf2 f2 0 pwl(0 0)
Vf3 f3 0 pwl(0 0)
Vf4 f4 0 pwl(0 0)

* The clock starts high, so the latches are closed at the DC point and their
* state would be arbitrary. Every run starts at code 0. A range latch holds its
* bit on t, the others on their node sb.
.ic v(xcond.t0)=0 v(xdut.t0)=0 v(xload.t0)=0
.ic v(xcond.t1)=0 v(xdut.t1)=0 v(xload.t1)=0
.ic v(xcond.t2)=0 v(xdut.t2)=0 v(xload.t2)=0
.ic v(xcond.t3)=0 v(xdut.t3)=0 v(xload.t3)=0
.ic v(xcond.t4)=0 v(xdut.t4)=0 v(xload.t4)=0
.ic v(xcond.t5)=0 v(xdut.t5)=0 v(xload.t5)=0
.ic v(xcond.t6)=0 v(xdut.t6)=0 v(xload.t6)=0
.ic v(xcond.xlatch_c0.sb)=0 v(xdut.xlatch_c0.sb)=0 v(xload.xlatch_c0.sb)=0
.ic v(xcond.xlatch_c1.sb)=0 v(xdut.xlatch_c1.sb)=0 v(xload.xlatch_c1.sb)=0
.ic v(xcond.xlatch_c2.sb)=0 v(xdut.xlatch_c2.sb)=0 v(xload.xlatch_c2.sb)=0
.ic v(xcond.xlatch_c3.sb)=0 v(xdut.xlatch_c3.sb)=0 v(xload.xlatch_c3.sb)=0
.ic v(xcond.xlatch_f0.sb)=0 v(xdut.xlatch_f0.sb)=0 v(xload.xlatch_f0.sb)=0
.ic v(xcond.xlatch_f1.sb)=0 v(xdut.xlatch_f1.sb)=0 v(xload.xlatch_f1.sb)=0
.ic v(xcond.xlatch_f2.sb)=0 v(xdut.xlatch_f2.sb)=0 v(xload.xlatch_f2.sb)=0
.ic v(xcond.xlatch_f3.sb)=0 v(xdut.xlatch_f3.sb)=0 v(xload.xlatch_f3.sb)=0
.ic v(xcond.xlatch_f4.sb)=0 v(xdut.xlatch_f4.sb)=0 v(xload.xlatch_f4.sb)=0
