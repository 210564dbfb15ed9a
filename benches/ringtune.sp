Ring oscillator tuning curves at ladder taps 0, 8, 16, 24 and 31
.option method=trap

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en_source 0 pulse(0 {vdd} 0.2n 100p 100p 1 2)
ren en_source en 50
* the low-pass bypass follows en, since each run starts from power-down
xbias vdd 0 en 0 ib_ring vdd vdd bias

* CONTROL VOLTAGE
* tap k of the ladder is VDD*(16+k)/64, fed through the ladder's 8 kohm
vtap tap 0 dc 16
btune tune_source 0 v = v(vdd)*v(tap)/64
rtune tune_source vtune 8k

* BAND CODE
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
bband0 band0_source 0 v = v(vdd)*v(code0)
bband1 band1_source 0 v = v(vdd)*v(code1)
bband2 band2_source 0 v = v(vdd)*v(code2)
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k

* DEVICE UNDER TEST
xring vdd 0 en en ib_ring vtune band0 band1 band2 osc ring

* LOAD
* the divider counting at N = 20 and the buffer driving 100 fF, as in the PLL
xdiv vdd 0 en osc 0 0 0 vdd 0 vdd 0 vdd 0 vdd div_out clk_div divider
xbuf vdd 0 en osc clk_out buffer
cout clk_out 0 100f

.control
set num_threads=1

* SWEEP
* 40 ns of start-up, then 12 periods; a run that does not oscillate prints no figure
let band = 0
dowhile band < 8
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4)
  alter vcode0 dc = bit0
  alter vcode1 dc = bit1
  alter vcode2 dc = bit2
  set b = "$&band"
  foreach t 0 8 16 24 31
    let code = 16 + $t
    alter vtap dc = code
    tran 11p 74n 0 11p
    let half = v(vdd)[0]/2
    meas tran tstart when v(osc)=$&half rise=1 td=40n > /dev/null
    meas tran tstop when v(osc)=$&half rise=13 td=40n > /dev/null
    if tstop > tstart
      let f = 12/(tstop - tstart)/1e6
      echo "f_b{$b}_k{$t}_mhz = $&f"
    else
      echo "band $b tap $t did not oscillate"
    end
    destroy all
  end
  let band = band + 1
end
.endc
.end
