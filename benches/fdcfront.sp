FDC front end pump charge per reference period
.option method=trap

* SUPPLY AND BIAS BLOCK, ENABLED AT 2 NS
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vbias_en bias_en_s 0 pwl(0 0 2n 0 2.1n {vdd})
rbias_en bias_en_s en 50
xbias vdd 0 en fdc_en ib_ring ib_cp ib_fdc_sink bias
vsense_fdc ib_fdc ib_fdc_sink 0
xload_ring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; load on the ring output, as in benches/bias.sp
xload_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; load on the pump output, as in benches/bias.sp

* REFERENCE AND CARRY
vref ref_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
vdiv div_s 0 pulse(0 {vdd} 11n 100p 100p 9.9n 20n)
rref ref_s ref 50
rdiv div_s div_out 50

* CONTROLS
ven en_s 0 {vdd}
vrst rst_s 0 0
ren en_s fdc_en 50
rrst rst_s fdc_rst 50
vih0 ih0 0 0
vih1 ih1 0 0
vih2 ih2 0 {vdd}
vih3 ih3 0 {vdd}
vih4 ih4 0 0

* SUMMING NODE HELD AT THE INTEGRATOR'S REFERENCE
* Ideal on purpose, because the charge into this source is the measurement.
vsum sum 0 {vdd*16/72}

xfront vddf 0 fdc_en fdc_rst ib_fdc ref div_out ih0 ih1 ih2 ih3 ih4 rsti sum fdc_frontend
xinvload vddf 0 rsti rstib fdc_frontend_inv

.control
set num_threads=1
op
let supply = v(vdd)
set sv = $&supply

* N = 12, CARRY ONLY, THEN FULL
alter vref pulse = [ 0 0 1n 100p 100p 9.9n 20n ]
tran 10p 301n
meas tran qg12 integ i(vsum) from=280.5n to=300.5n > /dev/null
set qg12v = $&qg12
alter vref pulse = [ 0 $sv 1n 100p 100p 9.9n 20n ]
tran 10p 301n
meas tran qn12 integ i(vsum) from=280.5n to=300.5n > /dev/null
set qn12v = $&qn12

* N = 20
alter vih3 dc = 0
alter vih4 dc = $sv
alter vref pulse = [ 0 0 1n 100p 100p 9.9n 20n ]
tran 10p 301n
meas tran qg20 integ i(vsum) from=280.5n to=300.5n > /dev/null
set qg20v = $&qg20
alter vref pulse = [ 0 $sv 1n 100p 100p 9.9n 20n ]
tran 10p 301n
meas tran qn20 integ i(vsum) from=280.5n to=300.5n > /dev/null
set qn20v = $&qn20

* BIAS SETTLING BEFORE THE MEASURED PERIOD
* The pump's switches kick the bias line every period, so the sink current is averaged
* over each reference period, back from the one before the measured period.
meas tran isink avg i(vsense_fdc) from=260.5n to=280.5n > /dev/null
let settled = 260.5n
let start = 240.5n
let going = 1
while going > 0.5
  let stop = start + 20n
  meas tran iperiod avg i(vsense_fdc) from=$&start to=$&stop > /dev/null
  if abs(iperiod/isink - 1) < 0.01
    let settled = start
  else
    let going = 0
  end
  let start = start - 20n
  if start < 0
    let going = 0
  end
end
let ib_fdc_settle_ns = 1e9*(settled - 2n)
let ib_fdc_ua = 1e6*abs(isink)
echo "ib_fdc_settle_ns = $&ib_fdc_settle_ns"
echo "ib_fdc_ua = $&ib_fdc_ua"

* OFF CURRENT
alter ven dc = 0
op
let front_off_na = abs(1e9*i(vddf)) + abs(1e9*i(vsum))
echo "front_off_na = $&front_off_na"

* RESULTS
let gamma12 = 1e15*abs($qg12v)
let source12 = 1e15*abs($qn12v - $qg12v)
let gamma20 = 1e15*abs($qg20v)
let source20 = 1e15*abs($qn20v - $qg20v)
let net12 = abs(1e15*$qn12v/20)
let net20 = abs(1e15*$qn20v/20)
let h_err12 = 100*abs(source12/120 - 1)
let g_err12 = 100*abs(gamma12/120 - 1)
let h_err20 = 100*abs(source20/200 - 1)
let g_err20 = 100*abs(gamma20/200 - 1)
echo "pump_fc_n12 = $&source12"
echo "gamma_fc_n12 = $&gamma12"
echo "pump_fc_n20 = $&source20"
echo "gamma_fc_n20 = $&gamma20"
echo "pump_error_pct_n12 = $&h_err12"
echo "gamma_error_pct_n12 = $&g_err12"
echo "pump_error_pct_n20 = $&h_err20"
echo "gamma_error_pct_n20 = $&g_err20"
echo "net_lsb_n12 = $&net12"
echo "net_lsb_n20 = $&net20"
.endc
.end
