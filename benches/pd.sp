pd testbench: fb swept past ref in 1 ps steps at 533 MHz

* The fb source runs 1 ps per cycle slower than ref, so cycle k of the
* sweep sees fb - ref = -40 ps + k ps. Two cycles fill both flop ranks first.
.param period=1.876n
.param edge=50p
.param start=1n
.param step=1p
.option method=trap

vdd vdd 0 {vdd}
ven en 0 {vdd}

* sources and tap buffers
vref sref 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb sfb 0 pulse(0 {vdd} {start-42*step} {edge} {edge} {period/2-edge} {period+step})
rref sref tref 50
rfb sfb tfb 50
xtapref ref tref vdd 0 sg13g2_buf_2
xtapfb fb tfb vdd 0 sg13g2_buf_2
xwireref ref 0 cparasitic c=5f
xwirefb fb 0 cparasitic c=5f

xdut ref fb en early late win vdd 0 pd

* decision loads in the controller
cearly early 0 5f
clate late 0 5f
cwin win 0 5f

.tran 1p 159n 0 5p

.control
set num_threads=1
run
let vm = v(vdd)[0]/2
let ncycles = 81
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
  let tsample = tn - 100e-12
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
  end
  if is_early[k] and not is_early[before]
    let bad = bad + 1
  end
  if in_window[k] and not in_window[before]
    let opens = opens + 1
    let open_at = middle
  end
  if in_window[before] and not in_window[k]
    let closes = closes + 1
    let close_at = middle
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
  let half = (close_at - open_at)/2
  echo pd_offset_ps = $&turn_at
  echo pd_window_lo_ps = $&open_at
  echo pd_window_hi_ps = $&close_at
  echo pd_window_half_ps = $&half
else
  echo pd: no clean sweep, early turns $&turns, window opens $&opens, closes $&closes, bad cycles $&bad
end
.endc
.end
