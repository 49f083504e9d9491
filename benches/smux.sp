smux testbench: clock and strobe multiplexers on eight 533 MHz phases

* The strobe select starts on p2, then walks s0..s7 in 3-cycle segments.
.param period=1.876n
.param edge=50p
.param start=1n
.param segment={3*period}
.param walk={start+2*segment}
.csparam period={period}
.csparam start={start}
.csparam segment={segment}
.csparam walk={walk}
.option method=trap

vdd vdd 0 {vdd}

* eight phases, 45 degrees apart, each through its tap buffer
vph1 src1 0 pulse(0 {vdd} {start+1*period/8} {edge} {edge} {period/2-edge} {period})
vph2 src2 0 pulse(0 {vdd} {start+2*period/8} {edge} {edge} {period/2-edge} {period})
vph3 src3 0 pulse(0 {vdd} {start+3*period/8} {edge} {edge} {period/2-edge} {period})
vph4 src4 0 pulse(0 {vdd} {start+4*period/8} {edge} {edge} {period/2-edge} {period})
vph5 src5 0 pulse(0 {vdd} {start+5*period/8} {edge} {edge} {period/2-edge} {period})
vph6 src6 0 pulse(0 {vdd} {start+6*period/8} {edge} {edge} {period/2-edge} {period})
vph7 src7 0 pulse(0 {vdd} {start+7*period/8} {edge} {edge} {period/2-edge} {period})
vph8 src8 0 pulse(0 {vdd} {start+8*period/8} {edge} {edge} {period/2-edge} {period})
r1 src1 a1 50
r2 src2 a2 50
r3 src3 a3 50
r4 src4 a4 50
r5 src5 a5 50
r6 src6 a6 50
r7 src7 a7 50
r8 src8 a8 50
xtap1 t1 a1 vdd 0 sg13g2_buf_2
xtap2 t2 a2 vdd 0 sg13g2_buf_2
xtap3 t3 a3 vdd 0 sg13g2_buf_2
xtap4 t4 a4 vdd 0 sg13g2_buf_2
xtap5 t5 a5 vdd 0 sg13g2_buf_2
xtap6 t6 a6 vdd 0 sg13g2_buf_2
xtap7 t7 a7 vdd 0 sg13g2_buf_2
xtap8 t8 a8 vdd 0 sg13g2_buf_2

* tap wires
xwire1 t1 0 cparasitic c=5f
xwire2 t2 0 cparasitic c=5f
xwire3 t3 0 cparasitic c=5f
xwire4 t4 0 cparasitic c=5f
xwire5 t5 0 cparasitic c=5f
xwire6 t6 0 cparasitic c=5f
xwire7 t7 0 cparasitic c=5f
xwire8 t8 0 cparasitic c=5f

* phase outputs load the tap buffers as in the product
xob1 t1 o1 vdd 0 obuf
xob2 t2 o2 vdd 0 obuf
xob3 t3 o3 vdd 0 obuf
xob4 t4 o4 vdd 0 obuf
xob5 t5 o5 vdd 0 obuf
xob6 t6 o6 vdd 0 obuf
xob7 t7 o7 vdd 0 obuf
xob8 t8 o8 vdd 0 obuf
co1 o1 0 50f
co2 o2 0 50f
co3 o3 0 50f
co4 o4 0 50f
co5 o5 0 50f
co6 o6 0 50f
co7 o7 0 50f
co8 o8 0 50f

* clock multiplexer, p8 tied
xclock t1 t2 t3 t4 t5 t6 t7 t8 0 0 0 0 0 0 0 vdd clock vdd 0 smux
xclockbuf clock clock_out vdd 0 obuf
cclock clock_out 0 50f

* strobe multiplexer, select lines through kit buffers
vsel0 d0 0 pwl(0 0 {walk+0*segment} 0 {walk+0*segment+edge} {vdd} {walk+1*segment} {vdd} {walk+1*segment+edge} 0)
vsel1 d1 0 pwl(0 {vdd} {walk} {vdd} {walk+edge} 0 {walk+1*segment} 0 {walk+1*segment+edge} {vdd} {walk+2*segment} {vdd} {walk+2*segment+edge} 0)
vsel2 d2 0 pwl(0 0 {walk+2*segment} 0 {walk+2*segment+edge} {vdd} {walk+3*segment} {vdd} {walk+3*segment+edge} 0)
vsel3 d3 0 pwl(0 0 {walk+3*segment} 0 {walk+3*segment+edge} {vdd} {walk+4*segment} {vdd} {walk+4*segment+edge} 0)
vsel4 d4 0 pwl(0 0 {walk+4*segment} 0 {walk+4*segment+edge} {vdd} {walk+5*segment} {vdd} {walk+5*segment+edge} 0)
vsel5 d5 0 pwl(0 0 {walk+5*segment} 0 {walk+5*segment+edge} {vdd} {walk+6*segment} {vdd} {walk+6*segment+edge} 0)
vsel6 d6 0 pwl(0 0 {walk+6*segment} 0 {walk+6*segment+edge} {vdd} {walk+7*segment} {vdd} {walk+7*segment+edge} 0)
vsel7 d7 0 pwl(0 0 {walk+7*segment} 0 {walk+7*segment+edge} {vdd})
xsel0 sel0 d0 vdd 0 sg13g2_buf_1
xsel1 sel1 d1 vdd 0 sg13g2_buf_1
xsel2 sel2 d2 vdd 0 sg13g2_buf_1
xsel3 sel3 d3 vdd 0 sg13g2_buf_1
xsel4 sel4 d4 vdd 0 sg13g2_buf_1
xsel5 sel5 d5 vdd 0 sg13g2_buf_1
xsel6 sel6 d6 vdd 0 sg13g2_buf_1
xsel7 sel7 d7 vdd 0 sg13g2_buf_1
xstrobe t1 t2 t3 t4 t5 t6 t7 t8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 strobe vdd 0 smux
xstrobebuf strobe strobe_out vdd 0 obuf
cstrobe strobe_out 0 50f

.tran 1p {walk+8*segment} 0 5p

.control
set num_threads=1
run
let vm = v(vdd)[0]/2

* clock path delay and the strobe shift, both on the second cycle of p2 select
let tclock_in = -1
let tclock = -1
let tstrobe = -1
let from = start + period
meas tran tclock_in when v(t8)=$&vm rise=1 td=$&from > /dev/null
meas tran tclock when v(clock)=$&vm rise=1 td=$&tclock_in > /dev/null
meas tran tstrobe when v(strobe)=$&vm rise=1 td=$&tclock > /dev/null

* strobe delay for every select, second cycle of each segment
let delays = vector(8)
let ok = 1
let i = 0
while i lt 8
  let input = i + 1
  let from = walk + i*segment + period
  let tin = -1
  let tout = -1
  meas tran tin when v(t$&input)=$&vm rise=1 td=$&from > /dev/null
  meas tran tout when v(strobe)=$&vm rise=1 td=$&tin > /dev/null
  if tin lt 0
    let ok = 0
  end
  if tout lt 0
    let ok = 0
  end
  let delays[i] = (tout - tin)*1e12
  let d = delays[i]
  echo select s$&i delay $&d ps
  let i = i + 1
end

if tclock_in gt 0 and tclock gt 0 and tstrobe gt 0 and ok
  let delay = (tclock - tclock_in)*1e12
  let spread = (vecmax(delays) - vecmin(delays))
  let shift = (tstrobe - tclock)*1e12
  echo smux_delay_ps = $&delay
  echo smux_delay_spread_ps = $&spread
  echo strobe_shift_ps = $&shift
else
  echo smux: a measure found no edge
end
.endc
.end
