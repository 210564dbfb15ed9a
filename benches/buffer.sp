* buffer: output edges into 100 fF at 1 GHz

.param fosc = 1e9
.param per = {1/fosc}
.csparam per_c = {per}
.csparam vdd_c = {vdd}
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}

* RING-LIKE CLOCK
vclk clk_src 0 pulse(0 {vdd} {per-30p} 60p 60p {per/2-60p} {per})
rclk clk_src clk_in 50
xdrv1p osc_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv1n osc_n clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrv2p osc osc_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv2n osc osc_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ENABLE
ven en_s 0 pwl(0 {vdd} {20*per} {vdd} {20*per+80p} 0)
ren en_s en 200

* BUFFER AND LOAD
xdut vdd_buf 0 en osc clk_out buffer
cload clk_out 0 100f

.control
set num_threads=1
save clk_out vdd_buf#branch
tran 10p 26n

* EDGES AND CURRENT
let tt = time
let vo = v(clk_out)
let idd = -i(vdd_buf)
let n = length(tt)
let v20 = 0.2*vdd_c
let v80 = 0.8*vdd_c
let t0 = 10*per_c
let t1 = 18*per_c
let rise_ps = -1
let fall_ps = -1
let ta = 0
let tb = 0
let q = 0
let vlow = 0
let i = 1
while i < n
  let dt = tt[i] - tt[i-1]
  let dv = vo[i] - vo[i-1]
  if tt[i] > t0
    if tt[i] < t1
      let q = q + 0.5*(idd[i] + idd[i-1])*dt
      if vo[i] >= v20
        if vo[i-1] < v20
          let ta = tt[i-1] + (v20 - vo[i-1])*dt/dv
        end
      end
      if vo[i] >= v80
        if vo[i-1] < v80
          let rise_ps = 1e12*(tt[i-1] + (v80 - vo[i-1])*dt/dv - ta)
        end
      end
      if vo[i] <= v80
        if vo[i-1] > v80
          let tb = tt[i-1] + (v80 - vo[i-1])*dt/dv
        end
      end
      if vo[i] <= v20
        if vo[i-1] > v20
          let fall_ps = 1e12*(tt[i-1] + (v20 - vo[i-1])*dt/dv - tb)
        end
      end
    end
  end
  if tt[i] > 24n
    if vo[i] > vlow
      let vlow = vo[i]
    end
  end
  let i = i + 1
end
let power_uw = 1e6*vdd_c*q/(t1 - t0)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_uw = $&power_uw"
echo "clk_out_off_v = $&vlow"
.endc
.end
