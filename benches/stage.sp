* walphase stage bench: delay of one stage against its codes

* Plain Newton does not find the DC point of three stages, so go straight to
* gmin stepping.
.option method=trap noopiter
.csparam vsup={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock through 50 ohm; the bench writes its waveform for each run. It
* starts high, so the first falling edge leaves stages that have settled.
Vclk clk 0 pwl(0 {vdd})
Rclk clk drive 50
Xdrv drive s0 vdd vss drv

* conditioning stage, stage under test, load stage
* All three share the code, as neighbours in the line do: the edge that reaches a stage comes
* from a stage at its own code, whose fine loads slow that edge. The load enable is held
* high, so the latches take the bench's code lines after every edge.
Xcond s0 s1 tap1 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 vdd vdd vdd vss stage
Xdut s1 s2 tap2 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 vdd vdd vdd vss stage
Xload s2 s3 tap3 r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 vdd vdd vdd vss stage

* planned wire from one stage's out to the next stage's in (line floorplan)
XCwire_in s1 vss cparasitic c=3.4f
XCwire_out s2 vss cparasitic c=3.4f

.include stage_lines.inc

.control
let half = vsup / 2
compose weights values 1 2 4 8 16 32

* results, made here in the const plot so that they outlive each run's plot
let failed = 0
let rise0 = 0
let fall0 = 0
let rise1 = 0
let fall1 = 0
let rise2 = 0
let fall2 = 0
let load_pulse = 0
let overlap_up = 0
let overlap_down = 0
let narrowest = 0

* Each run steps the codes once a period on a running stage, as the controller
* does: the code lines change 50 ps after a rising clock edge, the stage's own
* latches take them as that edge leaves the stage, and the next falling and
* rising edges are timed at half supply. Point 0 of each run is code 0 from the
* DC point. The load enable is held high, so a code must not move while a pulse
* of the edge before is still open: on the drawn stage at slow the pulse of the
* stage under test closed up to 890 ps after its out rose, past a change a quarter
* period before the next edge, and all three stages' pulses have closed by the
* next edge.
*   run 0, 533 MHz: code 0 and the fine points for the model
*   run 1, 533 MHz: coarse 1 to 3, a range step up, and back down to coarse 4
*   for two periods, the first of which shows whether the range selector has
*   settled before the falling edge
*   run 2: ranges 1 to 7 and the longest path. From range 3 on, the conditioning
*   stage and the stage under test, both at the code, and the code load no
*   longer fit in a 533 MHz period at slow (the load pulse would take the next
*   point's code), so those periods are 3.5 ns. The run goes on 3.5 ns past the
*   last rising clock edge, since the drawn stage's longest path at slow takes
*   about 1.45 ns and the edge passes two stages.
* The delay error of a run grows with its time step limit: 6 ps stays within
* 0.25 ps of a 2.5 ps run, 10 ps gives 0.7 ps more. Run 0 sets t0 and the fine
* steps at 6 ps; the other runs give differences from their own code 0, and
* their points are printed on top of run 0's code 0.
compose range0 values 0 0 0 0 0 0 0 0
compose coarse0 values 0 0 0 0 0 0 0 0
compose fine0 values 0 1 2 4 8 16 30 31
compose period0 values 1.875e-9 1.875e-9 1.875e-9 1.875e-9 1.875e-9 1.875e-9 1.875e-9 1.875e-9
compose range1 values 0 0 0 0 1 0 0
compose coarse1 values 0 1 2 3 0 4 4
compose fine1 values 0 0 0 0 0 0 0
compose period1 values 1.875e-9 1.875e-9 1.875e-9 1.875e-9 1.875e-9 1.875e-9 1.875e-9
compose range2 values 0 1 2 3 4 5 6 7 7
compose coarse2 values 0 0 0 0 0 0 0 0 4
compose fine2 values 0 0 0 0 0 0 0 0 31
compose period2 values 1.875e-9 1.875e-9 1.875e-9 3.5e-9 3.5e-9 3.5e-9 3.5e-9 3.5e-9 3.5e-9

let run = 0
while run lt 3
  if run eq 0
    let rcodes = range0
    let ccodes = coarse0
    let fcodes = fine0
    let periods = period0
    let tmax = 6p
    let tail = 700p
  end
  if run eq 1
    let rcodes = range1
    let ccodes = coarse1
    let fcodes = fine1
    let periods = period1
    let tmax = 10p
    let tail = 1000p
  end
  if run eq 2
    let rcodes = range2
    let ccodes = coarse2
    let fcodes = fine2
    let periods = period2
    let tmax = 20p
    let tail = 3500p
  end
  let npoints = length(rcodes)

  * clock: point j has its own period, high and low halves alike, 30 ps edges
  let fall_at = vector(npoints)
  let rise_at = vector(npoints)
  let clock = vector(8 * npoints + 2)
  let clock[0] = 0
  let clock[1] = vsup
  let edge_at = 50p
  let j = 0
  while j lt npoints
    let half_low = periods[j] / 2 - 30p
    let fall_at[j] = edge_at
    let rise_at[j] = edge_at + 30p + half_low
    let clock[8 * j + 2] = fall_at[j]
    let clock[8 * j + 3] = vsup
    let clock[8 * j + 4] = fall_at[j] + 30p
    let clock[8 * j + 5] = 0
    let clock[8 * j + 6] = rise_at[j]
    let clock[8 * j + 7] = 0
    let clock[8 * j + 8] = rise_at[j] + 30p
    let clock[8 * j + 9] = vsup
    let edge_at = rise_at[j] + 30p + half_low
    let j = j + 1
  end
  alter vclk pwl = clock

  * code line waveforms
  let line = 0
  while line lt 16
    let wave = vector(4 * npoints - 2)
    let j = 0
    while j lt npoints
      if line lt 7
        let bit = rcodes[j] gt line
      else
        if line lt 11
          let bit = ccodes[j] gt (line - 7)
        else
          let k = line - 11
          let bit = floor(fcodes[j] / weights[k]) - 2 * floor(fcodes[j] / weights[k + 1])
        end
      end
      if j eq 0
        let wave[1] = bit * vsup
      else
        let change = rise_at[j - 1] + 50p
        let wave[4 * j - 2] = change
        let wave[4 * j - 1] = wave[4 * j - 3]
        let wave[4 * j] = change + 20p
        let wave[4 * j + 1] = bit * vsup
      end
      let j = j + 1
    end
    if line lt 7
      let k = line
      set source = vr$&k
    else
      if line lt 11
        let k = line - 7
        set source = vc$&k
      else
        let k = line - 11
        set source = vf$&k
      end
    end
    alter $source pwl = wave
    let line = line + 1
  end

  let tstop = rise_at[npoints - 1] + tail
  tran 2p $&tstop 0 $&tmax

  * Point j is timed on falling edge j and rising edge j of the clock. The
  * output edges are found in order, each after the one before it, so a runt
  * shows up as a short pulse.
  let in_fall = vector(npoints)
  let in_rise = vector(npoints)
  let out_fall = vector(npoints)
  let out_rise = vector(npoints)
  let after = 0
  let j = 0
  while j lt npoints
    let from = fall_at[j] - 10p
    let found = -1
    meas tran found when v(s1)=$&half fall=1 td=$&from > /dev/null
    let in_fall[j] = found
    let found = -1
    meas tran found when v(s2)=$&half fall=1 td=$&after > /dev/null
    let out_fall[j] = found
    let after = found
    let from = rise_at[j] - 10p
    let found = -1
    meas tran found when v(s1)=$&half rise=1 td=$&from > /dev/null
    let in_rise[j] = found
    let found = -1
    meas tran found when v(s2)=$&half rise=1 td=$&after > /dev/null
    let out_rise[j] = found
    let after = found
    if in_fall[j] le 0 or out_fall[j] le 0 or in_rise[j] le 0 or out_rise[j] le 0
      echo "stage bench: an edge is missing in run $&run at point $&j"
      let const.failed = const.failed + 1
      let after = in_rise[j]
    end
    let j = j + 1
  end

  * every output edge must follow its own input edge, before the next one
  let j = 0
  while j lt npoints
    if out_fall[j] le in_fall[j] or out_fall[j] ge in_rise[j] or out_rise[j] le in_rise[j]
      echo "stage bench: output edge out of order in run $&run at point $&j"
      let const.failed = const.failed + 1
    end
    let j = j + 1
  end
  let fall = (out_fall - in_fall) * 1e12
  let rise = (out_rise - in_rise) * 1e12

  if run eq 0
    let const.rise0 = rise
    let const.fall0 = fall

    * fine bits 3 and 4 switch at point 5
    let from = rise_at[4]
    let pulse_up = -1
    let pulse_down = -1
    let on4_up = -1
    let on3_down = -1
    let high90 = 0.9 * vsup
    let low10 = 0.1 * vsup
    meas tran pulse_up when v(xdut.pulse_fine)=$&half rise=1 td=$&from > /dev/null
    meas tran pulse_down when v(xdut.pulse_fine)=$&half fall=1 td=$&from > /dev/null
    meas tran on4_up when v(xdut.xfine.on4)=$&high90 rise=1 td=$&from > /dev/null
    meas tran on3_down when v(xdut.xfine.on3)=$&low10 fall=1 td=$&from > /dev/null
    if pulse_up le 0 or pulse_down le pulse_up or on4_up le 0 or on3_down le 0
      echo "stage bench: the fine loads did not switch at point 5"
      let const.failed = const.failed + 1
    end
    let const.load_pulse = pulse_down - pulse_up
  end

  if run eq 1
    let const.rise1 = rise
    let const.fall1 = fall

    * range latch 0 going up at point 4 and down at point 5
    let from = rise_at[3]
    let tup = -1
    let tbdown = -1
    meas tran tup when v(xdut.t0)=$&half rise=1 td=$&from > /dev/null
    meas tran tbdown when v(xdut.tb0)=$&half fall=1 td=$&from > /dev/null
    let from = rise_at[4]
    let tbup = -1
    let tdown = -1
    meas tran tbup when v(xdut.tb0)=$&half rise=1 td=$&from > /dev/null
    meas tran tdown when v(xdut.t0)=$&half fall=1 td=$&from > /dev/null
    if tup le 0 or tbdown le 0 or tbup le 0 or tdown le 0
      echo "stage bench: range latch 0 did not switch"
      let const.failed = const.failed + 1
    end

    * narrowest output pulse from the period before the step to the end
    let narrowest = 1
    let j = 3
    while j lt npoints
      let low_width = out_rise[j] - out_fall[j]
      if low_width lt narrowest
        let narrowest = low_width
      end
      if j gt 3
        let high_width = out_fall[j] - out_rise[j - 1]
        if high_width lt narrowest
          let narrowest = high_width
        end
      end
      let j = j + 1
    end
    let const.overlap_up = tbdown - tup
    let const.overlap_down = tdown - tbup
    let const.narrowest = narrowest
  end

  if run eq 2
    let const.rise2 = rise
    let const.fall2 = fall
  end
  let run = run + 1
end

setplot const
* Code load by latch group. Each group's code must land after out's rise and before
* the falling edge that follows reaches the group's own node: range at in, coarse at
* coarse, fine at the fine node n (a rising edge there). A latch has landed when
* the gate it drives is past 90 % (rising) or 10 % (falling) of the supply.
let lock_range = 0
let lock_coarse = 0
let lock_fine = 0
let lock_estimate = 0
let lock_rise = 0
let lock_fall = 0
let lock_margins = vector(3) * 0
let stop_margins = vector(3) * 0
if failed eq 0
  * 533 MHz lock code, the code whose rising delay is nearest T/8 by runs 0 to 2
  let period = 1.875e-9
  let target = period * 1e12 / 8
  let range_add = rise2[0,7] - rise2[0]
  let coarse_add = vector(5)
  let coarse_add[0] = 0
  let coarse_add[1] = rise1[1] - rise1[0]
  let coarse_add[2] = rise1[2] - rise1[0]
  let coarse_add[3] = rise1[3] - rise1[0]
  let coarse_add[4] = rise1[6] - rise1[0]
  let fine_add = vector(32)
  let k = 0
  let f = 0
  while f lt 32
    if f gt fine0[k + 1]
      let k = k + 1
    end
    let share = (f - fine0[k]) / (fine0[k + 1] - fine0[k])
    let fine_add[f] = rise0[k] - rise0[0] + share * (rise0[k + 1] - rise0[k])
    let f = f + 1
  end
  let best = 1e6
  let r = 0
  while r lt 8
    let c = 0
    while c lt 5
      let f = 0
      while f lt 32
        let estimate = rise0[0] + range_add[r] + coarse_add[c] + fine_add[f]
        if abs(estimate - target) lt best
          let best = abs(estimate - target)
          let lock_range = r
          let lock_coarse = c
          let lock_fine = f
          let lock_estimate = estimate
        end
        let f = f + 1
      end
      let c = c + 1
    end
    let r = r + 1
  end

  * Codes of run 3 as bits, 16 a code in code line order (r0 to r6, c0 to c3,
  * f0 to f4): code 0, the longest code, the lock code, then moves out of the lock
  * code and back that switch every latch both ways without a long code: A
  * inverts the coarse and fine bits and every range bit but the lock code's
  * first zero, B steps the range up by one.
  let bits = vector(7 * 16)
  let point = 0
  while point lt 7
    let code_r = lock_range
    let code_c = lock_coarse
    let code_f = lock_fine
    if point eq 0
      let code_r = 0
      let code_c = 0
      let code_f = 0
    end
    if point eq 1
      let code_r = 7
      let code_c = 4
      let code_f = 31
    end
    if point eq 5
      let code_r = lock_range + 1
    end
    let line = 0
    while line lt 16
      if line lt 7
        let bit = code_r gt line
        if point eq 3 and line ne lock_range
          let bit = 1 - bit
        end
      else
        if line lt 11
          let bit = code_c gt (line - 7)
        else
          let k = line - 11
          let bit = floor(code_f / weights[k]) - 2 * floor(code_f / weights[k + 1])
        end
        if point eq 3
          let bit = 1 - bit
        end
      end
      let bits[16 * point + line] = bit
      let line = line + 1
    end
    let point = point + 1
  end

  * Clock, starting high: a period that loads the longest code with room for its
  * edge to pass all three stages, a period at that code, then the stopped move
  * (low for four periods, long enough to drain the three stages at the longest
  * code, while the codes move to the lock code, then one rising edge and high for
  * two updates) and eleven half periods running at the lock code.
  * Note that ngspice's vector(n) holds 0 to n - 1, not zeros.
  let edges = 18
  let after = vector(edges) * 0 + period / 2
  let after[1] = 3.5n
  let after[4] = 4 * period
  let after[5] = 8 * period
  let edge_time = vector(edges)
  let clock = vector(4 * edges + 2)
  let clock[0] = 0
  let clock[1] = vsup
  let edge_at = 50p
  let j = 0
  while j lt edges
    let edge_time[j] = edge_at
    let level = vsup * (j - 2 * floor(j / 2))
    let clock[4 * j + 2] = edge_at
    let clock[4 * j + 3] = vsup - level
    let clock[4 * j + 4] = edge_at + 30p
    let clock[4 * j + 5] = level
    let edge_at = edge_at + after[j]
    let j = j + 1
  end
  alter vclk pwl = clock

  * code changes: the longest code after edge 1, the lock code a period before the
  * single edge, then A, the lock code, B and the lock code just after edges 9, 11,
  * 13 and 15, as in the other runs
  let change_at = vector(7)
  let change_at[0] = 0
  let change_at[1] = edge_time[1] + 50p
  let change_at[2] = edge_time[5] - period
  let change_at[3] = edge_time[9] + 50p
  let change_at[4] = edge_time[11] + 50p
  let change_at[5] = edge_time[13] + 50p
  let change_at[6] = edge_time[15] + 50p
  let line = 0
  while line lt 16
    let wave = vector(26)
    let wave[0] = 0
    let wave[1] = bits[line] * vsup
    let point = 1
    while point lt 7
      let wave[4 * point - 2] = change_at[point]
      let wave[4 * point - 1] = bits[16 * (point - 1) + line] * vsup
      let wave[4 * point] = change_at[point] + 20p
      let wave[4 * point + 1] = bits[16 * point + line] * vsup
      let point = point + 1
    end
    if line lt 7
      let k = line
      set source = vr$&k
    else
      if line lt 11
        let k = line - 7
        set source = vc$&k
      else
        let k = line - 11
        set source = vf$&k
      end
    end
    alter $source pwl = wave
    let line = line + 1
  end

  let tstop = edge_time[edges - 1] + 1.2n
  tran 2p $&tstop 0 20p

  let high90 = 0.9 * vsup
  let low10 = 0.1 * vsup

  * the lock code's steady period: out's rise on edge 7, then edge 8's fall at
  * each node; edge 9 still passes at the lock code
  let out_rise = -1
  let at_in = -1
  let at_coarse = -1
  let at_fine = -1
  let in_rise = -1
  let in_fall = -1
  let out_fall = -1
  let out_rise9 = -1
  let from = edge_time[7] - 10p
  meas tran out_rise when v(s2)=$&half rise=1 td=$&from > /dev/null
  let from = edge_time[8] - 10p
  meas tran at_in when v(s1)=$&half fall=1 td=$&from > /dev/null
  meas tran at_coarse when v(xdut.coarse)=$&half fall=1 td=$&from > /dev/null
  meas tran at_fine when v(xdut.xfine.n)=$&half rise=1 td=$&from > /dev/null
  meas tran in_fall when v(s1)=$&half fall=1 td=$&from > /dev/null
  meas tran out_fall when v(s2)=$&half fall=1 td=$&from > /dev/null
  let from = edge_time[9] - 10p
  meas tran in_rise when v(s1)=$&half rise=1 td=$&from > /dev/null
  meas tran out_rise9 when v(s2)=$&half rise=1 td=$&from > /dev/null
  if out_rise le 0 or at_in le out_rise or at_coarse le at_in or at_fine le at_coarse or out_fall le at_fine or in_rise le out_fall or out_rise9 le in_rise
    echo "stage bench: the lock code's period is out of order in run 3"
    let const.failed = const.failed + 1
  end
  let const.lock_rise = out_rise9 - in_rise
  let const.lock_fall = out_fall - in_fall
  let node_after = vector(3)
  let node_after[0] = at_in - out_rise
  let node_after[1] = at_coarse - out_rise
  let node_after[2] = at_fine - out_rise

  * the restart's first falling edge (edge 6) at each node
  let restart = vector(3) * 0 - 1
  let from = edge_time[6] - 10p
  let found = -1
  meas tran found when v(s1)=$&half fall=1 td=$&from > /dev/null
  let restart[0] = found
  let found = -1
  meas tran found when v(xdut.coarse)=$&half fall=1 td=$&from > /dev/null
  let restart[1] = found
  let found = -1
  meas tran found when v(xdut.xfine.n)=$&half rise=1 td=$&from > /dev/null
  let restart[2] = found
  if restart[0] le edge_time[6] or restart[1] le restart[0] or restart[2] le restart[1]
    echo "stage bench: the restart's falling edge is missing in run 3"
    let const.failed = const.failed + 1
  end

  * Each move: the rising edge that loads it, out's rise on that edge, and every
  * latch whose bit changes. The stopped move is set against the restart's edge,
  * the moves at the lock code against their own node times after out's rise.
  let lock_margins = vector(3) * 0 + 1
  let stop_margins = vector(3) * 0 + 1
  compose loading values 5 9 11 13 15
  let move = 0
  while move lt 5
    let edge = loading[move]
    let before = move + 1
    let from = edge_time[edge] - 10p
    let rise_out = -1
    meas tran rise_out when v(s2)=$&half rise=1 td=$&from > /dev/null
    if rise_out le edge_time[edge]
      echo "stage bench: no output edge for move $&move of run 3"
      let const.failed = const.failed + 1
    end
    let line = 0
    while line lt 16
      let old = bits[16 * before + line]
      let new = bits[16 * (move + 2) + line]
      if old ne new
        if line lt 7
          let group = 0
          let k = line
          set node = xdut.t$&k
          set node_b = xdut.tb$&k
        else
          if line lt 11
            let group = 1
            let k = line - 7
            if k eq 0
              set node = xdut.xcoarse0.on
            end
            if k eq 1
              set node = xdut.xcoarse1.on
            end
            if k eq 2
              set node = xdut.xcoarse2.on
            end
            if k eq 3
              set node = xdut.xcoarse3.on
            end
          else
            let group = 2
            let k = line - 11
            set node = xdut.xfine.on$&k
          end
        end
        let landed = -1
        if new gt 0
          meas tran landed when v($node)=$&high90 rise=1 td=$&from > /dev/null
        else
          meas tran landed when v($node)=$&low10 fall=1 td=$&from > /dev/null
        end
        if group eq 0
          let landed_b = -1
          if new gt 0
            meas tran landed_b when v($node_b)=$&low10 fall=1 td=$&from > /dev/null
          else
            meas tran landed_b when v($node_b)=$&high90 rise=1 td=$&from > /dev/null
          end
          if landed_b le 0
            let landed = -1
          end
          if landed_b gt landed
            let landed = landed_b
          end
        end
        if landed le rise_out
          echo "stage bench: latch $&line did not switch in move $&move of run 3"
          let const.failed = const.failed + 1
        else
          if move eq 0
            let margin = restart[group] - landed
            if margin lt stop_margins[group]
              let stop_margins[group] = margin
            end
          else
            let margin = node_after[group] - (landed - rise_out)
            if margin lt lock_margins[group]
              let lock_margins[group] = margin
            end
          end
        end
      end
      let line = line + 1
    end
    let move = move + 1
  end
  let const.lock_margins = lock_margins
  let const.stop_margins = stop_margins
end

setplot const
if failed eq 0
  let t0_rise_ps = rise0[0]
  let t0_fall_ps = fall0[0]
  let t0_ps = (rise0[0] + fall0[0]) / 2
  let stage_min_ps = t0_ps

  * run 1 on top of run 0's code 0: coarse 1, 2, 3, range 1, coarse 4
  let rise1 = rise1 - rise1[0] + rise0[0]
  let fall1 = fall1 - fall1[0] + fall0[0]
  let coarse_points = vector(5)
  let coarse_points[0] = rise1[0]
  let coarse_points[1] = rise1[1]
  let coarse_points[2] = rise1[2]
  let coarse_points[3] = rise1[3]
  let coarse_points[4] = rise1[6]
  let coarse_steps = coarse_points[1,4] - coarse_points[0,3]
  let coarse_range_ps = rise1[6] - rise1[0]
  let coarse_step_ps = coarse_range_ps / 4
  let coarse_step_max_ps = vecmax(coarse_steps)
  let coarse_range_fall_ps = fall1[6] - fall1[0]
  let range_overlap_ps = rise1[4] - rise1[6]
  let range_down_fall_error_ps = fall1[5] - fall1[6]

  let fine_first_ps = rise0[1] - rise0[0]
  let fine_last_ps = rise0[7] - rise0[6]
  let fine_step_max_ps = fine_first_ps
  if fine_last_ps gt fine_first_ps
    let fine_step_max_ps = fine_last_ps
  end
  let fine_range_ps = rise0[7] - rise0[0]
  let fine_step_ps = fine_range_ps / 31
  let fine_range_fall_ps = fall0[7] - fall0[0]
  let fine_cover_ratio = fine_range_ps / coarse_step_max_ps
  let k_fine_per_coarse = coarse_step_ps / fine_step_ps

  * run 2 on top of run 0's code 0: ranges 1 to 7, then the longest path
  let rise2 = rise2 - rise2[0] + rise0[0]
  let fall2 = fall2 - fall2[0] + fall0[0]
  let units = rise2[1,7] - rise2[0,6]
  let range_unit_ps = (rise2[7] - rise2[0]) / 7
  let range_unit_min_ps = vecmin(units)
  let range_unit_max_ps = vecmax(units)
  let range_unit_fall_ps = (fall2[7] - fall2[0]) / 7
  let stage_max_ps = rise2[8]
  let stage_max_fall_ps = fall2[8]

  let relatch_overlap_up_ps = overlap_up * 1e12
  let relatch_overlap_down_ps = overlap_down * 1e12
  let code_step_min_pulse_ps = narrowest * 1e12
  let load_pulse_ps = load_pulse * 1e12
  let lock_margins_ps = lock_margins * 1e12
  let stop_margins_ps = stop_margins * 1e12
  let margins_ps = lock_margins_ps
  let k = 0
  while k lt 3
    if stop_margins_ps[k] lt margins_ps[k]
      let margins_ps[k] = stop_margins_ps[k]
    end
    let k = k + 1
  end
  let range_load_margin_ps = margins_ps[0]
  let coarse_load_margin_ps = margins_ps[1]
  let fine_load_margin_ps = margins_ps[2]
  let code_load_margin_ps = vecmin(margins_ps)
  let lock_range_load_margin_ps = lock_margins_ps[0]
  let lock_coarse_load_margin_ps = lock_margins_ps[1]
  let lock_fine_load_margin_ps = lock_margins_ps[2]
  let stop_range_load_margin_ps = stop_margins_ps[0]
  let stop_coarse_load_margin_ps = stop_margins_ps[1]
  let stop_fine_load_margin_ps = stop_margins_ps[2]
  let lock_rise_ps = lock_rise * 1e12
  let lock_fall_ps = lock_fall * 1e12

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
  echo "range_down_fall_error_ps = $&range_down_fall_error_ps"
  echo "stage_max_ps = $&stage_max_ps"
  echo "stage_max_fall_ps = $&stage_max_fall_ps"
  echo "relatch_overlap_up_ps = $&relatch_overlap_up_ps"
  echo "relatch_overlap_down_ps = $&relatch_overlap_down_ps"
  echo "code_step_min_pulse_ps = $&code_step_min_pulse_ps"
  echo "load_pulse_ps = $&load_pulse_ps"
  echo "lock_range = $&lock_range"
  echo "lock_coarse = $&lock_coarse"
  echo "lock_fine = $&lock_fine"
  echo "lock_estimate_ps = $&lock_estimate"
  echo "lock_rise_ps = $&lock_rise_ps"
  echo "lock_fall_ps = $&lock_fall_ps"
  echo "lock_range_load_margin_ps = $&lock_range_load_margin_ps"
  echo "lock_coarse_load_margin_ps = $&lock_coarse_load_margin_ps"
  echo "lock_fine_load_margin_ps = $&lock_fine_load_margin_ps"
  * a group none of whose latches changes in the stopped move has no figure there
  if stop_range_load_margin_ps lt 1e11
    echo "stop_range_load_margin_ps = $&stop_range_load_margin_ps"
  end
  if stop_coarse_load_margin_ps lt 1e11
    echo "stop_coarse_load_margin_ps = $&stop_coarse_load_margin_ps"
  end
  if stop_fine_load_margin_ps lt 1e11
    echo "stop_fine_load_margin_ps = $&stop_fine_load_margin_ps"
  end
  echo "range_load_margin_ps = $&range_load_margin_ps"
  echo "coarse_load_margin_ps = $&coarse_load_margin_ps"
  echo "fine_load_margin_ps = $&fine_load_margin_ps"
  echo "code_load_margin_ps = $&code_load_margin_ps"

  * every code point, both edges, for the model's fit
  set pc = _c
  set pf = _f
  set pp = _ps
  let run = 0
  while run lt 3
    if run eq 0
      let rcodes = range0
      let ccodes = coarse0
      let fcodes = fine0
      let rise = rise0
      let fall = fall0
      let j = 0
    end
    if run eq 1
      let rcodes = range1
      let ccodes = coarse1
      let fcodes = fine1
      let rise = rise1
      let fall = fall1
      let j = 1
    end
    if run eq 2
      let rcodes = range2
      let ccodes = coarse2
      let fcodes = fine2
      let rise = rise2
      let fall = fall2
      let j = 2
    end
    while j lt length(rcodes)
      if run eq 1 and j eq 5
        let j = 6
      end
      let r = rcodes[j]
      let c = ccodes[j]
      let f = fcodes[j]
      let value = rise[j]
      echo rise_r$&r$pc$&c$pf$&f$pp = $&value
      let value = fall[j]
      echo fall_r$&r$pc$&c$pf$&f$pp = $&value
      let j = j + 1
    end
    let run = run + 1
  end
else
  echo "stage bench: $&failed checks failed, no figures printed"
end
.endc
.end
