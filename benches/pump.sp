charge pump current, up/down mismatch and leakage
.param code=12 tap=16 enable=1
.option method=trap

* SWITCH DRIVER
.subckt bench_inverter vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
.ends bench_inverter

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en_src 0 {vdd*enable}
ren en_src en 50
* BIAS
xbias vdd 0 en 0 vdd ib_cp vdd bias

* CODE BITS
vcode0 icp0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 icp3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 icp4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 icp5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vcode6 icp6 0 {vdd*(floor(code/64)-2*floor(code/128))}

* UP AND DOWN PULSES
* both switches on from 2 to 8 ns, where the output carries only the up/down difference,
* then up alone from 12 to 18 ns; 100 ps edges through 50 ohm and two kit inverters
vup up_src 0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0)
vdn dn_src 0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0)
rup up_src up_in 50
rdn dn_src dn_in 50
xup_b vdd 0 up_in upb bench_inverter
xup vdd 0 upb up bench_inverter
xdn_b vdd 0 dn_in dnb bench_inverter
xdn vdd 0 dnb dn bench_inverter

* DEVICE UNDER TEST
xpump vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl chargepump
* vctrl held at a ladder tap voltage
vctrl vctrl 0 {vdd*(16+tap)/64}

.control
set num_threads=1
foreach code 12 127
  foreach tap 0 16 31
    alterparam code = $code
    alterparam tap = $tap
    reset
    tran 10p 18.5n
    linearize i(vctrl)
    let out = i(vctrl)
    * last 2.5 ns of each 6 ns pulse, after the switch kick has settled
    let net_ua = 1e6*mean(out[500,750])
    let up_ua = 1e6*mean(out[1500,1750])
    let dn_ua = up_ua - net_ua
    let mismatch = abs(200*net_ua/(up_ua + dn_ua))
    echo "pump_mismatch_pct = $&mismatch"
    let icp_ua = (up_ua + dn_ua)/2
    if $tap = 16
      if $code = 12
        echo "icp12_ua = $&icp_ua"
      else
        echo "icp127_ua = $&icp_ua"
      end
    end
    echo "case code $code tap $tap: up $&up_ua uA, down $&dn_ua uA"
  end
end

* LEAKAGE WITH EN LOW
alterparam enable = 0
alterparam code = 127
alterparam tap = 16
reset
op
let leak_na = abs(1e9*i(vctrl))
let supply_na = abs(1e9*i(vdd))
echo "icp_off_leak_na = $&leak_na"
echo "pump_off_supply_na = $&supply_na"
.endc
.end
