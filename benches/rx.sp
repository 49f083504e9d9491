rx testbench: 533 MHz pad through 50 ohm, en toggled in both pad phases

.param period=1.876n
.param edge=100p
.param start=1n
.csparam period={period}
.csparam start={start}
.option method=trap

vdd vdd 0 {vdd}

* pad source, 100 ps edges, 0 to vdd
vpad src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rpad src pad 50

* en falls while pad is high (cycle 5) and rises while it is low (cycle 9)
ven ensrc 0 pwl(0 {vdd} {start+5.25*period} {vdd} {start+5.25*period+edge} 0 {start+9.75*period} 0 {start+9.75*period+edge} {vdd})
xenbuf en ensrc vdd 0 sg13g2_buf_1

xdut pad en ck vdd 0 rx

* ck loads: drv input stage, div4, tdc clock pins and the wire between them
xdrvp drvmid ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrvn drvmid ck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrv2p drvout drvmid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdrv2n drvout drvmid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
cdrv drvout 0 10f
xdiv ck vdd uclk vdd 0 div4
cuclk uclk 0 10f
xtdcff tq tqn ck tq vdd vdd 0 sg13g2_dfrbp_1
xtdcg1 tg1 ck vdd vdd 0 sg13g2_nand2_1
xtdcg2 tg2 ck vdd vdd 0 sg13g2_nand2_1
xtdcg3 tg3 ck vdd vdd 0 sg13g2_nand2_1
xwire ck 0 cparasitic c=20f

.tran 1p {start+16*period} 0 5p

.control
set num_threads=1
run
let vm = v(vdd)[0]/2

* delay and duty on cycle 3, before en moves
let from = start + 3*period - 0.2*period
let tpad = -1
let trise = -1
let tfall = -1
let tnext = -1
meas tran tpad when v(pad)=$&vm rise=1 td=$&from > /dev/null
meas tran trise when v(ck)=$&vm rise=1 td=$&tpad > /dev/null
meas tran tfall when v(ck)=$&vm fall=1 td=$&trise > /dev/null
meas tran tnext when v(ck)=$&vm rise=1 td=$&tfall > /dev/null

* every ck pulse after the first falling pad edge, which sets the enable flop
let tfirst = -1
meas tran tfirst when v(pad)=$&vm fall=1 > /dev/null
let high = v(ck) gt vm
let n = length(high)
let flips = abs(high[1,n-1] - high[0,n-2])
let ncross = mean(flips)*length(flips)
let narrowest = 1
let previous = -1
let k = 1
while k le ncross
  let tc = -1
  meas tran tc when v(ck)=$&vm cross=$&k > /dev/null
  if tc gt tfirst and previous gt tfirst
    let width = tc - previous
    if width lt narrowest
      let narrowest = width
    end
  end
  let previous = tc
  let k = k + 1
end

if tpad gt 0 and trise gt 0 and tfall gt 0 and tnext gt 0 and tfirst gt 0 and narrowest lt 1
  let delay = (trise - tpad)*1e12
  let duty = 100*(tfall - trise)/(tnext - trise)
  let pulse = narrowest*1e12
  echo rx_delay_ps = $&delay
  echo rx_duty_pct = $&duty
  echo rx_min_pulse_ps = $&pulse
else
  echo rx: a measure found no edge
end
.endc
.end
