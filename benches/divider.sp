* divider: modulus, carry width, reset latency and modulus race

* CORNER TEST FREQUENCY
* The corner is told by its supply: 1.3 GHz at 1.71 V, 2.0 GHz at 1.89 V, 1.6 GHz otherwise.
.param fosc = {vdd > 1.85 ? 2.0e9 : (vdd < 1.75 ? 1.3e9 : 1.6e9)}
.param per = {1/fosc}
.csparam per_c = {per}
.csparam fosc_c = {fosc}
.csparam step_c = {per/50}
.csparam stop_c = {550*per}
.csparam stop_1g_c = {68*per}
.csparam rel_a_c = {9.5*per}
.csparam rel_b_c = {328.5*per}
.csparam off_c = {546*per}
.csparam vdd_c = {vdd}
.options method=trap klu

* SUPPLIES
vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}

* RING-LIKE CLOCK
vclk clk_src 0 pulse(0 {vdd} {per-60p/2} 60p 60p {per/2-60p} {per})
rclk clk_src clk_in 50
xdrv1p osc_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv1n osc_n clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrv2p osc_d osc_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv2n osc_d osc_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vsense osc_d osc 0

* CONTROLS
* Moduli 9 to 23 at nhalf 6, then 15, 16, 15, 16. The first 15 to 16 step ends 1 ns before its latch,
* the second is centred on the previous latch. A second reset then brings nhalf 10 with moduli 13 to 23.
ven en_s 0 pwl(0 {vdd} {540*per} {vdd} {540*per+80p} 0)
ren en_s en 200
vrst rst_s 0 pwl(0 {vdd} {9.5*per-80p/2} {vdd} {9.5*per+80p/2} 0 {320.5*per-80p/2} 0
+ {320.5*per+80p/2} {vdd} {328.5*per-80p/2} {vdd} {328.5*per+80p/2} 0)
rrst rst_s div_rst 200
vmod0 mod0_s 0 pwl(0 {vdd} {22.5*per} {vdd} {22.5*per+80p} 0 {31.5*per} 0
+ {31.5*per+80p} {vdd} {41.5*per} {vdd} {41.5*per+80p} 0 {52.5*per} 0
+ {52.5*per+80p} {vdd} {64.5*per} {vdd} {64.5*per+80p} 0 {77.5*per} 0
+ {77.5*per+80p} {vdd} {91.5*per} {vdd} {91.5*per+80p} 0 {106.5*per} 0
+ {106.5*per+80p} {vdd} {122.5*per} {vdd} {122.5*per+80p} 0 {139.5*per} 0
+ {139.5*per+80p} {vdd} {157.5*per} {vdd} {157.5*per+80p} 0 {176.5*per} 0
+ {176.5*per+80p} {vdd} {196.5*per} {vdd} {196.5*per+80p} 0 {217.5*per} 0
+ {217.5*per+80p} {vdd} {275*per-1n-80p} {vdd} {275*per-1n-80p+80p} 0 {277.5*per} 0
+ {277.5*per+80p} {vdd} {291*per-80p/2} {vdd} {291*per-80p/2+80p} 0 {321*per} 0
+ {321*per+80p} {vdd} {345.5*per} {vdd} {345.5*per+80p} 0 {358.5*per} 0
+ {358.5*per+80p} {vdd} {372.5*per} {vdd} {372.5*per+80p} 0 {387.5*per} 0
+ {387.5*per+80p} {vdd} {403.5*per} {vdd} {403.5*per+80p} 0 {420.5*per} 0
+ {420.5*per+80p} {vdd} {438.5*per} {vdd} {438.5*per+80p} 0 {457.5*per} 0
+ {457.5*per+80p} {vdd} {477.5*per} {vdd} {477.5*per+80p} 0 {498.5*per} 0
+ {498.5*per+80p} {vdd})
rmod0 mod0_s mod0 200
vmod1 mod1_s 0 pwl(0 0 {22.5*per} 0 {22.5*per+80p} {vdd} {41.5*per} {vdd}
+ {41.5*per+80p} 0 {64.5*per} 0 {64.5*per+80p} {vdd} {91.5*per} {vdd}
+ {91.5*per+80p} 0 {122.5*per} 0 {122.5*per+80p} {vdd} {157.5*per} {vdd}
+ {157.5*per+80p} 0 {196.5*per} 0 {196.5*per+80p} {vdd} {275*per-1n-80p} {vdd}
+ {275*per-1n-80p+80p} 0 {277.5*per} 0 {277.5*per+80p} {vdd} {291*per-80p/2} {vdd}
+ {291*per-80p/2+80p} 0 {345.5*per} 0 {345.5*per+80p} {vdd} {372.5*per} {vdd}
+ {372.5*per+80p} 0 {403.5*per} 0 {403.5*per+80p} {vdd} {438.5*per} {vdd}
+ {438.5*per+80p} 0 {477.5*per} 0 {477.5*per+80p} {vdd})
rmod1 mod1_s mod1 200
vmod2 mod2_s 0 pwl(0 0 {41.5*per} 0 {41.5*per+80p} {vdd} {91.5*per} {vdd}
+ {91.5*per+80p} 0 {157.5*per} 0 {157.5*per+80p} {vdd} {275*per-1n-80p} {vdd}
+ {275*per-1n-80p+80p} 0 {277.5*per} 0 {277.5*per+80p} {vdd} {291*per-80p/2} {vdd}
+ {291*per-80p/2+80p} 0 {321*per} 0 {321*per+80p} {vdd} {372.5*per} {vdd}
+ {372.5*per+80p} 0 {438.5*per} 0 {438.5*per+80p} {vdd})
rmod2 mod2_s mod2 200
vmod3 mod3_s 0 pwl(0 {vdd} {91.5*per} {vdd} {91.5*per+80p} 0 {239.5*per} 0
+ {239.5*per+80p} {vdd} {275*per-1n-80p} {vdd} {275*per-1n-80p+80p} 0 {277.5*per} 0
+ {277.5*per+80p} {vdd} {291*per-80p/2} {vdd} {291*per-80p/2+80p} 0 {321*per} 0
+ {321*per+80p} {vdd} {372.5*per} {vdd} {372.5*per+80p} 0)
rmod3 mod3_s mod3 200
vmod4 mod4_s 0 pwl(0 0 {91.5*per} 0 {91.5*per+80p} {vdd} {239.5*per} {vdd}
+ {239.5*per+80p} 0 {275*per-1n-80p} 0 {275*per-1n-80p+80p} {vdd} {277.5*per} {vdd}
+ {277.5*per+80p} 0 {291*per-80p/2} 0 {291*per-80p/2+80p} {vdd} {321*per} {vdd}
+ {321*per+80p} 0 {372.5*per} 0 {372.5*per+80p} {vdd})
rmod4 mod4_s mod4 200
vnh0 nh0_s 0 pwl(0 0)
rnh0 nh0_s nhalf0 200
vnh1 nh1_s 0 pwl(0 {vdd})
rnh1 nh1_s nhalf1 200
vnh2 nh2_s 0 pwl(0 {vdd} {323*per} {vdd} {323*per+80p} 0)
rnh2 nh2_s nhalf2 200
vnh3 nh3_s 0 pwl(0 0 {323*per} 0 {323*per+80p} {vdd})
rnh3 nh3_s nhalf3 200

* DIVIDER AND ITS LOAD
xdut vdd_div 0 en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out divider
xldp div_load div_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldn div_load div_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cwire div_out 0 20f

.control
set num_threads=1
save osc div_out div_rst vsense#branch vdd_div#branch
tran $&step_c $&stop_c

* EXPECTED CARRIES
compose mod_expect values 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 15 16 15 16 0 13 14 15 16 17 18 19 20 21 22 23 0
compose width_expect values 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 10 10 10 10 10 10 10 10 10 10 10 10
let carries = length(width_expect)

* EDGES IN OSC PERIODS
let tt = time
let vo = v(osc)
let vd = v(div_out)
let vr = v(div_rst)
let io = i(vsense)
let idd = -i(vdd_div)
let vh = vdd_c/2
let n = length(tt)
let rise_edge = vector(80)
let fall_edge = vector(80)
let rise_delay = vector(80)
let rel_edge = vector(4)
let nosc = 0
let tosc = 0
let nrise = 0
let nfall = 0
let nrel = 0
let qin = 0
let qdd = 0
let tdd = 0
let qoff = 0
let toff = 0
let i = 1
while i < n
  let dt = tt[i] - tt[i-1]
  if vo[i] >= vh
    if vo[i-1] < vh
      let nosc = nosc + 1
      let tosc = tt[i-1] + (vh - vo[i-1])*dt/(vo[i] - vo[i-1])
    end
  end
  if vd[i] >= vh
    if vd[i-1] < vh
      if nrise < 80
        set k = "$&nrise"
        let rise_edge[$k] = nosc
        let rise_delay[$k] = tt[i-1] + (vh - vd[i-1])*dt/(vd[i] - vd[i-1]) - tosc
      end
      let nrise = nrise + 1
    end
  end
  if vd[i] < vh
    if vd[i-1] >= vh
      if nfall < 80
        set k = "$&nfall"
        let fall_edge[$k] = nosc
      end
      let nfall = nfall + 1
    end
  end
  if vr[i] < vh
    if vr[i-1] >= vh
      if nrel < 4
        set k = "$&nrel"
        let rel_edge[$k] = nosc
      end
      let nrel = nrel + 1
    end
  end
  if nosc > 100
    if nosc <= 110
      if io[i] > 0
        let qin = qin + io[i]*dt
      end
    end
  end
  if tt[i] > rel_a_c + 4*per_c
    if tt[i] < rel_b_c - 4*per_c
      let qdd = qdd + 0.5*(idd[i] + idd[i-1])*dt
      let tdd = tdd + dt
    end
  end
  if tt[i] > off_c
    let qoff = qoff + 0.5*(idd[i] + idd[i-1])*dt
    let toff = toff + dt
  end
  let i = i + 1
end

* CHECKS
let count_errors = abs(nrise - carries) + abs(nfall - carries)
let j = 0
while j < carries
  set k = "$&j"
  if fall_edge[$k] - rise_edge[$k] ne width_expect[$k]
    let count_errors = count_errors + 1
  end
  if mod_expect[$k] > 0
    let jn = j + 1
    set kn = "$&jn"
    if rise_edge[$kn] - rise_edge[$k] ne mod_expect[$k]
      let count_errors = count_errors + 1
    end
  end
  let j = j + 1
end
let k_a = rise_edge[0] - rel_edge[0]
let k_b = rise_edge[20] - rel_edge[1]
if k_a ne k_b
  let count_errors = count_errors + 1
end
let f_mhz = 1e-6*fosc_c
let delay_ps = 1e12*mean(rise_delay[0,31])
let cin_ff = 1e15*qin/(10*vdd_c)
let idd_ua = 1e6*qdd/tdd
let off_ua = 1e6*qoff/toff
let off_v = vd[n-1]
echo "count_errors = $&count_errors"
echo "f_test_mhz = $&f_mhz"
echo "carries = $&nrise"
echo "k_edges = $&k_a"
echo "clk_to_out_ps = $&delay_ps"
echo "cin_osc_ff = $&cin_ff"
echo "idd_test_ua = $&idd_ua"
echo "idd_off_ua = $&off_ua"
echo "div_out_off_v = $&off_v"

* SUPPLY CURRENT AT 1 GHZ
alterparam fosc = 1e9
reset
save vdd_div#branch
tran $&step_c $&stop_1g_c
let tt = time
let idd = -i(vdd_div)
let n = length(tt)
let q1g = 0
let t1g = 0
let i = 1
while i < n
  if tt[i] > rel_a_c + 4*per_c
    let q1g = q1g + 0.5*(idd[i] + idd[i-1])*(tt[i] - tt[i-1])
    let t1g = t1g + tt[i] - tt[i-1]
  end
  let i = i + 1
end
let idd_1g = 1e6*q1g/t1g
echo "idd_1ghz_ua = $&idd_1g"
.endc

.end
