calhold settling, tap accuracy and off current
.option method=trap klu

* SUPPLY
vdd vdd 0 {vdd}
vddh vddh 0 {vdd}

* CONTROLS
vhold hold_s 0 dc 0 pulse(0 {vdd} 1n 100p 100p 1 2)
vpre pre_s 0 dc 0 pulse(0 {vdd} 100n 100p 100p 1 2)
ven fdc_en_s 0 dc 0 pulse(0 {vdd} 1n 100p 100p 1 2)
rhold hold_s hold 50
rpre pre_s pre 50
ren fdc_en_s fdc_en 50

* TAP 6 TO TAP 16
vt0 t0_s 0 dc 0
vt1 t1_s 0 dc 0 pulse({vdd} 0 100n 100p 100p 1 2)
vt2 t2_s 0 dc 0 pulse({vdd} 0 100n 100p 100p 1 2)
vt3 t3_s 0 dc 0
vt4 t4_s 0 dc 0 pulse(0 {vdd} 100n 100p 100p 1 2)
rt0 t0_s tap0 50
rt1 t1_s tap1 50
rt2 t2_s tap2 50
rt3 t3_s tap3 50
rt4 t4_s tap4 50

* PRECHARGE TAP 16
vp0 pre_tap0 0 0
vp1 pre_tap1 0 0
vp2 pre_tap2 0 0
vp3 pre_tap3 0 0
vp4 p4_s 0 {vdd}
rp4 p4_s pre_tap4 50

xhold vddh 0 hold pre fdc_en tap0 tap1 tap2 tap3 tap4 pre_tap0 pre_tap1 pre_tap2 pre_tap3 pre_tap4
+ vctrl c1 vtune calhold

* LOOP FILTER
xlf vctrl c1 0 loopfilter

* RING INPUT
xcr vtune 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF

.ic v(vctrl)={vdd/2-0.28} v(c1)={vdd/2-0.28}

.control
set num_threads=1

* OFF CURRENT
op
let ioff = -1e9*i(vddh)
let ladder_off_na = abs(ioff)
echo "ladder_off_na = $&ladder_off_na"

* TAP ACCURACY
alter vhold dc = $&vdd
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
op
let e0 = 1000*abs(v(vtune) - 16*$&vdd/64)
set e0v = $&e0
alter vt4 dc = $&vdd
op
let e16 = 1000*abs(v(vtune) - 32*$&vdd/64)
set e16v = $&e16
alter vt0 dc = $&vdd
alter vt1 dc = $&vdd
alter vt2 dc = $&vdd
alter vt3 dc = $&vdd
op
let e31 = 1000*abs(v(vtune) - 47*$&vdd/64)
let e0 = $e0v
let e16 = $e16v
let tap_error_mv = e0
if e16 > tap_error_mv
  let tap_error_mv = e16
end
if e31 > tap_error_mv
  let tap_error_mv = e31
end
echo "tap0_error_mv = $&e0"
echo "tap16_error_mv = $&e16"
echo "tap31_error_mv = $&e31"
echo "tap_error_mv = $&tap_error_mv"

* SETTLING
alter vhold dc = 0
alter vt0 dc = 0
alter vt1 dc = $&vdd
alter vt2 dc = $&vdd
alter vt3 dc = 0
alter vt4 dc = 0
tran 20p 3u 0 200p
meas tran vfin find v(vtune) at=400n > /dev/null
meas tran ffin find v(xhold.mtb) at=3u > /dev/null
let verr = abs(v(vtune) - vfin)
meas tran tlast when verr=1m cross=last > /dev/null
let vtune_settle_ns = 1e9*(tlast - 100n)
echo "vtune_settle_ns = $&vtune_settle_ns"
let ferr = abs(v(c1) - ffin)
meas tran tfil when ferr=1m cross=last > /dev/null
let filter_settle_us = 1e6*(tfil - 100n)
echo "filter_settle_us = $&filter_settle_us"
.endc
.end
