FDC sample and hold droop
.option method=trap

* SUPPLY
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s fdc_en 50

* FDC BIAS, 10 UA INTO THE FRONT END'S DIODE
iib ib_fdc 0 10u
xdiode ib_fdc ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* CARRY, HOLD FROM 50 NS TO 75 NS
vdiv div_s 0 pwl(0 0 50n 0 50.1n {vdd} 75n {vdd} 75.1n 0)
rdiv div_s div_out 50

* INTEGRATOR OUTPUT, FALLING RAMP WHILE Q, RISING RAMP WHILE THE CARRY
vin in_s 0 pwl(0 0.85 40n 0.85 50n 0.35 60n 0.85)
rin in_s in 1k

xsh vdd 0 fdc_en div_out in sh fdc_samplehold

* NEXT STAGE
xq vdd 0 fdc_en ib_fdc div_out sh vr y0 y1 fdc_quantizer

.control
set num_threads=1
tran 5p 80n

* DROOP AFTER THE COMPARATORS HAVE LATCHED
meas tran v52 find v(sh) at=52n > /dev/null
meas tran v72 find v(sh) at=72n > /dev/null
let droop_mv = 1000*abs(v72 - v52)
echo "droop_mv = $&droop_mv"

* HOLD STEP AND COMPARATOR KICKBACK
meas tran v50 find v(sh) at=50n > /dev/null
meas tran v50b find v(sh) at=50.35n > /dev/null
let hold_step_mv = 1000*abs(v50b - v50)
let kickback_mv = 1000*abs(v52 - v50b)
echo "hold_step_mv = $&hold_step_mv"
echo "kickback_mv = $&kickback_mv"

* LAG WHILE TRACKING THE 50 MV/NS RAMP
meas tran vtrk find v(sh) at=49.9n > /dev/null
meas tran vtin find v(in_s) at=49.9n > /dev/null
let track_lag_mv = 1000*abs(vtrk - vtin)
echo "track_lag_mv = $&track_lag_mv"
.endc
.end
