div4 testbench: update clock from a 533 MHz ck driven by the receiver

.param period=1.876n
.param edge=100p
.param start=1n
.option method=trap

vdd vdd 0 {vdd}

* ck as in the product: pad source, 50 ohm, rx
vpad src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rpad src pad 50
xrx pad vdd ck vdd 0 rx

* reset released after three cycles, through a kit buffer
vrst rstsrc 0 pwl(0 0 {start+3.3*period} 0 {start+3.3*period+edge} {vdd})
xrstbuf rst_n rstsrc vdd 0 sg13g2_buf_1

xdut ck rst_n uclk vdd 0 div4

* the other ck loads: drv input stage, tdc clock pins, wire
xdrvp drvmid ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrvn drvmid ck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
cdrv drvmid 0 5f
xtdcff tq tqn ck tq vdd vdd 0 sg13g2_dfrbp_1
xtdcg1 tg1 ck vdd vdd 0 sg13g2_nand2_1
xtdcg2 tg2 ck vdd vdd 0 sg13g2_nand2_1
xtdcg3 tg3 ck vdd vdd 0 sg13g2_nand2_1
xwire ck 0 cparasitic c=20f

* uclk: controller clock root and its wire
cuclk uclk 0 10f

* 10 ps steps move the uclk delay by 0.7 ps from a 5 ps run
.tran 1p {start+46*period} 0 10p

.control
set num_threads=1
run
let vm = v(vdd)[0]/2

* rising edges of ck and uclk, counted from the waveforms
let ckhigh = v(ck) gt vm
let n = length(ckhigh)
let ckrises = mean(ckhigh[1,n-1]*(1 - ckhigh[0,n-2]))*(n-1)
let uhigh = v(uclk) gt vm
let urises = mean(uhigh[1,n-1]*(1 - uhigh[0,n-2]))*(n-1)

if urises ge 10
  let tfirst = -1
  let tlast = -1
  let tdelay = -1
  meas tran tfirst when v(uclk)=$&vm rise=2 > /dev/null
  meas tran tlast when v(uclk)=$&vm rise=10 > /dev/null
  meas tran tdelay when v(uclk)=$&vm rise=5 > /dev/null

* ck edges inside eight uclk cycles, and the ck edge that launched uclk edge 5
  let inside = 0
  let launch = -1
  let k = 1
  while k le ckrises
    let tk = -1
    meas tran tk when v(ck)=$&vm rise=$&k > /dev/null
    if tk gt tfirst and tk le tlast
      let inside = inside + 1
    end
    if tk lt tdelay
      let launch = tk
    end
    let k = k + 1
  end

  if tfirst gt 0 and tlast gt 0 and launch gt 0
    let ratio = inside/8
    let delay = (tdelay - launch)*1e12
    echo update_divide_ratio = $&ratio
    echo uclk_delay_ps = $&delay
  else
    echo div4: a measure found no edge
  end
else
  echo div4: fewer than ten uclk edges
end
.endc
.end
