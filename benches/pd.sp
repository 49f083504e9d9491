pd testbench: fb swept past ref in 1 ps steps at 533 MHz, both from tap buffers loaded as in the line

* The fb source runs 1 ps per cycle slower than ref, so cycle k of the sweep
* sees fb - ref = -24 ps + k ps at the sources. Both paths are the same, so
* that is also fb - ref at the detector. Two cycles fill both flop ranks first.
.param period=1.876n
.param edge=50p
.param start=1n
.param step=1p
.option method=trap
.option klu

vdd vdd 0 {vdd}
ven en 0 {vdd}

* sources, each into a copy of the stage output driver
vref sref 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb sfb 0 pulse(0 {vdd} {start-26*step} {edge} {edge} {period/2-edge} {period+step})
rref sref dref 50
rfb sfb dfb 50
xdrvref dref pref vdd 0 drv
xdrvfb dfb pfb vdd 0 drv

* phase nodes carry the next stage's input and the tap buffer
xnextref pref nextref_fwd vdd nextref_ret 0 vdd vdd 0 rdu
xnextfb pfb nextfb_fwd vdd nextfb_ret 0 vdd vdd 0 rdu
xtapref ref ref_early pref vdd 0 tapbuf
xtapfb fb fb_early pfb vdd 0 tapbuf

* Every tap carries what t0 carries in walphase.spice: on the tap buffer's second
* inverter the code load pulse's inverter, the inverter behind it and its ld latch's gate;
* on the tap an output buffer into the pin (enabled), the input inverters of the clock and
* strobe multiplexers with their own loads, the detector's input, and its wire.
xref_obuf ref phref vdd vdd 0 obuf
cpinref phref 0 50f
xref_pulse_in ref_pulse_b ref_early vdd 0 sg13g2_inv_2
xref_pulse_copy ref_pulse_d ref_pulse_b vdd 0 sg13g2_inv_4
xref_ld_hold ref_ld_s 0 ref_pulse_b vdd 0 sg13g2_dlhq_1
xref_clock_in ref_clock_b ref vdd 0 sg13g2_inv_1
xref_clock_d ref_clock_d ref_clock_b vdd 0 sg13g2_inv_2
xref_clock_w ref_clock_b 0 cparasitic c=2f
xref_strobe_in ref_strobe_b ref vdd 0 sg13g2_inv_1
xref_strobe_d ref_strobe_d ref_strobe_b vdd 0 sg13g2_inv_2
xref_strobe_w ref_strobe_b 0 cparasitic c=2f
xwireref ref 0 cparasitic c=8f

xfb_obuf fb phfb vdd vdd 0 obuf
cpinfb phfb 0 50f
xfb_pulse_in fb_pulse_b fb_early vdd 0 sg13g2_inv_2
xfb_pulse_copy fb_pulse_d fb_pulse_b vdd 0 sg13g2_inv_4
xfb_ld_hold fb_ld_s 0 fb_pulse_b vdd 0 sg13g2_dlhq_1
xfb_clock_in fb_clock_b fb vdd 0 sg13g2_inv_1
xfb_clock_d fb_clock_d fb_clock_b vdd 0 sg13g2_inv_2
xfb_clock_w fb_clock_b 0 cparasitic c=2f
xfb_strobe_in fb_strobe_b fb vdd 0 sg13g2_inv_1
xfb_strobe_d fb_strobe_d fb_strobe_b vdd 0 sg13g2_inv_2
xfb_strobe_w fb_strobe_b 0 cparasitic c=2f
xwirefb fb 0 cparasitic c=8f

* harmonic check inputs held as tap 3 and tap 5 stand at one period while their flops
* sample (both high); the flops still load the detector's clocks
xdut ref fb en vdd vdd early late win line_long line_short vdd 0 pd

* decision wires to the controller's input flops
xwire_early early 0 cparasitic c=10f
xwire_late late 0 cparasitic c=10f
xwire_win win 0 cparasitic c=10f
xwire_line_long line_long 0 cparasitic c=10f
xwire_line_short line_short 0 cparasitic c=10f

* A 10 ps step limit gave the same turn and window as 5 ps at tt, in 60 % of the time
.tran 1p 99n 0 10p

.control
set num_threads=1
run
let vm = v(vdd)[0]/2
let ncycles = 49
let offset = vector(ncycles)
let is_early = vector(ncycles)
let is_late = vector(ncycles)
let in_window = vector(ncycles)
let k = 0
while k lt ncycles
  let nedge = k + 3
  let tr = -1
  let tf = -1
  let tn = -1
  meas tran tr when v(sref)=$&vm rise=$&nedge > /dev/null
  meas tran tf when v(sfb)=$&vm rise=$&nedge > /dev/null
  let next = nedge + 1
  meas tran tn when v(sref)=$&vm rise=$&next > /dev/null
  if tr lt 0 or tf lt 0 or tn lt 0
    echo pd: edge $&nedge not found
    quit 1
  end
  * Read the decision at the next falling ref edge at the detector: the outputs
  * have then had a whole period since theirs, and the next one has not moved them.
  let tsample = -1
  meas tran tsample when v(ref)=$&vm fall=$&next > /dev/null
  if tsample lt 0
    echo pd: falling edge $&next not found
    quit 1
  end
  let e = -1
  let l = -1
  let w = -1
  meas tran e find v(early) at=$&tsample > /dev/null
  meas tran l find v(late) at=$&tsample > /dev/null
  meas tran w find v(win) at=$&tsample > /dev/null
  let offset[k] = (tf - tr)*1e12
  let is_early[k] = e gt vm
  let is_late[k] = l gt vm
  let in_window[k] = w gt vm
  let o = offset[k]
  let ie = is_early[k]
  let il = is_late[k]
  let iw = in_window[k]
  echo cycle $&k offset $&o early $&ie late $&il win $&iw
  let k = k + 1
end

* transitions: early falls once, win rises once and falls once
let turns = 0
let bad = 0
let opens = 0
let closes = 0
let k = 1
while k lt ncycles
  let before = k - 1
  let middle = (offset[before] + offset[k])/2
  if is_early[before] and not is_early[k]
    let turns = turns + 1
    let turn_at = middle
    let turn_cycle = k
  end
  if is_early[k] and not is_early[before]
    let bad = bad + 1
  end
  if in_window[k] and not in_window[before]
    let opens = opens + 1
    let open_at = middle
    let open_cycle = k
  end
  if in_window[before] and not in_window[k]
    let closes = closes + 1
    let close_at = middle
    let close_cycle = k
  end
  let k = k + 1
end
let k = 0
while k lt ncycles
  if is_early[k] eq is_late[k]
    let bad = bad + 1
  end
  let k = k + 1
end

if turns eq 1 and opens eq 1 and closes eq 1 and bad eq 0
  * Latency: from the falling ref edge at the detector to each output's move
  * in the cycle where that output changes, the slowest of the four.
  let nturn = turn_cycle + 3
  let nopen = open_cycle + 3
  let nclose = close_cycle + 3
  let fall_turn = -1
  let fall_open = -1
  let fall_close = -1
  let early_moves = -1
  let late_moves = -1
  let win_opens = -1
  let win_closes = -1
  meas tran fall_turn when v(ref)=$&vm fall=$&nturn > /dev/null
  meas tran fall_open when v(ref)=$&vm fall=$&nopen > /dev/null
  meas tran fall_close when v(ref)=$&vm fall=$&nclose > /dev/null
  meas tran early_moves when v(early)=$&vm fall=1 td=$&fall_turn > /dev/null
  meas tran late_moves when v(late)=$&vm rise=1 td=$&fall_turn > /dev/null
  meas tran win_opens when v(win)=$&vm rise=1 td=$&fall_open > /dev/null
  meas tran win_closes when v(win)=$&vm fall=1 td=$&fall_close > /dev/null
  let latency = vector(4)
  let latency[0] = early_moves - fall_turn
  let latency[1] = late_moves - fall_turn
  let latency[2] = win_opens - fall_open
  let latency[3] = win_closes - fall_close
  let tap_ref = -1
  let tap_in = -1
  meas tran tap_in when v(dref)=$&vm rise=3 > /dev/null
  meas tran tap_ref when v(ref)=$&vm rise=3 > /dev/null
  let tap_delay = (tap_ref - tap_in)*1e12
  let ref_high = -1
  meas tran ref_high trig v(ref) val=$&vm rise=3 targ v(ref) val=$&vm fall=3 > /dev/null
  if vecmin(latency) gt 0 and vecmax(latency) lt 1e-9 and tap_delay gt 0 and ref_high gt 0
    let half = (close_at - open_at)/2
    let pd_latency_ps = vecmax(latency)*1e12
    let pd_ref_high_ps = ref_high*1e12
    echo pd_offset_ps = $&turn_at
    echo pd_window_lo_ps = $&open_at
    echo pd_window_hi_ps = $&close_at
    echo pd_window_half_ps = $&half
    echo pd_latency_ps = $&pd_latency_ps
    echo pd_tap_delay_ps = $&tap_delay
    echo pd_ref_high_ps = $&pd_ref_high_ps
  else
    echo pd: output moves not found after the falling ref edge
  end
else
  echo pd: no clean sweep, early turns $&turns, window opens $&opens, closes $&closes, bad cycles $&bad
end
.endc
.end
