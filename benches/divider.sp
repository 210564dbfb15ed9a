* divider: modulus, carry width, reset latency, modulus race and the logic clock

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
xdut vdd_div 0 en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out clk_div divider
xldp div_load div_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldn div_load div_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cwire div_out 0 20f
xlcp clk_load clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlcn clk_load clk_div 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cwire_clk clk_div 0 20f

.control
set num_threads=1
save osc div_out clk_div div_rst vsense#branch vdd_div#branch
tran $&step_c $&stop_c

* EXPECTED CARRIES
compose mod_expect values 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 15 16 15 16 0 13 14 15 16 17 18 19 20 21 22 23 0
compose width_expect values 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 10 10 10 10 10 10 10 10 10 10 10 10
let carries = length(width_expect)

* EDGES IN OSC PERIODS
* Crossings and charge windows are found on whole vectors, and the walk over the samples tests one flag where
* nothing crosses, because the full tests at every sample took 22 s of the run.
let tt = time
let vo = v(osc)
let vd = v(div_out)
let vr = v(div_rst)
let vl = v(clk_div)
let io = i(vsense)
let idd = -i(vdd_div)
let vh = vdd_c/2
let n = length(tt)
let last = n - 1
let before_last = n - 2
let t_before = tt[0,$&before_last]
let t_after = tt[1,$&last]
let dt_all = t_after - t_before
let osc_rise = (vo[0,$&before_last] lt vh)*(vo[1,$&last] ge vh)
let out_rise = (vd[0,$&before_last] lt vh)*(vd[1,$&last] ge vh)
let out_fall = (vd[0,$&before_last] ge vh)*(vd[1,$&last] lt vh)
let rst_fall = (vr[0,$&before_last] ge vh)*(vr[1,$&last] lt vh)
let late_rise = (vl[0,$&before_last] lt vh)*(vl[1,$&last] ge vh)
let late_fall = (vl[0,$&before_last] ge vh)*(vl[1,$&last] lt vh)
let crossing = osc_rise + out_rise + out_fall + rst_fall + late_rise + late_fall
let rise_edge = vector(80)
let fall_edge = vector(80)
let rise_delay = vector(80)
let rel_edge = vector(4)
let late_rise_edge = vector(80)
let late_fall_edge = vector(80)
let late_delay = vector(80)
let nosc = 0
let tosc = 0
let nrise = 0
let nfall = 0
let nrel = 0
let nlrise = 0
let nlfall = 0
let first_in = 0
let first_out = n
let s = 0
while s < last
  if crossing[s] > 0
    let i = s + 1
    let dt = tt[i] - tt[i-1]
    if osc_rise[s] > 0
      let nosc = nosc + 1
      let tosc = tt[i-1] + (vh - vo[i-1])*dt/(vo[i] - vo[i-1])
      if nosc = 101
        let first_in = i
      end
      if nosc = 111
        let first_out = i
      end
    end
    if out_rise[s] > 0
      if nrise < 80
        set k = "$&nrise"
        let rise_edge[$k] = nosc
        let rise_delay[$k] = tt[i-1] + (vh - vd[i-1])*dt/(vd[i] - vd[i-1]) - tosc
      end
      let nrise = nrise + 1
    end
    if out_fall[s] > 0
      if nfall < 80
        set k = "$&nfall"
        let fall_edge[$k] = nosc
      end
      let nfall = nfall + 1
    end
    if late_rise[s] > 0
      if nlrise < 80
        set k = "$&nlrise"
        let late_rise_edge[$k] = nosc
        let late_delay[$k] = tt[i-1] + (vh - vl[i-1])*dt/(vl[i] - vl[i-1]) - tosc
      end
      let nlrise = nlrise + 1
    end
    if late_fall[s] > 0
      if nlfall < 80
        set k = "$&nlfall"
        let late_fall_edge[$k] = nosc
      end
      let nlfall = nlfall + 1
    end
    if rst_fall[s] > 0
      if nrel < 4
        set k = "$&nrel"
        let rel_edge[$k] = nosc
      end
      let nrel = nrel + 1
    end
  end
  let s = s + 1
end

* CHARGES
* input charge while osc counts its 101st to 110th edges, supply charge between the resets and after en falls
let qin = 0
if first_in > 0
  let q_start = first_in - 1
  let q_stop = first_out - 2
  let io_after = io[1,$&last]
  let io_in = io_after[$&q_start,$&q_stop]
  let qin = mean(io_in*(io_in gt 0)*dt_all[$&q_start,$&q_stop])*length(io_in)
end
let idd_step = 0.5*(idd[1,$&last] + idd[0,$&before_last])*dt_all
let busy = (t_after gt rel_a_c + 4*per_c)*(t_after lt rel_b_c - 4*per_c)
let qdd = mean(idd_step*busy)*length(busy)
let tdd = mean(dt_all*busy)*length(busy)
let off = t_after gt off_c
let qoff = mean(idd_step*off)*length(off)
let toff = mean(dt_all*off)*length(off)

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

* LOGIC CLOCK
* clk_div must rise and fall exactly two ring periods after each carry edge
let late_errors = abs(nlrise - carries) + abs(nlfall - carries)
let j = 0
while j < carries
  set k = "$&j"
  if late_rise_edge[$k] - rise_edge[$k] ne 2
    let late_errors = late_errors + 1
  end
  if late_fall_edge[$k] - fall_edge[$k] ne 2
    let late_errors = late_errors + 1
  end
  let j = j + 1
end
let late_ps = 1e12*mean(late_delay[0,31])
let late_room = 1e9*((width_expect[0] + 1)*per_c - 1e-12*late_ps) - 1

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
echo "late_errors = $&late_errors"
echo "clk_to_late_ps = $&late_ps"
echo "mod_room_ns = $&late_room"
echo "cin_osc_ff = $&cin_ff"
echo "idd_test_ua = $&idd_ua"
echo "idd_off_ua = $&off_ua"
echo "div_out_off_v = $&off_v"

* SUPPLY CURRENT AND FIRST CARRY AT 1 GHZ
* div_rst falls half a ring period before a ring edge, as the logic releases it on clk_ref
alterparam fosc = 1e9
reset
save vdd_div#branch div_rst div_out
tran $&step_c $&stop_1g_c
let vh = vdd_c/2
meas tran release_s when v(div_rst)=$&vh fall=1 > /dev/null
meas tran first_carry_s when v(div_out)=$&vh rise=1 > /dev/null
let first_carry = 1e9*(first_carry_s - release_s)
echo "first_carry_periods = $&first_carry"
let tt = time
let idd = -i(vdd_div)
let last = length(tt) - 1
let before_last = last - 1
let dt_all = tt[1,$&last] - tt[0,$&before_last]
let running = tt[1,$&last] gt rel_a_c + 4*per_c
let q1g = mean(0.5*(idd[1,$&last] + idd[0,$&before_last])*dt_all*running)*length(running)
let t1g = mean(dt_all*running)*length(running)
let idd_1g = 1e6*q1g/t1g
echo "idd_1ghz_ua = $&idd_1g"
.endc

.end
