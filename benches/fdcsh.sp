FDC sample and hold droop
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

* CARRY, HOLD FROM 250 NS TO 275 NS, AFTER THE BIAS HAS SETTLED
vdiv div_s 0 pwl(0 0 250n 0 250.1n {vdd} 275n {vdd} 275.1n 0)
rdiv div_s div_out 50

* INTEGRATOR OUTPUT, FALLING RAMP WHILE Q, RISING RAMP WHILE THE CARRY
vin in_s 0 pwl(0 0.85 240n 0.85 250n 0.35 260n 0.85)
rin in_s in 1k

xsh vdd 0 fdc_en div_out in sh fdc_samplehold

* NEXT STAGE
xq vdd 0 fdc_en ib_fdc div_out sh vr y0 y1 fdc_quantizer

.control
set num_threads=1
tran 5p 280n

* BIAS SETTLING BEFORE THE MEASUREMENT
meas tran isink find i(vsense_fdc) at=240n > /dev/null
let isink_error = abs(i(vsense_fdc)/isink - 1)
meas tran tisink when isink_error=0.01 cross=last from=3n to=240n > /dev/null
let ib_fdc_settle_ns = 1e9*(tisink - 2n)
let ib_fdc_ua = 1e6*abs(isink)
echo "ib_fdc_settle_ns = $&ib_fdc_settle_ns"
echo "ib_fdc_ua = $&ib_fdc_ua"

* DROOP AFTER THE COMPARATORS HAVE LATCHED
meas tran v52 find v(sh) at=252n > /dev/null
meas tran v72 find v(sh) at=272n > /dev/null
let droop_mv = 1000*abs(v72 - v52)
echo "droop_mv = $&droop_mv"

* HOLD STEP AND COMPARATOR KICKBACK
meas tran v50 find v(sh) at=250n > /dev/null
meas tran v50b find v(sh) at=250.35n > /dev/null
let hold_step_mv = 1000*abs(v50b - v50)
let kickback_mv = 1000*abs(v52 - v50b)
echo "hold_step_mv = $&hold_step_mv"
echo "kickback_mv = $&kickback_mv"

* LAG WHILE TRACKING THE 50 MV/NS RAMP
meas tran vtrk find v(sh) at=249.9n > /dev/null
meas tran vtin find v(in_s) at=249.9n > /dev/null
let track_lag_mv = 1000*abs(vtrk - vtin)
echo "track_lag_mv = $&track_lag_mv"
.endc
.end
