* smux: multiplexer of the eight taps, built from rising edges

.subckt smux p1 p2 p3 p4 p5 p6 p7 p8 s0 s1 s2 s3 s4 s5 s6 s7 out vdd vss

* one branch on each tap; branch j takes its select s(j-1) and the tap chains of the taps after it
xbranch1 p1 pe3 pd5 pe5 pd7 pe7 s0 idle pb1 pd1 pe1 enb0 hold0 xset xclear set_foot clear_foot vdd vss smux_branch
xbranch2 p2 pe4 pd6 pe6 pd8 pe8 s1 idle pb2 pd2 pe2 enb1 hold1 xset xclear set_foot clear_foot vdd vss smux_branch
xbranch3 p3 pe5 pd7 pe7 pd1 pe1 s2 idle pb3 pd3 pe3 enb2 hold2 xset xclear set_foot clear_foot vdd vss smux_branch
xbranch4 p4 pe6 pd8 pe8 pd2 pe2 s3 idle pb4 pd4 pe4 enb3 hold3 xset xclear set_foot clear_foot vdd vss smux_branch
xbranch5 p5 pe7 pd1 pe1 pd3 pe3 s4 idle pb5 pd5 pe5 enb4 hold4 xset xclear set_foot clear_foot vdd vss smux_branch
xbranch6 p6 pe8 pd2 pe2 pd4 pe4 s5 idle pb6 pd6 pe6 enb5 hold5 xset xclear set_foot clear_foot vdd vss smux_branch
xbranch7 p7 pe1 pd3 pe3 pd5 pe5 s6 idle pb7 pd7 pe7 enb6 hold6 xset xclear set_foot clear_foot vdd vss smux_branch
xbranch8 p8 pe2 pd4 pe4 pd6 pe6 s7 idle pb8 pd8 pe8 enb7 hold7 xset xclear set_foot clear_foot vdd vss smux_branch

* latch, readout and idle detector
xout enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 idle out xset xclear set_foot clear_foot vdd vss smux_out

* wire estimates: shared nets run the length of the eight branches, tap chain nets about half of it
xwire_xset xset vss cparasitic c=4f
xwire_xclear xclear vss cparasitic c=4f
xwire_set_foot set_foot vss cparasitic c=4f
xwire_clear_foot clear_foot vss cparasitic c=4f
xwire_idle idle vss cparasitic c=4f
xwire_pb1 pb1 vss cparasitic c=2f
xwire_pd1 pd1 vss cparasitic c=2f
xwire_pe1 pe1 vss cparasitic c=2f
xwire_pb2 pb2 vss cparasitic c=2f
xwire_pd2 pd2 vss cparasitic c=2f
xwire_pe2 pe2 vss cparasitic c=2f
xwire_pb3 pb3 vss cparasitic c=2f
xwire_pd3 pd3 vss cparasitic c=2f
xwire_pe3 pe3 vss cparasitic c=2f
xwire_pb4 pb4 vss cparasitic c=2f
xwire_pd4 pd4 vss cparasitic c=2f
xwire_pe4 pe4 vss cparasitic c=2f
xwire_pb5 pb5 vss cparasitic c=2f
xwire_pd5 pd5 vss cparasitic c=2f
xwire_pe5 pe5 vss cparasitic c=2f
xwire_pb6 pb6 vss cparasitic c=2f
xwire_pd6 pd6 vss cparasitic c=2f
xwire_pe6 pe6 vss cparasitic c=2f
xwire_pb7 pb7 vss cparasitic c=2f
xwire_pd7 pd7 vss cparasitic c=2f
xwire_pe7 pe7 vss cparasitic c=2f
xwire_pb8 pb8 vss cparasitic c=2f
xwire_pd8 pd8 vss cparasitic c=2f
xwire_pe8 pe8 vss cparasitic c=2f
xwire_enb0 enb0 vss cparasitic c=2f
xwire_enb1 enb1 vss cparasitic c=2f
xwire_enb2 enb2 vss cparasitic c=2f
xwire_enb3 enb3 vss cparasitic c=2f
xwire_enb4 enb4 vss cparasitic c=2f
xwire_enb5 enb5 vss cparasitic c=2f
xwire_enb6 enb6 vss cparasitic c=2f
xwire_enb7 enb7 vss cparasitic c=2f
.ends smux
