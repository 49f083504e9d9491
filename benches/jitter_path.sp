strobe path testbench: pad to strobe through one stage at a lock code

* The script that runs this deck appends the subckts path_stage (a stage with
* its code lines tied at the lock code) and next_input (the next stage's first
* range unit at that code), the charge kicks, the control section, and its own
* period and start.
.param period=1.876n
.param edge=100p
.param start=0.5n
.option method=trap

vdd vdd 0 {vdd}

* reference pad: 50 ohm source, 100 ps edges
vreference source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rreference source pad 50
cpad pad 0 100f

* receiver, enabled through a kit buffer
xenable rx_on vdd vdd 0 sg13g2_buf_1
xrx pad rx_on ck vdd 0 rx

* ck loads: line driver, divider, TDC clock buffer and the wire between them
xdrv ck p0 vdd 0 drv
xdiv ck vdd uclk vdd 0 div4
xuclk uclk 0 cparasitic c=10f
xtdc_clock tdc_clock ck vdd 0 sg13g2_buf_2
xtdc_pins tdc_clock 0 cparasitic c=6f
xwire_ck ck 0 cparasitic c=15f

* replica tap on the line input; its dummy multiplexer, seven dummy latches
* and the detector input are lumped
xtap0 t0 p0 vdd 0 sg13g2_buf_2
xobuf0 t0 ph0 vdd 0 obuf
cload_ph0 ph0 0 50f
xwire_t0 t0 0 cparasitic c=8f
xpins_t0 t0 0 cparasitic c=25f

* The stage under test stands in the place of stage 2, driven by the line
* driver as stage 1 is and loaded as stage 2 is: the next stage's input and
* its own tap.
xstage p0 p1 t1 vdd 0 path_stage
xnext p1 vdd 0 next_input

* tap loads: phase output, clock and strobe multiplexers, wire
xobuf1 t1 ph1 vdd 0 obuf
cload_ph1 ph1 0 50f
xwire_t1 t1 0 cparasitic c=8f
xmux_clock 0 t1 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd clock_mux vdd 0 smux
xmux_strobe 0 t1 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 strobe_mux vdd 0 smux
xobuf_clock clock_mux clock vdd 0 obuf
xobuf_strobe strobe_mux strobe vdd 0 obuf
cload_clock clock 0 50f
cload_strobe strobe 0 50f

.end
