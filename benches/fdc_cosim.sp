FDC logic through d_cosim with a pulse clock
* The library is built by scripts/build_cosim.tcl.

vdd vdd 0 {vdd}

* INPUTS
* Late clock at 50 MHz with y held at +1, so every count is N + 1 after the second sample
vclk clk_src 0 pulse(0 {vdd} 40n 50p 50p 10n 20n)
rclk clk_src clk 50
vrestart restart_src 0 pwl(0 {vdd} 25n {vdd} 25.05n 0)
rrestart restart_src restart 50
vn4 n4 0 {vdd}
vn3 n3 0 0
vn2 n2 0 {vdd}
vn1 n1 0 0
vn0 n0 0 0
vy1 y1 0 {vdd}
vy0 y0 0 {vdd}

aadc [clk restart n4 n3 n2 n1 n0 y1 y0] [dclk drestart dn4 dn3 dn2 dn1 dn0 dy1 dy0] to_digital
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* LOGIC
alogic [dclk drestart dn4 dn3 dn2 dn1 dn0 dy1 dy0]
+ [dm4 dm3 dm2 dm1 dm0 ddone dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 di3 di2 di1 di0]
+ fdc_logic_model
.model fdc_logic_model d_cosim(simulation="$ROOT/build/cosim/fdc_cosim.so" delay=20p)

* OUTPUTS
adac [dm4 dm3 dm2 dm1 dm0 ddone dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 di3 di2 di1 di0]
+ [m4 m3 m2 m1 m0 done r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 i3 i2 i1 i0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rload done 0 100k

.option method=trap
.control
set num_threads=1
tran 0.1n 2.7u
let half = 0.9
meas tran done_at when v(done)=half rise=1
let word = 0
let weight = 1
foreach bit r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12
  let word = word + weight * (v($bit) gt half)
  let weight = 2 * weight
end
let word = word - 8192 * (v(r13) gt half)
let modulus = 16*(v(m4) gt half) + 8*(v(m3) gt half) + 4*(v(m2) gt half) + 2*(v(m1) gt half) + (v(m0) gt half)
let last = length(word) - 1
let reading = word[last]
let final_modulus = modulus[last]
let done_ns = 1e9 * done_at
echo "cosim_reading = $&reading"
echo "cosim_modulus = $&final_modulus"
echo "cosim_done_ns = $&done_ns"
.endc
.end
