* walphase exchange bench: edge displacement while coarse +1 and fine -K land mid-flight

* The line sits at coarse 1, fine 31 and steps to coarse 2, fine 9 (K = 23) and back,
* four times, at instants spread over a reference period.

.param period=1.876n
.param first={1n + 6*period + 0.1*period}
.option method=trap klu

vdd vdd 0 {vdd}

* 533 MHz reference through 50 ohm into the line driver
vclk clk 0 pulse(0 {vdd} 1n 30p 30p {period/2-30p} {period})
rclk clk drive 50
xdrv drive p0 vdd 0 drv
xtap0 t0 p0 vdd 0 sg13g2_buf_2

* the line and its taps, each tap into an output buffer and 50 fF
xline p0 p1 p2 p3 p4 p5 p6 p7 p8 t1 t2 t3 t4 t5 t6 t7 t8
+ r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ vdd 0 line
xobuf1 t1 ph1 vdd 0 obuf
cph1 ph1 0 50f
xobuf2 t2 ph2 vdd 0 obuf
cph2 ph2 0 50f
xobuf3 t3 ph3 vdd 0 obuf
cph3 ph3 0 50f
xobuf4 t4 ph4 vdd 0 obuf
cph4 ph4 0 50f
xobuf5 t5 ph5 vdd 0 obuf
cph5 ph5 0 50f
xobuf6 t6 ph6 vdd 0 obuf
cph6 ph6 0 50f
xobuf7 t7 ph7 vdd 0 obuf
cph7 ph7 0 50f
xobuf8 t8 ph8 vdd 0 obuf
cph8 ph8 0 50f

* code lines from kit cells: range 0, coarse 1 or 2, fine 31 or 9
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo
xbr0 r0 low vdd 0 sg13g2_buf_1
xbr1 r1 low vdd 0 sg13g2_buf_1
xbr2 r2 low vdd 0 sg13g2_buf_1
xbr3 r3 low vdd 0 sg13g2_buf_1
xbr4 r4 low vdd 0 sg13g2_buf_1
xbr5 r5 low vdd 0 sg13g2_buf_1
xbr6 r6 low vdd 0 sg13g2_buf_1
xbc0 c0 high vdd 0 sg13g2_buf_2
xbc1 c1 up vdd 0 sg13g2_buf_2
xbc2 c2 low vdd 0 sg13g2_buf_2
xbc3 c3 low vdd 0 sg13g2_buf_2
xbf0 f0 high vdd 0 sg13g2_buf_1
xbf1 f1 high vdd 0 sg13g2_buf_1
xbf2 f2 high vdd 0 sg13g2_buf_1
xbf3 f3 high vdd 0 sg13g2_buf_1
xbf4 f4 high vdd 0 sg13g2_buf_1
xbf5 f5 high vdd 0 sg13g2_buf_1
xbf6 f6 high vdd 0 sg13g2_buf_1
xbf7 f7 high vdd 0 sg13g2_buf_1
xbf8 f8 high vdd 0 sg13g2_buf_1
xbf9 f9 down vdd 0 sg13g2_buf_1
xbf10 f10 down vdd 0 sg13g2_buf_1
xbf11 f11 down vdd 0 sg13g2_buf_1
xbf12 f12 down vdd 0 sg13g2_buf_1
xbf13 f13 down vdd 0 sg13g2_buf_1
xbf14 f14 down vdd 0 sg13g2_buf_1
xbf15 f15 down vdd 0 sg13g2_buf_1
xbf16 f16 down vdd 0 sg13g2_buf_1
xbf17 f17 down vdd 0 sg13g2_buf_1
xbf18 f18 down vdd 0 sg13g2_buf_1
xbf19 f19 down vdd 0 sg13g2_buf_1
xbf20 f20 down vdd 0 sg13g2_buf_1
xbf21 f21 down vdd 0 sg13g2_buf_1
xbf22 f22 down vdd 0 sg13g2_buf_1
xbf23 f23 down vdd 0 sg13g2_buf_1
xbf24 f24 down vdd 0 sg13g2_buf_1
xbf25 f25 down vdd 0 sg13g2_buf_1
xbf26 f26 down vdd 0 sg13g2_buf_1
xbf27 f27 down vdd 0 sg13g2_buf_1
xbf28 f28 down vdd 0 sg13g2_buf_1
xbf29 f29 down vdd 0 sg13g2_buf_1
xbf30 f30 down vdd 0 sg13g2_buf_1

* the exchange command: the controller's flops move coarse and fine together
vup up_source 0 pwl(0 0 {first} 0 {first+30p} {vdd} {first+3.25*period} {vdd} {first+3.25*period+30p} 0
+ {first+6.5*period} 0 {first+6.5*period+30p} {vdd} {first+9.75*period} {vdd} {first+9.75*period+30p} 0)
rup up_source up 50
vdown down_source 0 pwl(0 {vdd} {first} {vdd} {first+30p} 0 {first+3.25*period} 0 {first+3.25*period+30p} {vdd}
+ {first+6.5*period} {vdd} {first+6.5*period+30p} 0 {first+9.75*period} 0 {first+9.75*period+30p} {vdd})
rdown down_source down 50

* every stage's range latch starts at range 0
.ic v(xline.xstage1.xlatch0.s)={vdd} v(xline.xstage1.xlatch1.s)={vdd} v(xline.xstage1.xlatch2.s)={vdd} v(xline.xstage1.xlatch3.s)={vdd} v(xline.xstage1.xlatch4.s)={vdd} v(xline.xstage1.xlatch5.s)={vdd} v(xline.xstage1.xlatch6.s)={vdd}
.ic v(xline.xstage2.xlatch0.s)={vdd} v(xline.xstage2.xlatch1.s)={vdd} v(xline.xstage2.xlatch2.s)={vdd} v(xline.xstage2.xlatch3.s)={vdd} v(xline.xstage2.xlatch4.s)={vdd} v(xline.xstage2.xlatch5.s)={vdd} v(xline.xstage2.xlatch6.s)={vdd}
.ic v(xline.xstage3.xlatch0.s)={vdd} v(xline.xstage3.xlatch1.s)={vdd} v(xline.xstage3.xlatch2.s)={vdd} v(xline.xstage3.xlatch3.s)={vdd} v(xline.xstage3.xlatch4.s)={vdd} v(xline.xstage3.xlatch5.s)={vdd} v(xline.xstage3.xlatch6.s)={vdd}
.ic v(xline.xstage4.xlatch0.s)={vdd} v(xline.xstage4.xlatch1.s)={vdd} v(xline.xstage4.xlatch2.s)={vdd} v(xline.xstage4.xlatch3.s)={vdd} v(xline.xstage4.xlatch4.s)={vdd} v(xline.xstage4.xlatch5.s)={vdd} v(xline.xstage4.xlatch6.s)={vdd}
.ic v(xline.xstage5.xlatch0.s)={vdd} v(xline.xstage5.xlatch1.s)={vdd} v(xline.xstage5.xlatch2.s)={vdd} v(xline.xstage5.xlatch3.s)={vdd} v(xline.xstage5.xlatch4.s)={vdd} v(xline.xstage5.xlatch5.s)={vdd} v(xline.xstage5.xlatch6.s)={vdd}
.ic v(xline.xstage6.xlatch0.s)={vdd} v(xline.xstage6.xlatch1.s)={vdd} v(xline.xstage6.xlatch2.s)={vdd} v(xline.xstage6.xlatch3.s)={vdd} v(xline.xstage6.xlatch4.s)={vdd} v(xline.xstage6.xlatch5.s)={vdd} v(xline.xstage6.xlatch6.s)={vdd}
.ic v(xline.xstage7.xlatch0.s)={vdd} v(xline.xstage7.xlatch1.s)={vdd} v(xline.xstage7.xlatch2.s)={vdd} v(xline.xstage7.xlatch3.s)={vdd} v(xline.xstage7.xlatch4.s)={vdd} v(xline.xstage7.xlatch5.s)={vdd} v(xline.xstage7.xlatch6.s)={vdd}
.ic v(xline.xstage8.xlatch0.s)={vdd} v(xline.xstage8.xlatch1.s)={vdd} v(xline.xstage8.xlatch2.s)={vdd} v(xline.xstage8.xlatch3.s)={vdd} v(xline.xstage8.xlatch4.s)={vdd} v(xline.xstage8.xlatch5.s)={vdd} v(xline.xstage8.xlatch6.s)={vdd}

.control
tran 1p 38.8n 0 5p
set wr_singlescale
set wr_vecnames
wrdata exchange.txt v(p0) v(p8)
.endc
.end
