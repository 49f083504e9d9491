obuf testbench: tap buffer into obuf, 50 fF load, 533 MHz, enable opened and closed over the period

.param period=1.876n
.param edge=50p
.param start=0.2n
.param toggles=64
.param spacing={4*period+period/toggles}
.param sweep={start+6*period+period/4}
.csparam period={period}
.csparam start={start}
.csparam toggles={toggles}
.csparam spacing={spacing}
.csparam sweep={sweep}
.option method=trap

vdd vdd 0 {vdd}
vobuf vddo 0 {vdd}

* 533 MHz source and the tap buffer
vsrc src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rsrc src tapin 50
xtap tap tap_early tapin vdd 0 tapbuf
xwire tap 0 cparasitic c=8f

* the code load pulse's input on the tap buffer's second inverter, the inverter behind
* it and the gate of its ld latch
xpulse_in tap_b tap_early vdd 0 sg13g2_inv_2
xpulse_copy tap_d tap_b vdd 0 sg13g2_inv_4
xld_hold ld_s 0 tap_b vdd 0 sg13g2_dlhq_1

* the rest of a tap's load: the input inverters of both multiplexers and the
* detector's input buffers (or their copies)
xclock_in clock_b tap vdd 0 sg13g2_inv_1
xclock_d clock_d clock_b vdd 0 sg13g2_inv_2
xclock_w clock_b 0 cparasitic c=2f
xstrobe_in strobe_b tap vdd 0 sg13g2_inv_1
xstrobe_d strobe_d strobe_b vdd 0 sg13g2_inv_2
xstrobe_w strobe_b 0 cparasitic c=2f
xpd_in pd_r tap vdd 0 sg13g2_buf_1
xpd_clk pd_c tap vdd 0 sg13g2_buf_1

* Enable as the controller drives it, through the top level's kit buffer. It is high for the
* delay measure, then toggles every four periods and 1/64 of a period, so that the closings
* and openings each meet 32 instants, 1/32 of a period apart.
vout_en en_flop 0 pulse({vdd} 0 {sweep} 30p 30p {spacing-30p} {2*spacing})
ren en_flop en_in 100
xbuf_en en en_in vdd 0 sg13g2_buf_1
* the ten other buffers' latch inputs and the line along them
xen_wire en 0 cparasitic c=30f

xdut tap out en vddo 0 obuf
cload out 0 50f

.tran 1p {sweep+toggles*spacing+2*period} 0 5p

.control
set num_threads=1
run
let vh = v(vdd)[0]
let v50 = 0.5*vh
let v20 = 0.2*vh
let v80 = 0.8*vh

* two whole cycles, starting a quarter period before the third rising edge
let from = start + 3*period - 0.25*period
let to = from + 2*period

let tin = -1
let tout = -1
let tin_fall = -1
let tout_fall = -1
let r20 = -1
let r80 = -1
let f80 = -1
let f20 = -1
meas tran tin when v(tap)=$&v50 rise=1 td=$&from > /dev/null
meas tran tout when v(out)=$&v50 rise=1 td=$&tin > /dev/null
meas tran tin_fall when v(tap)=$&v50 fall=1 td=$&tin > /dev/null
meas tran tout_fall when v(out)=$&v50 fall=1 td=$&tin_fall > /dev/null
meas tran r20 when v(out)=$&v20 rise=1 td=$&from > /dev/null
meas tran r80 when v(out)=$&v80 rise=1 td=$&r20 > /dev/null
meas tran f80 when v(out)=$&v80 fall=1 td=$&r80 > /dev/null
meas tran f20 when v(out)=$&v20 fall=1 td=$&f80 > /dev/null

* obuf supply power over two whole cycles, load included
let current = 0
meas tran current avg i(vobuf) from=$&from to=$&to > /dev/null

if tin le 0 or tout le 0 or tin_fall le 0 or tout_fall le 0 or r20 le 0 or r80 le 0 or f80 le 0 or f20 le 0 or current ge 0
  echo obuf: a measure found no edge
  quit 1
end
let delay = (tout - tin)*1e12
let delay_fall = (tout_fall - tin_fall)*1e12
let rise = (r80 - r20)*1e12
let fall = (f20 - f80)*1e12
let edge = rise
if fall gt rise
  let edge = fall
end
let power = -current*vh*1e6
let shift = delay_fall - delay
let high = (tout_fall - tout)*1e12

* Each closing must stop the output within two and a half periods and keep it low until the next
* opening, and each opening must pass a rising edge within that time.
let failed = 0
let after_fall = period
let before_rise = period
let k = 0
while k lt toggles
  let at = sweep + k*spacing
  let quiet = at + 2.5*period
  let until = at + spacing
  if k % 2 eq 0
    let peak = -1
    meas tran peak max v(out) from=$&quiet to=$&until > /dev/null
    if peak lt 0 or peak gt v50
      echo obuf: output not held low after closing $&k
      let failed = failed + 1
    end
  else
    let first = -1
    meas tran first when v(out)=$&v50 rise=1 td=$&at > /dev/null
    if first lt at or first gt quiet
      echo obuf: no rising edge after opening $&k
      let failed = failed + 1
    end
  end

  * the retimed enable inside the tap's low time
  let moved = -1
  let settled = -1
  if k % 2 eq 0
    meas tran moved when v(xdut.en_gate)=$&v80 fall=1 td=$&at > /dev/null
    meas tran settled when v(xdut.en_gate)=$&v20 fall=1 td=$&at > /dev/null
  else
    meas tran moved when v(xdut.en_gate)=$&v20 rise=1 td=$&at > /dev/null
    meas tran settled when v(xdut.en_gate)=$&v80 rise=1 td=$&at > /dev/null
  end
  let low_from = -1
  let low_to = -1
  if moved gt at and settled gt moved
    let back = moved - period
    meas tran low_from when v(tap)=$&v50 fall=1 td=$&back > /dev/null
    meas tran low_to when v(tap)=$&v50 rise=1 td=$&low_from > /dev/null
  end
  if low_from le 0 or low_to le 0 or low_from gt moved
    echo obuf: the enable did not move after toggle $&k
    let failed = failed + 1
  else
    if moved - low_from lt after_fall
      let after_fall = moved - low_from
    end
    if low_to - settled lt before_rise
      let before_rise = low_to - settled
    end
  end
  let k = k + 1
end

* Every pulse, high or low, from the first toggle on. Each search starts 1 ps after the last
* crossing, because one that starts at the crossing itself can find it again.
let stop = sweep + toggles*spacing
let narrowest = period
let narrow_at = 0
let pulses = 0
let last = -1
meas tran last when v(out)=$&v50 cross=1 td=$&sweep > /dev/null
while last gt 0 and last lt stop
  let after = last + 1p
  let next = -1
  meas tran next when v(out)=$&v50 cross=1 td=$&after > /dev/null
  if next gt last
    let pulses = pulses + 1
    if next - last lt narrowest
      let narrowest = next - last
      let narrow_at = last
    end
  end
  let last = next
end
if pulses lt toggles
  echo obuf: only $&pulses pulses in the enable sweep
  let failed = failed + 1
end

* A whole pulse is half a period less the buffer's own duty error with en high; 2 ps covers
* the time step.
let whole = period/2 - abs(shift)*1e-12 - 2p
if narrowest lt whole
  let narrow_ns = narrow_at*1e9
  echo obuf: the enable passed a pulse of $&narrowest s at $&narrow_ns ns
  let failed = failed + 1
end

if before_rise lt 0
  echo obuf: the enable settled after the tap rose
  let failed = failed + 1
end
if failed gt 0
  echo obuf: $&failed checks of the enable failed
  quit 1
end
let gate_min_pulse = narrowest*1e12
echo obuf_delay_ps = $&delay
echo obuf_delay_fall_ps = $&delay_fall
echo obuf_fall_less_rise_ps = $&shift
echo obuf_rise_ps = $&rise
echo obuf_fall_ps = $&fall
echo obuf_edge_ps = $&edge
echo obuf_high_ps = $&high
echo obuf_power_uw = $&power
let after_fall_ps = after_fall*1e12
let before_rise_ps = before_rise*1e12
echo obuf_gate_min_pulse_ps = $&gate_min_pulse
echo obuf_enable_after_fall_ps = $&after_fall_ps
echo obuf_enable_before_rise_ps = $&before_rise_ps
echo obuf_gate_pulses = $&pulses
.endc
.end
