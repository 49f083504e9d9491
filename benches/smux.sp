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
* each multiplexer on a supply of its own, for its current
vclock_supply vdd_clock 0 {vdd}
vstrobe_supply vdd_strobe 0 {vdd}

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

* Tap buffers as in the stage (tapbuf), with every other load that a tap
* carries in the IP: on the buffer's second inverter the load pulse's inverter,
* the inverter behind it and the ld latch's gate (ld low); on the tap the phase output
* buffer with its pin (enabled), the detector's two input buffers (copies on t1 to t7),
* and the tap wire.
xtap1 t1 early1 a1 vdd 0 tapbuf
xpulse_in1 pulse_b1 early1 vdd 0 sg13g2_inv_2
xpulse_copy1 pulse_d1 pulse_b1 vdd 0 sg13g2_inv_4
xld_hold1 ld_s1 0 pulse_b1 vdd 0 sg13g2_dlhq_1
xphase1 t1 ph1 vdd vdd 0 obuf
cphase1 ph1 0 50f
xdetector_in1 detector_r1 t1 vdd 0 sg13g2_buf_1
xdetector_clk1 detector_c1 t1 vdd 0 sg13g2_buf_1
xwire1 t1 0 cparasitic c=8f
xtap2 t2 early2 a2 vdd 0 tapbuf
xpulse_in2 pulse_b2 early2 vdd 0 sg13g2_inv_2
xpulse_copy2 pulse_d2 pulse_b2 vdd 0 sg13g2_inv_4
xld_hold2 ld_s2 0 pulse_b2 vdd 0 sg13g2_dlhq_1
xphase2 t2 ph2 vdd vdd 0 obuf
cphase2 ph2 0 50f
xdetector_in2 detector_r2 t2 vdd 0 sg13g2_buf_1
xdetector_clk2 detector_c2 t2 vdd 0 sg13g2_buf_1
xwire2 t2 0 cparasitic c=8f
xtap3 t3 early3 a3 vdd 0 tapbuf
xpulse_in3 pulse_b3 early3 vdd 0 sg13g2_inv_2
xpulse_copy3 pulse_d3 pulse_b3 vdd 0 sg13g2_inv_4
xld_hold3 ld_s3 0 pulse_b3 vdd 0 sg13g2_dlhq_1
xphase3 t3 ph3 vdd vdd 0 obuf
cphase3 ph3 0 50f
xdetector_in3 detector_r3 t3 vdd 0 sg13g2_buf_1
xdetector_clk3 detector_c3 t3 vdd 0 sg13g2_buf_1
xwire3 t3 0 cparasitic c=8f
xtap4 t4 early4 a4 vdd 0 tapbuf
xpulse_in4 pulse_b4 early4 vdd 0 sg13g2_inv_2
xpulse_copy4 pulse_d4 pulse_b4 vdd 0 sg13g2_inv_4
xld_hold4 ld_s4 0 pulse_b4 vdd 0 sg13g2_dlhq_1
xphase4 t4 ph4 vdd vdd 0 obuf
cphase4 ph4 0 50f
xdetector_in4 detector_r4 t4 vdd 0 sg13g2_buf_1
xdetector_clk4 detector_c4 t4 vdd 0 sg13g2_buf_1
xwire4 t4 0 cparasitic c=8f
xtap5 t5 early5 a5 vdd 0 tapbuf
xpulse_in5 pulse_b5 early5 vdd 0 sg13g2_inv_2
xpulse_copy5 pulse_d5 pulse_b5 vdd 0 sg13g2_inv_4
xld_hold5 ld_s5 0 pulse_b5 vdd 0 sg13g2_dlhq_1
xphase5 t5 ph5 vdd vdd 0 obuf
cphase5 ph5 0 50f
xdetector_in5 detector_r5 t5 vdd 0 sg13g2_buf_1
xdetector_clk5 detector_c5 t5 vdd 0 sg13g2_buf_1
xwire5 t5 0 cparasitic c=8f
xtap6 t6 early6 a6 vdd 0 tapbuf
xpulse_in6 pulse_b6 early6 vdd 0 sg13g2_inv_2
xpulse_copy6 pulse_d6 pulse_b6 vdd 0 sg13g2_inv_4
xld_hold6 ld_s6 0 pulse_b6 vdd 0 sg13g2_dlhq_1
xphase6 t6 ph6 vdd vdd 0 obuf
cphase6 ph6 0 50f
xdetector_in6 detector_r6 t6 vdd 0 sg13g2_buf_1
xdetector_clk6 detector_c6 t6 vdd 0 sg13g2_buf_1
xwire6 t6 0 cparasitic c=8f
xtap7 t7 early7 a7 vdd 0 tapbuf
xpulse_in7 pulse_b7 early7 vdd 0 sg13g2_inv_2
xpulse_copy7 pulse_d7 pulse_b7 vdd 0 sg13g2_inv_4
xld_hold7 ld_s7 0 pulse_b7 vdd 0 sg13g2_dlhq_1
xphase7 t7 ph7 vdd vdd 0 obuf
cphase7 ph7 0 50f
xdetector_in7 detector_r7 t7 vdd 0 sg13g2_buf_1
xdetector_clk7 detector_c7 t7 vdd 0 sg13g2_buf_1
xwire7 t7 0 cparasitic c=8f
xtap8 t8 early8 a8 vdd 0 tapbuf
xpulse_in8 pulse_b8 early8 vdd 0 sg13g2_inv_2
xpulse_copy8 pulse_d8 pulse_b8 vdd 0 sg13g2_inv_4
xld_hold8 ld_s8 0 pulse_b8 vdd 0 sg13g2_dlhq_1
xphase8 t8 ph8 vdd vdd 0 obuf
cphase8 ph8 0 50f
xdetector_in8 detector_r8 t8 vdd 0 sg13g2_buf_1
xdetector_clk8 detector_c8 t8 vdd 0 sg13g2_buf_1
xwire8 t8 0 cparasitic c=8f

* clock multiplexer, p8 tied
xclock t1 t2 t3 t4 t5 t6 t7 t8 0 0 0 0 0 0 0 vdd clock vdd_clock 0 smux
xclockbuf clock clock_out vdd vdd 0 obuf
cclock clock_out 0 50f

* strobe multiplexer: its select walks every phase and every kind of change
* (one phase on or back, half a period, across p8 to p1), and each change
* lands at another eighth of the period
xs t1 t2 t3 t4 t5 t6 t7 t8 s0 s1 s2 s3 s4 s5 s6 s7 strobe vdd_strobe 0 smux
xstrobebuf strobe strobe_out vdd vdd 0 obuf
cstrobe strobe_out 0 50f
vs0 s0 0 pwl(0 0)
vs1 s1 0 pwl(0 {vdd})
vs2 s2 0 pwl(0 0)
vs3 s3 0 pwl(0 0)
vs4 s4 0 pwl(0 0)
vs5 s5 0 pwl(0 0)
vs6 s6 0 pwl(0 0)
vs7 s7 0 pwl(0 0)

* Each branch's enable latch starts at its select, as after a settled reset;
* the enable is the inverse of the latch node hold.
.ic v(xclock.hold7)=0 v(xclock.hold0)={vdd} v(xclock.hold1)={vdd} v(xclock.hold2)={vdd}
.ic v(xclock.hold3)={vdd} v(xclock.hold4)={vdd} v(xclock.hold5)={vdd} v(xclock.hold6)={vdd}
.ic v(xs.hold1)=0 v(xs.hold0)={vdd} v(xs.hold2)={vdd} v(xs.hold3)={vdd}
.ic v(xs.hold4)={vdd} v(xs.hold5)={vdd} v(xs.hold6)={vdd} v(xs.hold7)={vdd}
* Each output latch starts cleared. Its two sides are alike, and the operating
* point can otherwise leave it halfway, which gives a first pulse of any width.
.ic v(xclock.xout.q)=0 v(xs.xout.q)=0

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
* rising to p4 rising at the taps, which is four stage delays. It is taken on
* the third clock pulse, because the first one still carries a few picoseconds
* of the start from the operating point.
let failed = 0
let from = start + 2 * period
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

* supply of the clock multiplexer over eight whole periods, before any
* select change; the strobe multiplexer is its twin
let supply_from = start + 2 * period
let supply_to = supply_from + 8 * period
let clock_current = 1
meas tran clock_current avg i(vclock_supply) from=$&supply_from to=$&supply_to > /dev/null
if clock_current ge 0
  echo "smux bench: no supply current"
  let failed = failed + 1
end
let supply_power = -clock_current * vh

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

* Longest and shortest high pulse at the strobe pin from the first change on.
* A select change may leave out pulses but never lengthen or cut one.
let longest = 0
let shortest = period
let last = change[0] - period
let pulses = 0
while last gt 0 and last lt final
  let rise = -1
  let fall = -1
  meas tran rise when v(strobe_out)=$&vm rise=1 td=$&last > /dev/null
  if rise gt last and rise lt final
    meas tran fall when v(strobe_out)=$&vm fall=1 td=$&rise > /dev/null
    if fall gt rise
      let pulses = pulses + 1
      if fall - rise gt longest
        let longest = fall - rise
      end
      if fall - rise lt shortest
        let shortest = fall - rise
      end
      let last = fall + 1p
    else
      echo "smux bench: the strobe stayed high"
      let failed = failed + 1
      let last = -1
    end
  else
    let last = -1
  end
end
if pulses lt 3 * segments
  echo "smux bench: too few strobe pulses"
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
  let strobe_longest_high_ps = longest * 1e12
  let strobe_shortest_high_ps = shortest * 1e12
  let smux_supply_uw = supply_power * 1e6
  echo "strobe_min_pulse_ps = $&strobe_min_pulse_ps"
  echo "strobe_longest_high_ps = $&strobe_longest_high_ps"
  echo "strobe_shortest_high_ps = $&strobe_shortest_high_ps"
  echo "smux_supply_uw = $&smux_supply_uw"
else
  echo "smux bench: $&failed checks failed, no figures printed"
end
.endc
.end
