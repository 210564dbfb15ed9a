Ring oscillator tuning curves at ladder taps 0, 8, 16, 24 and 31
.option method=trap

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en_source 0 pulse(0 {vdd} 0.2n 100p 100p 1 2)
ren en_source en 50
* the low-pass bypass follows en, so the fixed lines settle within the start-up
xbias vdd 0 en 0 ib_ring vdd vdd bias

* CONTROL VOLTAGE
* tap k of the ladder is VDD*(16+k)/64, fed through the ladder's 8 kohm; each band steps through its five
* taps, 40 ns a level after 300 ns of start-up
vtap tap 0 pwl(0 16 340.0n 16 340.1n 24 380.0n 24 380.1n 32 420.0n 32 420.1n 40 460.0n 40 460.1n 47 500.0n 47 500.1n 16 540.0n 16 540.1n 24 580.0n 24 580.1n 32 620.0n 32 620.1n 40 660.0n 40 660.1n 47 700.0n 47 700.1n 16 740.0n 16 740.1n 24 780.0n 24 780.1n 32 820.0n 32 820.1n 40 860.0n 40 860.1n 47 900.0n 47 900.1n 16 940.0n 16 940.1n 24 980.0n 24 980.1n 32 1020.0n 32 1020.1n 40 1060.0n 40 1060.1n 47 1100.0n 47 1100.1n 16 1140.0n 16 1140.1n 24 1180.0n 24 1180.1n 32 1220.0n 32 1220.1n 40 1260.0n 40 1260.1n 47 1300.0n 47 1300.1n 16 1340.0n 16 1340.1n 24 1380.0n 24 1380.1n 32 1420.0n 32 1420.1n 40 1460.0n 40 1460.1n 47 1500.0n 47 1500.1n 16 1540.0n 16 1540.1n 24 1580.0n 24 1580.1n 32 1620.0n 32 1620.1n 40 1660.0n 40 1660.1n 47 1700.0n 47 1700.1n 16 1740.0n 16 1740.1n 24 1780.0n 24 1780.1n 32 1820.0n 32 1820.1n 40 1860.0n 40 1860.1n 47)
btune tune_source 0 v = v(vdd)*v(tap)/64
rtune tune_source vtune 8k

* BAND CODE
vcode0 code0 0 pwl(0 0 500.0n 0 500.1n 1 700.0n 1 700.1n 0 900.0n 0 900.1n 1 1100.0n 1 1100.1n 0 1300.0n 0 1300.1n 1 1500.0n 1 1500.1n 0 1700.0n 0 1700.1n 1)
vcode1 code1 0 pwl(0 0 700.0n 0 700.1n 1 1100.0n 1 1100.1n 0 1500.0n 0 1500.1n 1)
vcode2 code2 0 pwl(0 0 1100.0n 0 1100.1n 1)
bband0 band0_source 0 v = v(vdd)*v(code0)
bband1 band1_source 0 v = v(vdd)*v(code1)
bband2 band2_source 0 v = v(vdd)*v(code2)
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k

* DEVICE UNDER TEST
xring vdd 0 en en ib_ring vtune band0 band1 band2 osc ring

* LOAD
* The divider's clock gate and driver, sized as in the divider, stand for the divider on osc, beside the buffer
* driving 100 fF as in the PLL. The whole divider took most of the run time and moved the ring by 0.0006% at
* most in the drift bench's runs (ss_hot, bands 0, 3 and 7).
xgatep div_clock osc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgateoff div_clock en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgaten div_clock osc gate_source 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgateen gate_source en 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xclockp clock div_clock vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xclockn clock div_clock 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cclock clock 0 60f ; nine flip-flop clocks and their wire estimate
cw_div_clock div_clock 0 1f ; wire estimate
xbuf vdd 0 en osc clk_out buffer
cout clk_out 0 100f

.control
set num_threads=1
tran 11p 1.9e-06 0 11p
let half = v(vdd)[0]/2
compose taps values 0 8 16 24 31

* LEVELS
* four periods from 15 ns into each level; a level whose four periods do not fit prints no figure
let level = 0
dowhile level < 40
  let band = floor(level/5)
  let tap = taps[level - 5*band]
  set b = "$&band"
  set t = "$&tap"
  let td = 3.15e-07 + level*4e-08
  let level_end = 3.4e-07 + level*4e-08
  let tstart = 0
  let tstop = 0
  meas tran tstart when v(osc)=$&half rise=1 td=$&td > /dev/null
  meas tran tstop when v(osc)=$&half rise=5 td=$&td > /dev/null
  let fits = (tstop gt tstart) * (tstop lt level_end)
  if fits > 0
    let f = 4/(tstop - tstart)/1e6
    echo "f_b{$b}_k{$t}_mhz = $&f"
  else
    echo "band $b tap $t did not oscillate"
  end
  let level = level + 1
end
.endc
.end
