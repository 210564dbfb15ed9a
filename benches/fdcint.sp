FDC integrator linear range and reset
.option method=trap

* SUPPLY AND BIAS BLOCK, BOTH ENABLES AT 2 NS
* The bias block has its own supply source so that fdc_off_na stays the four FDC blocks' current.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ven en_s 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_s fdc_en 50
rbias_en en_s en 50
xbias vddb 0 en fdc_en ib_ring ib_cp ib_fdc_sink bias
vsense_fdc ib_fdc ib_fdc_sink 0
xload_ring ib_ring ib_ring vddb vddb sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; load on the ring output, as in benches/bias.sp
xload_cp ib_cp ib_cp vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; load on the pump output, as in benches/bias.sp

* PUMP IDLE ON THE SUMMING NODE
vz zero 0 0
xfront vdd 0 fdc_en zero ib_fdc zero zero zero zero vdd vdd zero rsti_front sum fdc_frontend

* RESET, RELEASED AT 600 NS AND 900 NS, ASSERTED AT 830 NS AND 1000 NS, AFTER THE BIAS HAS SETTLED
vrst rst_s 0 pwl(0 {vdd} 600n {vdd} 600.1n 0 830n 0 830.1n {vdd} 900n {vdd} 900.1n 0 1000n 0 1000.1n {vdd})
rrst rst_s rsti 50

* TEST CURRENT, 4 UA OUT FROM 610 NS, 2 UA IN FROM 910 NS
* Ideal on purpose, because this current is the bench's stimulus and its exact ratio of 2 is used below.
itest 0 sum pwl(0 0 610n 0 610.1n -4u 820n -4u 820.1n 0 910n 0 910.1n 2u 990n 2u 990.1n 0)

xint vdd 0 fdc_en ib_fdc rsti vr sum out fdc_integrator

* NEXT STAGES
xsh vdd 0 fdc_en zero out sh fdc_samplehold
xq vdd 0 fdc_en ib_fdc zero sh vr y0 y1 fdc_quantizer

.control
set num_threads=1
tran 10p 1.1u
meas tran vref find v(vr) at=895n > /dev/null
meas tran vrst find v(out) at=895n > /dev/null
let reset_offset_mv = 1000*abs(vrst - vref)
echo "reset_offset_mv = $&reset_offset_mv"

* BIAS AND REFERENCE SETTLING AFTER FDC_EN
meas tran ibfin find v(ib_fdc) at=590n > /dev/null
let iberr = abs(v(ib_fdc) - ibfin)
meas tran tib when iberr=5m fall=last from=3n to=590n > /dev/null
let bias_settle_ns = 1e9*(tib - 2n)
echo "bias_settle_ns = $&bias_settle_ns"
meas tran isink find i(vsense_fdc) at=590n > /dev/null
let isink_error = abs(i(vsense_fdc)/isink - 1)
meas tran tisink when isink_error=0.01 cross=last from=3n to=590n > /dev/null
let ib_fdc_settle_ns = 1e9*(tisink - 2n)
let ib_fdc_ua = 1e6*abs(isink)
echo "ib_fdc_settle_ns = $&ib_fdc_settle_ns"
echo "ib_fdc_ua = $&ib_fdc_ua"

* SLOPE AGAINST OUTPUT, 25 MV BANDS AGAINST THE SLOPE FROM 0.8 TO 1.0 V
* The output's slope settles by a few percent over the first 40 ns after the current
* starts, so the reference slope is taken above 0.8 V where it is flat.
meas tran ta when v(out)=0.8 rise=1 from=610n to=820n > /dev/null
meas tran tb when v(out)=1.0 rise=1 from=610n to=820n > /dev/null
let slnom = 0.2/(tb - ta)
meas tran vtop max v(out) from=610n to=820n > /dev/null
let vhi = 0.5
let lev = 0.5
while lev < vtop - 0.03
  meas tran t1 when v(out)=lev rise=1 from=610n to=820n > /dev/null
  let lev2 = lev + 0.025
  meas tran t2 when v(out)=lev2 rise=1 from=610n to=820n > /dev/null
  let slband = 0.025/(t2 - t1)
  if slband > 0.98*slnom
    if vhi > lev - 0.03
      let vhi = lev2
    end
  end
  let lev = lev + 0.025
end

* LOWER BANDS FROM 10 MV BELOW VR
* The lower swing lies within the first 40 ns of settling, so its reference is half
* the settled upper slope, the two test currents being exactly 2 to 1.
let slnom2 = slnom/2
meas tran vbot min v(out) from=910n to=990n > /dev/null
let vlo = vref - 0.01
let lev = vlo
while lev > vbot + 0.03
  meas tran t1 when v(out)=lev fall=1 from=910n to=990n > /dev/null
  let lev2 = lev - 0.025
  meas tran t2 when v(out)=lev2 fall=1 from=910n to=990n > /dev/null
  let slband = 0.025/(t2 - t1)
  if slband > 0.98*slnom2
    if vlo < lev + 0.03
      let vlo = lev2
    end
  end
  let lev = lev - 0.025
end
let int_low_v = vlo
let int_high_v = vhi
let below_v = vref - vlo
let above_v = vhi - vref
let delta_v_mv = 1000*slnom*20n/4
let cint_ff = 1e15*4u/slnom
echo "int_low_v = $&int_low_v"
echo "int_high_v = $&int_high_v"
echo "int_below_ref_v = $&below_v"
echo "int_above_ref_v = $&above_v"
echo "delta_v_mv = $&delta_v_mv"
echo "cint_ff = $&cint_ff"

* RESET FROM A FULL EXCURSION
let rerr = abs(v(out) - vref)
meas tran trs when rerr=1m fall=last from=1000n to=1100n > /dev/null
let reset_settle_ns = 1e9*(trs - 1000n)
echo "reset_settle_ns = $&reset_settle_ns"

* ALL FOUR BLOCKS WITH FDC_EN LOW, AS AT TIME ZERO
op
let fdc_off_na = abs(1e9*i(vdd))
echo "fdc_off_na = $&fdc_off_na"
.endc
.end
