smux testbench: clock and strobe built from rising edges, and select changes

* Eight 533 MHz phases, rising edges exactly 45 degrees apart. Their falling
* edges are moved by 220 ps, later on odd phases and earlier on even ones, as a
* stage can move them, so the outputs must keep half a period high anyway.
.param period=1.876n
.param edge=50p
.param start=1n
.param skew=220p
.csparam period={period}
.csparam start={start}
.csparam vsup={vdd}
.option method=trap

vdd vdd 0 {vdd}

vph1 src1 0 pulse(0 {vdd} {start+1*period/8} {edge} {edge} {period/2+skew-edge} {period})
vph2 src2 0 pulse(0 {vdd} {start+2*period/8} {edge} {edge} {period/2-skew-edge} {period})
vph3 src3 0 pulse(0 {vdd} {start+3*period/8} {edge} {edge} {period/2+skew-edge} {period})
vph4 src4 0 pulse(0 {vdd} {start+4*period/8} {edge} {edge} {period/2-skew-edge} {period})
vph5 src5 0 pulse(0 {vdd} {start+5*period/8} {edge} {edge} {period/2+skew-edge} {period})
vph6 src6 0 pulse(0 {vdd} {start+6*period/8} {edge} {edge} {period/2-skew-edge} {period})
vph7 src7 0 pulse(0 {vdd} {start+7*period/8} {edge} {edge} {period/2+skew-edge} {period})
vph8 src8 0 pulse(0 {vdd} {start+8*period/8} {edge} {edge} {period/2-skew-edge} {period})
r1 src1 a1 50
r2 src2 a2 50
r3 src3 a3 50
r4 src4 a4 50
r5 src5 a5 50
r6 src6 a6 50
r7 src7 a7 50
r8 src8 a8 50

* tap buffers and tap wires; each tap also carries a phase output buffer in
* the IP, given here as its input capacitance
xtap1 t1 a1 vdd 0 sg13g2_buf_2
xtap2 t2 a2 vdd 0 sg13g2_buf_2
xtap3 t3 a3 vdd 0 sg13g2_buf_2
xtap4 t4 a4 vdd 0 sg13g2_buf_2
xtap5 t5 a5 vdd 0 sg13g2_buf_2
xtap6 t6 a6 vdd 0 sg13g2_buf_2
xtap7 t7 a7 vdd 0 sg13g2_buf_2
xtap8 t8 a8 vdd 0 sg13g2_buf_2
xwire1 t1 0 cparasitic c=8f
xwire2 t2 0 cparasitic c=8f
xwire3 t3 0 cparasitic c=8f
xwire4 t4 0 cparasitic c=8f
xwire5 t5 0 cparasitic c=8f
xwire6 t6 0 cparasitic c=8f
xwire7 t7 0 cparasitic c=8f
xwire8 t8 0 cparasitic c=8f
cob1 t1 0 4f
cob2 t2 0 4f
cob3 t3 0 4f
cob4 t4 0 4f
cob5 t5 0 4f
cob6 t6 0 4f
cob7 t7 0 4f
cob8 t8 0 4f

* clock multiplexer, p8 tied
xclock t1 t2 t3 t4 t5 t6 t7 t8 0 0 0 0 0 0 0 vdd clock vdd 0 smux
xclockbuf clock clock_out vdd 0 obuf
cclock clock_out 0 50f

* strobe multiplexer: its select walks every phase and every kind of change
* (one phase on or back, half a period, across p8 to p1), and each change
* lands at another eighth of the period
xs t1 t2 t3 t4 t5 t6 t7 t8 s0 s1 s2 s3 s4 s5 s6 s7 strobe vdd 0 smux
xstrobebuf strobe strobe_out vdd 0 obuf
cstrobe strobe_out 0 50f
vs0 s0 0 pwl(0 0)
vs1 s1 0 pwl(0 {vdd})
vs2 s2 0 pwl(0 0)
vs3 s3 0 pwl(0 0)
vs4 s4 0 pwl(0 0)
vs5 s5 0 pwl(0 0)
vs6 s6 0 pwl(0 0)
vs7 s7 0 pwl(0 0)

* Each enable latch starts at its select, as after a settled reset; the
* enable is the inverse of the latch node hold.
.ic v(xclock.hold7)=0 v(xclock.hold0)={vdd} v(xclock.hold1)={vdd} v(xclock.hold2)={vdd}
.ic v(xclock.hold3)={vdd} v(xclock.hold4)={vdd} v(xclock.hold5)={vdd} v(xclock.hold6)={vdd}
.ic v(xs.hold1)=0 v(xs.hold0)={vdd} v(xs.hold2)={vdd} v(xs.hold3)={vdd}
.ic v(xs.hold4)={vdd} v(xs.hold5)={vdd} v(xs.hold6)={vdd} v(xs.hold7)={vdd}

.control
set num_threads=1
let vh = vsup
let vm = vh / 2
let eighth = period / 8

* Select changes: change m comes after 3 + 5m periods, m eighths and a
* quarter eighth into the period, and each segment holds one select.
compose selects values 1 2 6 7 0 7 3 4 5
let segments = length(selects) - 1
let change = vector(segments)
let m = 0
while m lt segments
  let change[m] = start + (3 + 5 * m) * period + (m + 0.25) * eighth
  let m = m + 1
end
let line = 0
while line lt 8
  let wave = vector(4 * segments + 2)
  let wave[0] = 0
  let wave[1] = vh * (selects[0] eq line)
  let m = 0
  while m lt segments
    let wave[4 * m + 2] = change[m]
    let wave[4 * m + 3] = vh * (selects[m] eq line)
    let wave[4 * m + 4] = change[m] + 50p
    let wave[4 * m + 5] = vh * (selects[m + 1] eq line)
    let m = m + 1
  end
  set source = vs$&line
  alter $source pwl = wave
  let line = line + 1
end

let stop = start + (4 + 5 * segments) * period
tran 1p $&stop 0 15p

* Rising-edge build: the clock's high time against the interval from p8
* rising to p4 rising at the taps, which is four stage delays.
let failed = 0
let from = start + period
let t8up = -1
let t4up = -1
let up = -1
let down = -1
meas tran t8up when v(t8)=$&vm rise=1 td=$&from > /dev/null
meas tran t4up when v(t4)=$&vm rise=1 td=$&t8up > /dev/null
meas tran up when v(clock_out)=$&vm rise=1 td=$&t8up > /dev/null
meas tran down when v(clock_out)=$&vm fall=1 td=$&up > /dev/null
let clock_mux = -1
meas tran clock_mux when v(clock)=$&vm rise=1 td=$&t8up > /dev/null
if t8up le 0 or t4up le 0 or up le 0 or down le 0 or clock_mux le 0
  echo "smux bench: no clock edge"
  let failed = failed + 1
end
let four_stage = t4up - t8up
let clock_high_error = (down - up) - four_stage
let clock_delay = clock_mux - t8up
let pin_delay = up - t8up
let duty_worst = abs(clock_high_error)

* strobe on p2 a quarter period after the clock, before any change
let s2up = -1
meas tran s2up when v(strobe_out)=$&vm rise=1 td=$&up > /dev/null
let strobe_shift_error = s2up - up - period / 4

* delay and high time on every select, in the last whole pulse before the
* next change, when the change before it has settled
let delays = vector(8)
let j = 0
while j le segments
  let select = selects[j]
  let phase = select + 1
  if j lt segments
    let from = change[j] - 1.6 * period
  else
    let from = stop - 1.6 * period
  end
  let tap_up = -1
  let mux_up = -1
  let pin_up = -1
  let pin_down = -1
  let far = -1
  meas tran tap_up when v(t$&phase)=$&vm rise=1 td=$&from > /dev/null
  meas tran mux_up when v(strobe)=$&vm rise=1 td=$&tap_up > /dev/null
  meas tran pin_up when v(strobe_out)=$&vm rise=1 td=$&tap_up > /dev/null
  meas tran pin_down when v(strobe_out)=$&vm fall=1 td=$&pin_up > /dev/null
  let clear_phase = phase + 4 - 8 * (phase gt 4)
  meas tran far when v(t$&clear_phase)=$&vm rise=1 td=$&tap_up > /dev/null
  if tap_up le 0 or mux_up le 0 or pin_up le 0 or pin_down le 0 or far le 0
    echo "smux bench: no edge on select $&select"
    let failed = failed + 1
  end
  let delays[select] = mux_up - tap_up
  let pin_error = pin_up - tap_up - pin_delay
  if abs(pin_error) gt 20p
    echo "smux bench: select $&select gives the wrong phase"
    let failed = failed + 1
  end
  let high_error = (pin_down - pin_up) - (far - tap_up)
  if abs(high_error) gt duty_worst
    let duty_worst = abs(high_error)
  end
  let j = j + 1
end

* Narrowest pulse at the strobe pin from the first change on. Every
* crossing is taken in turn, so a runt shows as a short pulse. The strobe
* toggles again within three periods of the last change, so every search
* before the final period finds a crossing.
let narrowest = period
let last = change[0] - period
let before = -1
meas tran before when v(strobe_out)=$&vm cross=1 td=$&last > /dev/null
let last = before
let count = 0
let final = stop - period
* Each search starts 1 ps after the last crossing, because one that starts at the crossing itself
* can find that crossing again, and the loop would not end.
while last gt 0 and last lt final
  let next = -1
  let after = last + 1p
  meas tran next when v(strobe_out)=$&vm cross=1 td=$&after > /dev/null
  if next gt last
    let count = count + 1
    if next - last lt narrowest
      let narrowest = next - last
    end
  else
    echo "smux bench: the strobe stopped switching"
    let failed = failed + 1
    let next = -1
  end
  let last = next
end
if count lt 6 * segments
  echo "smux bench: the strobe stopped switching"
  let failed = failed + 1
end

if failed eq 0
  let smux_delay_ps = clock_delay * 1e12
  let smux_delay_spread_ps = (vecmax(delays) - vecmin(delays)) * 1e12
  let four_stage_ps = four_stage * 1e12
  let clock_high_error_ps = clock_high_error * 1e12
  let strobe_shift_error_ps = strobe_shift_error * 1e12
  let smux_duty_error_pct = duty_worst / period * 100
  let strobe_min_pulse_ps = narrowest * 1e12
  echo "smux_delay_ps = $&smux_delay_ps"
  echo "smux_delay_spread_ps = $&smux_delay_spread_ps"
  echo "four_stage_ps = $&four_stage_ps"
  echo "clock_high_error_ps = $&clock_high_error_ps"
  echo "smux_duty_error_pct = $&smux_duty_error_pct"
  echo "strobe_shift_error_ps = $&strobe_shift_error_ps"
  echo "strobe_min_pulse_ps = $&strobe_min_pulse_ps"
else
  echo "smux bench: $&failed checks failed, no figures printed"
end
.endc
.end
