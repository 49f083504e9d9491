tdc: one-period counts at 266, 400 and 533 MHz, tap delays and capture offset

.option method=trap
* KLU runs this deck about twice as fast as the default sparse solver
.option klu
.param tper=3.759n
.param tedge=50p
.param tfirst=0.1n
.param tlaunch={tfirst + 1.2n}
.param tarm={tfirst + 0.3n}
.param tprobe1=10n
.param tprobe2=10n
.param tprobe3=10n

vdd vdd 0 {vdd}

* Reference through 50 ohm and a kit buffer. The edge before launch is 1.2 ns early at every
* frequency to keep the runs short. With arm 300 ps after it, that leaves arm as little time
* to launch as a 533 MHz reference does with arm arriving 1 ns after its edge.
vck cksrc 0 pwl(0 0 {tfirst} 0 {tfirst + tedge} {vdd} {tfirst + 0.6n} {vdd} {tfirst + 0.6n + tedge} 0
+ {tlaunch} 0 {tlaunch + tedge} {vdd} {tlaunch + tper/2} {vdd} {tlaunch + tper/2 + tedge} 0
+ {tlaunch + tper} 0 {tlaunch + tper + tedge} {vdd} {tlaunch + 1.5*tper} {vdd} {tlaunch + 1.5*tper + tedge} 0
+ {tlaunch + 2*tper} 0 {tlaunch + 2*tper + tedge} {vdd} {tlaunch + 2.5*tper} {vdd} {tlaunch + 2.5*tper + tedge} 0)
rck cksrc ckin 50
xckdrv ck ckin vdd 0 sg13g2_buf_2

* arm rises 300 ps after a reference edge, as from the controller's flop
varm armsrc 0 pwl(0 0 {tarm} 0 {tarm + tedge} {vdd})
xarmdrv arm armsrc vdd 0 sg13g2_buf_1

xdut ck arm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 vdd 0 tdc

* controller inputs
xcq0 q0 0 cparasitic c=3f
xcq1 q1 0 cparasitic c=3f
xcq2 q2 0 cparasitic c=3f
xcq3 q3 0 cparasitic c=3f
xcq4 q4 0 cparasitic c=3f
xcq5 q5 0 cparasitic c=3f
xcq6 q6 0 cparasitic c=3f
xcq7 q7 0 cparasitic c=3f
xcq8 q8 0 cparasitic c=3f
xcq9 q9 0 cparasitic c=3f
xcq10 q10 0 cparasitic c=3f
xcq11 q11 0 cparasitic c=3f
xcq12 q12 0 cparasitic c=3f
xcq13 q13 0 cparasitic c=3f
xcq14 q14 0 cparasitic c=3f
xcq15 q15 0 cparasitic c=3f
xcq16 q16 0 cparasitic c=3f
xcq17 q17 0 cparasitic c=3f
xcq18 q18 0 cparasitic c=3f
xcq19 q19 0 cparasitic c=3f
xcq20 q20 0 cparasitic c=3f
xcq21 q21 0 cparasitic c=3f

* Capture probes. Three more sample flops sit on the TDC's own sample clock and reset, each
* with its D from a replica tap (an rdu in exit mode, loaded like a chain tap by the next unit
* and 1.3 fF of wire) whose edge the control script places. Each run tells on which side of
* three chosen instants the flops sample, and the runs narrow the capture instant down to a
* few ps. A plain capacitor in place of the next unit moved the offset by 11 ps at slow, so the
* unit stays. The three extra clock pins add about 6 fF to the 75 fF sample clock net.
vprobe1 probesrc1 0 pwl(0 0 {tprobe1} 0 {tprobe1 + tedge} {vdd})
xprobedrv1 probein1 probesrc1 vdd 0 sg13g2_buf_4
xprobeunit1 probein1 probefwd1 vdd probed1 0 vdd vdd 0 rdu
xprobeload1 probed1 probeloadfwd1 vdd probeloadout1 0 vdd vdd 0 rdu
xcprobe1 probed1 0 cparasitic c=1.3f
xprobe1 probeq1 xdut.sclk probed1 xdut.rst_n vdd 0 sg13g2_dfrbpq_1
vprobe2 probesrc2 0 pwl(0 0 {tprobe2} 0 {tprobe2 + tedge} {vdd})
xprobedrv2 probein2 probesrc2 vdd 0 sg13g2_buf_4
xprobeunit2 probein2 probefwd2 vdd probed2 0 vdd vdd 0 rdu
xprobeload2 probed2 probeloadfwd2 vdd probeloadout2 0 vdd vdd 0 rdu
xcprobe2 probed2 0 cparasitic c=1.3f
xprobe2 probeq2 xdut.sclk probed2 xdut.rst_n vdd 0 sg13g2_dfrbpq_1
vprobe3 probesrc3 0 pwl(0 0 {tprobe3} 0 {tprobe3 + tedge} {vdd})
xprobedrv3 probein3 probesrc3 vdd 0 sg13g2_buf_4
xprobeunit3 probein3 probefwd3 vdd probed3 0 vdd vdd 0 rdu
xprobeload3 probed3 probeloadfwd3 vdd probeloadout3 0 vdd vdd 0 rdu
xcprobe3 probed3 0 cparasitic c=1.3f
xprobe3 probeq3 xdut.sclk probed3 xdut.rst_n vdd 0 sg13g2_dfrbpq_1

.control
save v(vdd) v(ck) v(arm) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
save v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21)
save v(xdut.chain4) v(xdut.chain8) v(xdut.chain12) v(xdut.chain16) v(xdut.chain20)
save v(xdut.chain24) v(xdut.chain28) v(xdut.chain32) v(xdut.chain36) v(xdut.chain40)
save v(xdut.chain44) v(xdut.chain48) v(xdut.chain52) v(xdut.chain56) v(xdut.chain60)
save v(xdut.chain64) v(xdut.chain68) v(xdut.chain72) v(xdut.chain76) v(xdut.chain80)
save v(xdut.chain84) v(xdut.chain88)
save v(probed1) v(probed2) v(probed3) v(probeq1) v(probeq2) v(probeq3)

* Capture instant after the capturing ck edge (at the tdc pin), in ps: a tap whose edge
* arrives no later than that is counted. It is known to lie in [low, high). The first probes
* are placed on a wide guess, and each run splits what is left into four.
set low = -300
set high = 700
* first guesses: ck source to the tdc pin, and a probe source edge to its D
set ck_delay = 80
set probe_delay = 150
set fitted = 0
set consistent = 1

* The longest run comes first, since it reaches the most taps for the fit
foreach freq 266 400 533
  let tper = 1/($freq*1e6)
  alterparam tper = $&tper

  * Launch is the second rising ck edge and capture the third. q is read 1.2 ns after
  * capture, which leaves a probe sampling near its threshold time to settle at slow, and
  * at 533 MHz 1.2 ns after the next edge instead, where a flop that sampled again would
  * show it. tlaunch is the one in the ck source.
  let tlaunch = 0.1e-9 + 1.2e-9
  let tread = tlaunch + tper + 1.2e-9
  if $freq eq 533
    let tread = tread + tper
  end
  let tstop = tread + 0.1e-9

  * Probe sources, placed on the quarters of what is left of the capture interval. A source
  * crosses vdd/2 half its 50 ps edge after it starts.
  let span = $high - $low
  foreach j 1 2 3
    let at = tlaunch + tper + ($ck_delay + $low + $j*span/4 - $probe_delay - 25)*1e-12
    alterparam tprobe$j = $&at
  end
  * A 7 ps step limit puts the tap delay within 0.12 % of a 5 ps run at tt, at 57 % of its time
  reset
  tran 7p $&tstop 0 7p

  let vhalf = 0.5*v(vdd)[0]
  let count = 0
  let position = 0
  let bubbles = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
    meas tran qlevel find v(q$k) at=$&tread > /dev/null
    let bit = qlevel gt vhalf
    let bubbles = bubbles + (bit and (position ne count))
    let count = count + bit
    let position = position + 1
  end

  * A count with a zero below a one is no thermometer and is not printed.
  if bubbles eq 0
    echo "tdc_count_$freq = $&count"
    set count_$freq = "$&count"
  else
    echo "tdc_bubble_$freq: q is not a thermometer"
    set consistent = 0
  end

  * Edges at the tdc pin
  meas tran launch when v(ck)=$&vhalf rise=2 > /dev/null
  meas tran capture when v(ck)=$&vhalf rise=3 > /dev/null
  let period_ps = (capture - launch)*1e12
  let delay = (capture - tlaunch - tper)*1e12
  set ck_delay = "$&delay"

  * Tap arrivals after the launching edge, by a least-squares line over the taps that the
  * edge reached in this run. A tap is timed only once its final level is high, since a
  * failed meas would keep its old value. The last unit drives no further unit, so its
  * tap, which only tells count 21 from 22, is left out of the fit.
  let tend = tstop - 1e-12
  let reached = 0
  let sum_k = 0
  let sum_kk = 0
  let sum_a = 0
  let sum_ka = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
    let node = 4*$k
    meas tran endlevel find v(xdut.chain$&node) at=$&tend > /dev/null
    if (endlevel gt vhalf) and (reached eq $k - 1)
      meas tran arrival when v(xdut.chain$&node)=$&vhalf rise=1 > /dev/null
      let a = (arrival - launch)*1e12
      let reached = $k
      let sum_k = sum_k + $k
      let sum_kk = sum_kk + $k*$k
      let sum_a = sum_a + a
      let sum_ka = sum_ka + $k*a
      * Bounds on the capture instant from this tap
      if count eq $k - 1
        if a - period_ps lt $high
          let bound = a - period_ps
          set high = "$&bound"
        end
      end
      if count eq $k
        if a - period_ps gt $low
          let bound = a - period_ps
          set low = "$&bound"
        end
      end
    end
  end

  if ($fitted eq 0) and (reached ge 4)
    let tap = (reached*sum_ka - sum_k*sum_a)/(reached*sum_kk - sum_k*sum_k)
    let intercept = (sum_a - tap*sum_k)/reached
    let spread = 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
      if $k le reached
        let node = 4*$k
        meas tran arrival when v(xdut.chain$&node)=$&vhalf rise=1 > /dev/null
        let departure = abs((arrival - launch)*1e12 - intercept - tap*$k)
        if departure gt spread
          let spread = departure
        end
      end
    end
    set tap_ps = "$&tap"
    set intercept_ps = "$&intercept"
    set spread_ps = "$&spread"
    set fitted = 1
    let unit = tap/4
    echo "tdc_unit_ps = $&unit"
    echo "tdc_tap_ps = $&tap"
    echo "tdc_tap_spread_ps = $&spread"
  end

  * Bounds from the probes
  foreach j 1 2 3
    meas tran probelevel find v(probeq$j) at=$&tread > /dev/null
    meas tran probeedge when v(probed$j)=$&vhalf rise=1 > /dev/null
    meas tran probestart when v(probesrc$j)=$&vhalf rise=1 > /dev/null
    let d = (probeedge - capture)*1e12
    if probelevel gt vhalf
      if d gt $low
        set low = "$&d"
      end
    else
      if d lt $high
        set high = "$&d"
      end
    end
    let delay = (probeedge - probestart)*1e12
    set probe_delay = "$&delay"
  end
end

* Offset: count = floor((T - offset) / tap), where a tap k is counted when
* intercept + k tap <= T + capture instant
if ($fitted eq 1) and ($consistent eq 1) and ($low lt $high)
  let capture_ps = ($low + $high)/2
  let offset = $intercept_ps - capture_ps
  let resolution = $high - $low
  echo "tdc_offset_ps = $&offset"
  echo "tdc_offset_resolution_ps = $&resolution"

  * The counts that the line model gives back, against the ones the flops gave
  let misses = 0
  let predicted = floor((1e6/266 - offset)/$tap_ps)
  let misses = misses + (predicted ne $count_266)
  let predicted = floor((1e6/400 - offset)/$tap_ps)
  let misses = misses + (predicted ne $count_400)
  let predicted = floor((1e6/533 - offset)/$tap_ps)
  let misses = misses + (predicted ne $count_533)
  echo "tdc_model_misses = $&misses"
else
  echo "tdc_offset_failed: no fit, a bubble, or probes that disagree with the counts"
end
.endc

.end
