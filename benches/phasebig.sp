lock window flag of the pfd for large and small phase errors
.param lag=5n
.option method=trap klu

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
* BIAS
xbias vdd 0 en 0 vdd ib_cp vdd bias
vpfd_en pfd_en 0 pwl(0 0 1n 0 1.1n {vdd})

* CODE 12
vcode0 icp0 0 0
vcode1 icp1 0 0
vcode2 icp2 0 {vdd}
vcode3 icp3 0 {vdd}
vcode4 icp4 0 0
vcode5 icp5 0 0
vcode6 icp6 0 0

* CLOCKS
* div lags ref by lag (negative: div leads); 100 ps edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)
vdiv div_src 0 pulse(0 {vdd} {7n+lag} 100p 100p 9.9n 20n)
rref ref_src ref 50
rdiv div_src div 50

* DEVICES UNDER TEST
xpfd vdd 0 ref div pfd_en up upb dn dnb phase_big pfd
xpump vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl chargepump
xfilter vctrl c1 0 loopfilter
.ic v(vctrl)={vdd/2} v(c1)={vdd/2}
* flag load: one logic flop input and its wire
cflag phase_big 0 5f

.control
set num_threads=1
let misses = 0
foreach case 1 2 3
  if $case = 1
    alterparam lag = 5n
    let expected = 1
  end
  if $case = 2
    alterparam lag = -5n
    let expected = 1
  end
  if $case = 3
    alterparam lag = 0.3n
    let expected = 0
  end
  reset
  * the flag is read on the 10 ps grid of linearize, while the solver's step follows the edges
  tran 10p 168n 0 100p
  linearize v(phase_big) v(vdd) v(up) v(dn)
  let flag = v(phase_big)/v(vdd)
  * sample at each rising ref edge from the third on (7 ns + k 20 ns, mid-edge)
  let k = 2
  while k < 8
    let index = floor(0.5 + (7.05n + k*20n)/10p)
    let sampled = flag[index] gt 0.5
    if sampled ne expected
      let misses = misses + 1
    end
    let k = k + 1
  end
  let up_share = mean(v(up))/mean(v(vdd))
  let dn_share = mean(v(dn))/mean(v(vdd))
  echo "case $case: up high $&up_share, down high $&dn_share of the run, misses so far $&misses"
end
echo "phase_big_misses = $&misses"
.endc
.end
