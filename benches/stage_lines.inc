* code lines and latch start states for the stage bench

* thermometer lines from the three code values
Br0 r0 0 V = v(vdd) * min(max(v(range) - 0, 0), 1)
Br1 r1 0 V = v(vdd) * min(max(v(range) - 1, 0), 1)
Br2 r2 0 V = v(vdd) * min(max(v(range) - 2, 0), 1)
Br3 r3 0 V = v(vdd) * min(max(v(range) - 3, 0), 1)
Br4 r4 0 V = v(vdd) * min(max(v(range) - 4, 0), 1)
Br5 r5 0 V = v(vdd) * min(max(v(range) - 5, 0), 1)
Br6 r6 0 V = v(vdd) * min(max(v(range) - 6, 0), 1)
Bc0 c0 0 V = v(vdd) * min(max(v(coarse) - 0, 0), 1)
Bc1 c1 0 V = v(vdd) * min(max(v(coarse) - 1, 0), 1)
Bc2 c2 0 V = v(vdd) * min(max(v(coarse) - 2, 0), 1)
Bc3 c3 0 V = v(vdd) * min(max(v(coarse) - 3, 0), 1)
Bf0 f0 0 V = v(vdd) * min(max(v(fine) - 0, 0), 1)
Bf1 f1 0 V = v(vdd) * min(max(v(fine) - 1, 0), 1)
Bf2 f2 0 V = v(vdd) * min(max(v(fine) - 2, 0), 1)
Bf3 f3 0 V = v(vdd) * min(max(v(fine) - 3, 0), 1)
Bf4 f4 0 V = v(vdd) * min(max(v(fine) - 4, 0), 1)
Bf5 f5 0 V = v(vdd) * min(max(v(fine) - 5, 0), 1)
Bf6 f6 0 V = v(vdd) * min(max(v(fine) - 6, 0), 1)
Bf7 f7 0 V = v(vdd) * min(max(v(fine) - 7, 0), 1)
Bf8 f8 0 V = v(vdd) * min(max(v(fine) - 8, 0), 1)
Bf9 f9 0 V = v(vdd) * min(max(v(fine) - 9, 0), 1)
Bf10 f10 0 V = v(vdd) * min(max(v(fine) - 10, 0), 1)
Bf11 f11 0 V = v(vdd) * min(max(v(fine) - 11, 0), 1)
Bf12 f12 0 V = v(vdd) * min(max(v(fine) - 12, 0), 1)
Bf13 f13 0 V = v(vdd) * min(max(v(fine) - 13, 0), 1)
Bf14 f14 0 V = v(vdd) * min(max(v(fine) - 14, 0), 1)
Bf15 f15 0 V = v(vdd) * min(max(v(fine) - 15, 0), 1)
Bf16 f16 0 V = v(vdd) * min(max(v(fine) - 16, 0), 1)
Bf17 f17 0 V = v(vdd) * min(max(v(fine) - 17, 0), 1)
Bf18 f18 0 V = v(vdd) * min(max(v(fine) - 18, 0), 1)
Bf19 f19 0 V = v(vdd) * min(max(v(fine) - 19, 0), 1)
Bf20 f20 0 V = v(vdd) * min(max(v(fine) - 20, 0), 1)
Bf21 f21 0 V = v(vdd) * min(max(v(fine) - 21, 0), 1)
Bf22 f22 0 V = v(vdd) * min(max(v(fine) - 22, 0), 1)
Bf23 f23 0 V = v(vdd) * min(max(v(fine) - 23, 0), 1)
Bf24 f24 0 V = v(vdd) * min(max(v(fine) - 24, 0), 1)
Bf25 f25 0 V = v(vdd) * min(max(v(fine) - 25, 0), 1)
Bf26 f26 0 V = v(vdd) * min(max(v(fine) - 26, 0), 1)
Bf27 f27 0 V = v(vdd) * min(max(v(fine) - 27, 0), 1)
Bf28 f28 0 V = v(vdd) * min(max(v(fine) - 28, 0), 1)
Bf29 f29 0 V = v(vdd) * min(max(v(fine) - 29, 0), 1)
Bf30 f30 0 V = v(vdd) * min(max(v(fine) - 30, 0), 1)

* The clock starts high, so the latch masters are closed at the DC point and
* their state would be arbitrary. Start each master at its code.
.ic v(xdut.xlatch0.m1)={rcode > 0 ? vdd : 0}
.ic v(xdut.xlatch1.m1)={rcode > 1 ? vdd : 0}
.ic v(xdut.xlatch2.m1)={rcode > 2 ? vdd : 0}
.ic v(xdut.xlatch3.m1)={rcode > 3 ? vdd : 0}
.ic v(xdut.xlatch4.m1)={rcode > 4 ? vdd : 0}
.ic v(xdut.xlatch5.m1)={rcode > 5 ? vdd : 0}
.ic v(xdut.xlatch6.m1)={rcode > 6 ? vdd : 0}
.ic v(xcond.xlatch0.m1)=0 v(xload.xlatch0.m1)=0
.ic v(xcond.xlatch1.m1)=0 v(xload.xlatch1.m1)=0
.ic v(xcond.xlatch2.m1)=0 v(xload.xlatch2.m1)=0
.ic v(xcond.xlatch3.m1)=0 v(xload.xlatch3.m1)=0
.ic v(xcond.xlatch4.m1)=0 v(xload.xlatch4.m1)=0
.ic v(xcond.xlatch5.m1)=0 v(xload.xlatch5.m1)=0
.ic v(xcond.xlatch6.m1)=0 v(xload.xlatch6.m1)=0
