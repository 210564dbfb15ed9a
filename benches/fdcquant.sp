FDC quantizer thresholds and decision time
.option method=trap

* SUPPLY
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s fdc_en 50

* BIAS BLOCK, ENABLED AT 2 NS, INTO THE FRONT END'S DIODE
vbias_en bias_en_s 0 pwl(0 0 2n 0 2.1n {vdd})
rbias_en bias_en_s en 50
xbias vdd 0 en fdc_en ib_ring ib_cp ib_fdc_sink bias
vsense_fdc ib_fdc ib_fdc_sink 0
xdiode ib_fdc ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload_ring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; load on the ring output, as in benches/bias.sp
xload_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; load on the pump output, as in benches/bias.sp

* CARRY AT 50 MHZ, HIGH FOR 10 NS
vdiv div_s 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
rdiv div_s div_out 50

* INTEGRATOR OUTPUT, RAMP OF 1 MV A PERIOD ACROSS BOTH THRESHOLDS, THEN STEPS OF 100 MV
vin in_s 0 pwl(0 {vdd*16/72-0.05} 2.0u {vdd*16/72+0.05} 2.005u {vdd*16/72+0.05}
+ 2.01u {vdd*16/72+0.1} 2.03u {vdd*16/72+0.1} 2.031u {vdd*16/72-0.1} 2.05u {vdd*16/72-0.1}
+ 2.051u {vdd*16/72+0.1} 2.07u {vdd*16/72+0.1} 2.071u {vdd*16/72-0.1} 2.1u {vdd*16/72-0.1})
rin in_s in 1k

xsh vdd 0 fdc_en div_out in sh fdc_samplehold
vq vdd vddq 0
xq vddq 0 fdc_en ib_fdc div_out sh vr y0 y1 fdc_quantizer
cy0 y0 0 5f
cy1 y1 0 5f

.control
set num_threads=1
tran 10p 2.1u
meas tran vref find v(vr) at=1u > /dev/null
let half = v(vdd)[0]/2

* BIAS SETTLING BEFORE THE MEASUREMENT
meas tran isink find i(vsense_fdc) at=300n > /dev/null
let isink_error = abs(i(vsense_fdc)/isink - 1)
meas tran tisink when isink_error=0.01 cross=last from=3n to=300n > /dev/null
let ib_fdc_settle_ns = 1e9*(tisink - 2n)
let ib_fdc_ua = 1e6*abs(isink)
echo "ib_fdc_settle_ns = $&ib_fdc_settle_ns"
echo "ib_fdc_ua = $&ib_fdc_ua"

* THRESHOLDS REFERRED TO THE SAMPLE-AND-HOLD INPUT
* The search starts at 300 ns, after the bias has settled and below both thresholds.
meas tran ty0 when v(y0)=half rise=1 from=300n to=2u > /dev/null
meas tran ty1 when v(y1)=half rise=1 from=300n to=2u > /dev/null
meas tran vy0 find v(in_s) at=ty0 > /dev/null
meas tran vy1 find v(in_s) at=ty1 > /dev/null
let thr_lo_mv = 1000*(vy0 - vref)
let thr_hi_mv = 1000*(vy1 - vref)
let spacing_mv = thr_hi_mv - thr_lo_mv
let center_mv = abs(thr_hi_mv + thr_lo_mv)/2
let ideal_mv = 1000*v(vdd)[0]/72
let lo_error_mv = abs(thr_lo_mv + ideal_mv)
let hi_error_mv = abs(thr_hi_mv - ideal_mv)
let thr_lo_abs_mv = abs(thr_lo_mv)
echo "thr_lo_mv = $&thr_lo_abs_mv"
echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_spacing_mv = $&spacing_mv"
echo "thr_center_mv = $&center_mv"
echo "thr_lo_error_mv = $&lo_error_mv"
echo "thr_hi_error_mv = $&hi_error_mv"

* SIGNED OFFSETS FROM THE IDEAL THRESHOLDS, FOR THE MISMATCH SPREAD
let lo_offset_mv = thr_lo_mv + ideal_mv
let hi_offset_mv = thr_hi_mv - ideal_mv
echo "thr_lo_offset_mv = $&lo_offset_mv"
echo "thr_hi_offset_mv = $&hi_offset_mv"

* DECISION TIME FROM THE CARRY EDGE, BOTH DIRECTIONS
meas tran tc1 when v(div_out)=half rise=1 from=2.03u to=2.04u > /dev/null
meas tran td1 when v(y1)=half fall=1 from=2.03u to=2.05u > /dev/null
meas tran tc2 when v(div_out)=half rise=1 from=2.05u to=2.06u > /dev/null
meas tran td2 when v(y1)=half rise=1 from=2.05u to=2.07u > /dev/null
let dfall = 1e9*(td1 - tc1)
let drise = 1e9*(td2 - tc2)
let decision_ns = dfall
if drise > dfall
  let decision_ns = drise
end
echo "decision_ns = $&decision_ns"

* DECISION HELD OVER THE CARRY'S FALL
meas tran ya find v(y1) at=2.0455u > /dev/null
meas tran yb find v(y1) at=2.0549u > /dev/null
let hold_errors = abs(ya - yb)/v(vdd)[0]
echo "hold_errors = $&hold_errors"

* KICKBACK ON THE HELD SAMPLE WHILE THE LATCHES DECIDE
meas tran kmax1 max v(sh) from=1.0153u to=1.0165u > /dev/null
meas tran kmin1 min v(sh) from=1.0153u to=1.0165u > /dev/null
meas tran kmax2 max v(sh) from=2.0353u to=2.0365u > /dev/null
meas tran kmin2 min v(sh) from=2.0353u to=2.0365u > /dev/null
meas tran kmax3 max v(sh) from=2.0553u to=2.0565u > /dev/null
meas tran kmin3 min v(sh) from=2.0553u to=2.0565u > /dev/null
let kickback_mv = 1000*(kmax1 - kmin1)
if 1000*(kmax2 - kmin2) > kickback_mv
  let kickback_mv = 1000*(kmax2 - kmin2)
end
if 1000*(kmax3 - kmin3) > kickback_mv
  let kickback_mv = 1000*(kmax3 - kmin3)
end
echo "kickback_mv = $&kickback_mv"

* QUANTIZER SUPPLY CURRENT WHILE DECIDING
meas tran iq_avg avg i(vq) from=1.0u to=1.02u > /dev/null
let quant_ua = 1e6*iq_avg
echo "quant_supply_ua = $&quant_ua"
.endc
.end
