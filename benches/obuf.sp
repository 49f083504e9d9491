obuf testbench: tap buffer into obuf, 50 fF load, 533 MHz

.param period=1.876n
.param edge=50p
.param start=0.2n
.csparam period={period}
.csparam start={start}
.option method=trap

vdd vdd 0 {vdd}
vobuf vddo 0 {vdd}

* 533 MHz source and the tap buffer
vsrc src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rsrc src tapin 50
xtap tap tap_early tapin vdd 0 tapbuf
xwire tap 0 cparasitic c=8f

* the code load pulse's input on the tap buffer's second inverter, its NOR held open
* and the gate of its ld latch
xpulse_in tap_b tap_early vdd 0 sg13g2_inv_2
xpulse_copy tap_d tap_b 0 vdd 0 sg13g2_nor2_2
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

xdut tap out vddo 0 obuf
cload out 0 50f

.tran 1p {start+6*period} 0 5p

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

if tin gt 0 and tout gt 0 and tin_fall gt 0 and tout_fall gt 0 and r20 gt 0 and r80 gt 0 and f80 gt 0 and f20 gt 0 and current lt 0
  let delay = (tout - tin)*1e12
  let rise = (r80 - r20)*1e12
  let fall = (f20 - f80)*1e12
  let edge = rise
  if fall gt rise
    let edge = fall
  end
  let power = -current*vh*1e6
  let shift = ((tout_fall - tin_fall) - (tout - tin))*1e12
  echo obuf_delay_ps = $&delay
  echo obuf_fall_less_rise_ps = $&shift
  echo obuf_edge_ps = $&edge
  echo obuf_power_uw = $&power
else
  echo obuf: a measure found no edge
end
.endc
.end
