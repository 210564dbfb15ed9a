static phase error of the pfd and charge pump into the loop filter
.option method=trap klu
* Tight charge tolerances let the step follow the edges. The charge sums then agree with those of a
* 5 ps step to 0.1 ps.
.option reltol=1e-4 chgtol=1e-16

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
* BIAS
xbias vdd 0 en 0 vdd ib_cp vdd bias
* pfd_en rises after the operating point so the pump starts idle
vpfd_en pfd_en 0 pwl(0 0 1n 0 1.1n {vdd})

* CODE 50
vcode0 icp0 0 0
vcode1 icp1 0 {vdd}
vcode2 icp2 0 0
vcode3 icp3 0 0
vcode4 icp4 0 {vdd}
vcode5 icp5 0 {vdd}
vcode6 icp6 0 0

* CLOCKS
* cycle 0 in phase, then div late by 100 ps and early by 100 ps in turn; 100 ps edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vdiv div_src 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0
+ 22.1n 0 22.2n {vdd} 32.1n {vdd} 32.2n 0
+ 41.9n 0 42n {vdd} 51.9n {vdd} 52n 0
+ 62.1n 0 62.2n {vdd} 72.1n {vdd} 72.2n 0
+ 81.9n 0 82n {vdd} 91.9n {vdd} 92n 0)
rref ref_src ref 50
rdiv div_src div 50

* DEVICES UNDER TEST
xpfd vdd 0 ref div pfd_en up upb dn dnb phase_big pfd
xpump vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 pump_out chargepump
vsense pump_out vctrl 0
xfilter vctrl c1 0 loopfilter
.ic v(vctrl)={vdd/2} v(c1)={vdd/2}

.control
set num_threads=1
tran 10p 99n 0 100p
linearize i(vsense) v(xpfd.q_up) v(xpfd.q_dn) i(vdd) v(vdd)
let out = i(vsense)

* CHARGE PER CYCLE
* each window runs from 3 ns before a ref edge to 17 ns after it
let q_late = 10n*(mean(out[1900,3900]) + mean(out[5900,7900]))
let q_early = 10n*(mean(out[3900,5900]) + mean(out[7900,9900]))
let offset_ps = abs(100*(q_late + q_early)/(q_late - q_early))
echo "static_phase_error_ps = $&offset_ps"

* RESET PULSE AND SUPPLY CURRENT
* overlap of the two flip-flop outputs in the in-phase cycle
let overlap = (v(xpfd.q_up) gt v(vdd)/2)*(v(xpfd.q_dn) gt v(vdd)/2)
let reset_ps = 1e12*10n*mean(overlap[100,1100])
echo "reset_pulse_ps = $&reset_ps"
let supply_ua = -1e6*mean(i(vdd)[1900,9900])
echo "lock_supply_ua = $&supply_ua"
let q_late_fc = 1e15*q_late
let q_early_fc = 1e15*q_early
echo "charge per cycle: div late $&q_late_fc fC, div early $&q_early_fc fC"
.endc
.end
