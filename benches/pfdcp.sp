static phase error of the pfd and charge pump into the loop filter
.param code=50 tap=16
.option method=trap klu
* Tight charge tolerances let the step follow the edges. The charge sums then agree with those of a
* 5 ps step to 0.1 ps.
.option reltol=1e-4 chgtol=1e-16
.include ../analog/divider.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en 0 vdd ib_cp vdd bias
* pfd_en rises after the operating point so the pump starts idle
vpfd_en pfd_en 0 pwl(0 0 1n 0 1.1n {vdd})

* PUMP CODE
vcode0 icp0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 icp3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 icp4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 icp5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vcode6 icp6 0 {vdd*(floor(code/64)-2*floor(code/128))}

* REFERENCE
* the loop's reference source, 80 ps edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 1.96n 80p 80p 9.92n 20n)
rref ref_src ref 50
cfdc_ref ref 0 3f ; FDC front end's ref gate, estimate

* DIVIDER OUTPUT
* The carry reaches div through the divider's own output stage, about 100 ps, so div is near phase in
* cycle 0, about 100 ps late in cycle 1 and about 100 ps early in cycle 2.
vcarry carry_src 0 pwl(0 0 1.87n 0 1.93n {vdd} 11.87n {vdd} 11.93n 0
+ 21.97n 0 22.03n {vdd} 31.97n {vdd} 32.03n 0
+ 41.77n 0 41.83n {vdd} 51.77n {vdd} 51.83n 0)
rcarry carry_src carry 50
xdivout vdd 0 carry div divider_output
cfdc_div div 0 18f ; FDC gates on div_out, estimate
cw_div div 0 10f ; wire estimate

* DEVICES UNDER TEST
xpfd vdd 0 ref div pfd_en up upb dn dnb phase_big pfd
xpump vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 pump_out chargepump
vsense pump_out vctrl 0
xfilter vctrl c1 0 loopfilter
* filter preset at the ladder tap
.ic v(vctrl)={vdd*(16+tap)/64} v(c1)={vdd*(16+tap)/64}

.control
set num_threads=1
let worst = 0

* CODE 50 AT TAP 16, THEN THE LOWEST CODE AT TAPS 0, 16 AND 31
* each setting is 100 code + tap
foreach setting 5016 1200 1216 1231
  let code = floor($setting/100)
  let tap = $setting - 100*code
  alterparam code = $&code
  alterparam tap = $&tap
  reset
  tran 10p 59.5n 0 100p
  let half = 0.5*v(vdd)[0]
  meas tran ref_late when v(ref)=$&half rise=2
  meas tran fb_late when v(div)=$&half rise=2
  meas tran ref_early when v(ref)=$&half rise=3
  meas tran fb_early when v(div)=$&half rise=3
  let lag_late = fb_late - ref_late
  let lag_early = fb_early - ref_early

* CHARGE PER CYCLE
* each window runs from 3 ns before a ref edge to 17 ns after it
  meas tran q_late integ i(vsense) from=19n to=39n
  meas tran q_early integ i(vsense) from=39n to=59n
* div lag at which the pump's charge per cycle is zero
  let lock_ps = 1e12*(lag_late - q_late*(lag_late - lag_early)/(q_late - q_early))
  let lag_late_ps = 1e12*lag_late
  let lag_early_ps = 1e12*lag_early
  let q_late_fc = 1e15*q_late
  let q_early_fc = 1e15*q_early
  echo "code $&code tap $&tap: div lag $&lag_late_ps ps gives $&q_late_fc fC, $&lag_early_ps ps gives $&q_early_fc fC"
  echo "code $&code tap $&tap: charge balanced at a div lag of $&lock_ps ps"
  if abs(lock_ps) gt worst
    let worst = abs(lock_ps)
  end
end
echo "static_phase_error_ps = $&worst"
.endc
.end
