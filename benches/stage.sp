* walphase stage bench: delay of one stage against its codes

* Plain Newton does not find the DC point of three stages, so go straight to
* gmin stepping.
.option method=trap noopiter
.csparam vsup={vdd}
.param rcode=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* 533 MHz clock through 50 ohm. It starts high, so the first falling edge
* leaves a stage that has settled and the rising edge after it sees the same
* history as in a running line.
Vclk clk 0 pulse({vdd} 0 50p 30p 30p 907p 1875p)
Rclk clk drive 50
Xdrv drive s0 vdd vss drv

* conditioning stage, stage under test, load stage
Xcond s0 s1 tap1 vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss stage
Xdut s1 s2 tap2 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ vdd vss stage
Xload s2 s3 tap3 vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss stage

* codes of the stage under test, as numbers
Vrange range step {rcode}
Vstep step 0 pulse(0 0 0 50p 50p 1n 2n)
Vcoarse coarse 0 0
Vfine fine 0 0
.include stage_lines.inc

.control
let half = vsup / 2

* Code sweep. Every code is a fresh run from the DC point, and the first
* falling and rising edges are timed at half supply from the stage input to
* its output. The loop locks on rising edges, so steps and ranges are read
* from the rising edge. The fine steps are taken at both ends of the code,
* with the mean from the whole range, because the 31 loads are identical and
* the step shrinks smoothly along the code. Runs that resolve fine steps use
* a 5 ps time step limit, the others 10 ps.
compose rcodes values 0 0 0 0 0 0 0 0 0 1 2 3 4 5 6 7 7
compose ccodes values 0 1 2 3 4 0 0 0 0 0 0 0 0 0 0 0 4
compose fcodes values 0 0 0 0 0 0 1 30 31 0 0 0 0 0 0 0 31
compose tmaxps values 10 10 10 10 10 5 5 5 5 10 10 10 10 10 10 10 10
let ncodes = length(rcodes)
let rise = vector(ncodes)
let fall = vector(ncodes)
let failed = 0
let loaded = -1
let n = 0
while n lt ncodes
  let r = rcodes[n]
  let c = ccodes[n]
  let f = fcodes[n]
  let tmax = tmaxps[n] * 1e-12
  if r ne loaded
    alterparam rcode = $&r
    reset
    let loaded = r
  end
  alter vcoarse dc = $&c
  alter vfine dc = $&f
  let tstop = 1.6n + 110p * r + 40p * c
  tran 2p $&tstop 0 $&tmax
  let dr = 0
  let df = 0
  meas tran dr trig v(s1) val=$&half rise=1 targ v(s2) val=$&half rise=1
  meas tran df trig v(s1) val=$&half fall=1 targ v(s2) val=$&half fall=1
  if dr gt 0 and df gt 0
    let rise[n] = dr * 1e12
    let fall[n] = df * 1e12
  else
    echo "stage bench: no edge at range $&r coarse $&c fine $&f"
    let failed = failed + 1
  end
  let n = n + 1
end

* Range 0 to 1 and back on a running stage. Each step is taken by the first
* rising tap edge after it, and t0 and tb0 must overlap high.
alterparam rcode = 0
reset
alter @vstep[pulse] = [ 0 1 200p 50p 50p 1.9n 20n ]
alter vcoarse dc = 0
alter vfine dc = 0
tran 2p 4.5n 0 10p
let tup = 0
let tbdown = 0
let tbup = 0
let tdown = 0
meas tran tup when v(xdut.t0)=$&half rise=1
meas tran tbdown when v(xdut.tb0)=$&half fall=1
meas tran tbup when v(xdut.tb0)=$&half rise=1
meas tran tdown when v(xdut.t0)=$&half fall=1
if tup le 0 or tbdown le 0 or tbup le 0 or tdown le 0
  echo "stage bench: range latch 0 did not switch"
  let failed = failed + 1
end
let high1 = 0
let low1 = 0
let high2 = 0
meas tran high1 trig v(s2) val=$&half rise=1 targ v(s2) val=$&half fall=2
meas tran low1 trig v(s2) val=$&half fall=2 targ v(s2) val=$&half rise=2
meas tran high2 trig v(s2) val=$&half rise=2 targ v(s2) val=$&half fall=3
let narrowest = high1
if low1 lt narrowest
  let narrowest = low1
end
if high2 lt narrowest
  let narrowest = high2
end
if narrowest le 0
  echo "stage bench: output pulse not found"
  let failed = failed + 1
end

if failed eq 0
  let t0_rise_ps = rise[5]
  let t0_fall_ps = fall[5]
  let t0_ps = (rise[5] + fall[5]) / 2
  let stage_min_ps = t0_ps
  let ranges = rise[8,15]
  let ranges[0] = rise[0]
  let units = ranges[1,7] - ranges[0,6]
  let range_unit_ps = (rise[15] - rise[0]) / 7
  let range_unit_min_ps = vecmin(units)
  let range_unit_max_ps = vecmax(units)
  let range_unit_fall_ps = (fall[15] - fall[0]) / 7
  let coarse_steps = rise[1,4] - rise[0,3]
  let coarse_range_ps = rise[4] - rise[0]
  let coarse_step_ps = coarse_range_ps / 4
  let coarse_step_max_ps = vecmax(coarse_steps)
  let coarse_range_fall_ps = fall[4] - fall[0]
  let fine_first_ps = rise[6] - rise[5]
  let fine_last_ps = rise[8] - rise[7]
  let fine_step_max_ps = fine_first_ps
  if fine_last_ps gt fine_first_ps
    let fine_step_max_ps = fine_last_ps
  end
  let fine_range_ps = rise[8] - rise[5]
  let fine_step_ps = fine_range_ps / 31
  let fine_range_fall_ps = fall[8] - fall[5]
  let fine_cover_ratio = fine_range_ps / coarse_step_max_ps
  let k_fine_per_coarse = coarse_step_ps / fine_step_ps
  let range_overlap_ps = rise[9] - rise[4]
  let stage_max_ps = rise[16]
  let stage_max_fall_ps = fall[16]
  let relatch_overlap_up_ps = (tbdown - tup) * 1e12
  let relatch_overlap_down_ps = (tdown - tbup) * 1e12
  let code_step_min_pulse_ps = narrowest * 1e12
  echo "t0_ps = $&t0_ps"
  echo "t0_rise_ps = $&t0_rise_ps"
  echo "t0_fall_ps = $&t0_fall_ps"
  echo "stage_min_ps = $&stage_min_ps"
  echo "range_unit_ps = $&range_unit_ps"
  echo "range_unit_min_ps = $&range_unit_min_ps"
  echo "range_unit_max_ps = $&range_unit_max_ps"
  echo "range_unit_fall_ps = $&range_unit_fall_ps"
  echo "coarse_step_ps = $&coarse_step_ps"
  echo "coarse_step_max_ps = $&coarse_step_max_ps"
  echo "coarse_range_ps = $&coarse_range_ps"
  echo "coarse_range_fall_ps = $&coarse_range_fall_ps"
  echo "fine_step_ps = $&fine_step_ps"
  echo "fine_step_max_ps = $&fine_step_max_ps"
  echo "fine_step_first_ps = $&fine_first_ps"
  echo "fine_step_last_ps = $&fine_last_ps"
  echo "fine_range_ps = $&fine_range_ps"
  echo "fine_range_fall_ps = $&fine_range_fall_ps"
  echo "fine_cover_ratio = $&fine_cover_ratio"
  echo "k_fine_per_coarse = $&k_fine_per_coarse"
  echo "range_overlap_ps = $&range_overlap_ps"
  echo "stage_max_ps = $&stage_max_ps"
  echo "stage_max_fall_ps = $&stage_max_fall_ps"
  echo "relatch_overlap_up_ps = $&relatch_overlap_up_ps"
  echo "relatch_overlap_down_ps = $&relatch_overlap_down_ps"
  echo "code_step_min_pulse_ps = $&code_step_min_pulse_ps"
else
  echo "stage bench: $&failed measures failed, no figures printed"
end
.endc
.end
