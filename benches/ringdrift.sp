Ring oscillator drift at 1 GHz between -40 and 125 C, tt at 1.71 V
.option method=trap

* SUPPLY AND BIAS
* the drift case is defined at the low supply, whatever the corner's
vdd vdd 0 1.71
ven en_source 0 pulse(0 1.71 0.2n 100p 100p 1 2)
ren en_source en 50
* the low-pass bypass follows en, since each run starts from power-down
xbias vdd 0 en 0 ib_ring vdd vdd bias

* CONTROL VOLTAGE
* through the ladder's 8 kohm
vtune tune_source 0 dc 0.8
rtune tune_source vtune 8k

* BAND CODE
* band 6 holds 1 GHz near the middle of the window
vcode0 code0 0 dc 0
vcode1 code1 0 dc 1
vcode2 code2 0 dc 1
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

* SEARCH
* secant search for 1 GHz at -40 C, then at 125 C starting from the cold setting,
* then the hot setting is run again at -40 C
let target = 1e9
let result = vector(2)
let v_cold = 0
let v_hot = 0
let f_hot = 0
let f_cold = 0
let ffirst = 0
let pass = 0
dowhile pass < 3
  if pass = 0
    option temp=-40
    let va = 0.8
  end
  if pass = 1
    option temp=125
    let va = v_cold
  end
  if pass = 2
    option temp=-40
    let va = v_hot
  end
  let vb = va + 0.05
  let n = 0
  let runs = 6
  if pass = 2
    let runs = 1
  end
  dowhile n < runs
    let vnow = vb
    if n = 0
      let vnow = va
    end
    if n > 1
      let vnow = vb + (target - fb)*(vb - va)/(fb - fa)
      let va = vb
      let fa = fb
      let vb = vnow
    end
    alter vtune dc = vnow
    tran 11p 90n 0 11p
    meas tran tstart when v(osc)=0.855 rise=1 td=40n > /dev/null
    meas tran tstop when v(osc)=0.855 rise=21 td=40n > /dev/null
    let result[0] = 20/(tstop - tstart)
    destroy all
    let fnow = result[0]
    if n = 0
      let fa = fnow
      let ffirst = fnow
    else
      let fb = fnow
    end
    let n = n + 1
  end
  if pass = 0
    let v_cold = vb
  end
  if pass = 1
    let f_hot = ffirst
    let v_hot = vb
  end
  if pass = 2
    let f_cold = ffirst
  end
  let pass = pass + 1
end

* FIGURES
* headroom is left below VDD - 0.35 V at the higher of the two settings
let vtune_cold_v = v_cold
let vtune_hot_v = v_hot
let vtune_drift_mv = 1000*abs(v_hot - v_cold)
let f_hot_mhz = f_hot/1e6
let f_cold_mhz = f_cold/1e6
let v_top = (v_hot + v_cold + abs(v_hot - v_cold))/2
let headroom_mv = 1000*(1.71 - 0.35 - v_top)
echo "vtune_cold_v = $&vtune_cold_v"
echo "vtune_hot_v = $&vtune_hot_v"
echo "vtune_drift_mv = $&vtune_drift_mv"
echo "f_hot_mhz = $&f_hot_mhz"
echo "f_cold_mhz = $&f_cold_mhz"
echo "headroom_mv = $&headroom_mv"
.endc
.end
