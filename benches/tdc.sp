tdc: one-period count at 266, 400 and 533 MHz

.option method=trap
* KLU runs this deck about twice as fast as the default sparse solver
.option klu
.param tper=3.759n
.param tedge=50p
.param tfirst=0.1n
.param tlaunch={tfirst + 1.2n}
.param tarm={tfirst + 0.3n}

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

.control
save v(vdd) v(ck) v(arm) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
save v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21)
save v(xdut.chain4) v(xdut.chain8) v(xdut.chain12) v(xdut.chain16) v(xdut.chain20)
save v(xdut.chain24) v(xdut.chain28) v(xdut.chain32) v(xdut.chain36) v(xdut.chain40)
save v(xdut.chain44) v(xdut.chain48) v(xdut.chain52) v(xdut.chain56) v(xdut.chain60)
save v(xdut.chain64) v(xdut.chain68) v(xdut.chain72) v(xdut.chain76) v(xdut.chain80)
save v(xdut.chain84) v(xdut.chain88)

foreach freq 266 400 533
  let tper = 1/($freq*1e6)
  alterparam tper = $&tper
  reset

  * Launch is the second rising ck edge and capture the third. q is read 1.2 ns after
  * capture, and at 533 MHz 1.2 ns after the next edge instead, where a flop that sampled
  * again would show it. tlaunch is the one in the ck source.
  let tlaunch = 0.1e-9 + 1.2e-9
  let tread = tlaunch + tper + 1.2e-9
  if $freq eq 533
    let tread = tread + tper
  end
  let tstop = tread + 0.1e-9
  tran 5p $&tstop 0 5p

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
  else
    echo "tdc_bubble_$freq: q is not a thermometer"
  end

  if $freq eq 533
    meas tran tap1 when v(xdut.chain4)=$&vhalf rise=1 > /dev/null
    meas tran tap5 when v(xdut.chain20)=$&vhalf rise=1 > /dev/null
    let unit_ps = (tap5 - tap1)/16*1e12
    let tap_ps = 4*unit_ps
    echo "tdc_unit_ps = $&unit_ps"
    echo "tdc_tap_ps = $&tap_ps"

    * Capture offset: the period less the time from the launching ck edge (at the tdc pin)
    * to the edge reaching the last tap that was captured. Launch clk to Q is inside that
    * time, so the figure lies between the sample flops' setup less their clock insertion
    * delay and that plus one tap. Negative means the flops see more than one period.
    if (count gt 0) and (bubbles eq 0)
      meas tran launch when v(ck)=$&vhalf rise=2 > /dev/null
      let node = 4*count
      meas tran lasttap when v(xdut.chain$&node)=$&vhalf rise=1 > /dev/null
      let offset_ps = (tper - (lasttap - launch))*1e12
      echo "tdc_offset_ps = $&offset_ps"
    end
  end
end
.endc

.end
