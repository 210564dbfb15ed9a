Ring oscillator range and band overlap at ladder taps 0 and 31
.option method=trap
.option klu

* SUPPLY AND BIAS
* The ring is enabled from the start and released from the levels that it holds while disabled. Started
* from power-down it took 42 ns to oscillate (tt, band 7 at tap 0), so 12 periods after 40 ns held its
* start-up. The band plates start from their operating point, as after a power-down.
vdd vdd 0 {vdd}
ven en_source 0 dc {vdd}
ren en_source en 50
vlpf_bypass lpf_bypass 0 dc 0 ; low-pass in use, as after the band search
xbias vdd 0 en 0 ib_ring vdd vdd bias

* CONTROL VOLTAGE
* tap k of the ladder is VDD*(16+k)/64, fed through the ladder's 8 kohm
vtap tap 0 dc 16
btune tune_source 0 v = v(vdd)*v(tap)/64
rtune tune_source vtune 8k

* BAND CODE
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
bband0 band0_source 0 v = v(vdd)*v(code0)
bband1 band1_source 0 v = v(vdd)*v(code1)
bband2 band2_source 0 v = v(vdd)*v(code2)
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k

* FIXTURES
* Where bias and buffer are cells of the configuration, signoff drops these copies for its own.
.include analog/bias.spice
.include analog/buffer.spice

* DEVICE UNDER TEST
xring vdd 0 en lpf_bypass ib_ring vtune band0 band1 band2 osc ring

* LOAD
* The divider's clock gate and driver, sized as in the divider, stand for the divider on osc, beside the buffer
* driving 100 fF as in the PLL. The divider's counter took most of the run time and moved the ring by 0.0006% at
* most in the drift bench's runs (ss_hot, bands 0, 3 and 7).
xgatep div_clock osc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgateoff div_clock en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgaten div_clock osc gate_source 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgateen gate_source en 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xclockp clock div_clock vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xclockn clock div_clock 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cclock clock 0 60f ; nine flip-flop clocks and their wire estimate
cw_div_clock div_clock 0 1f ; wire estimate
xbuf vdd 0 en osc clk_out buffer
cout clk_out 0 100f

* START STATE
.ic v(xring.n1)={vdd} v(xring.n2)=0 v(xring.n3)=0

.control
set num_threads=1

* SWEEP
* Run k is band k/2 at tap 0 (k even) or tap 31 (k odd), 10 ns of settling and then 12 periods.
* The step is a 60th of the period expected from the runs before, and a run is repeated with a finer
* step if it had fewer than 50 steps a period, or with a longer stop if it had fewer than 12 periods.
* The aim is above the rule's 50 because band 0 at tap 31 (ff_cold) moved by 0.2% between 61 and 89
* steps a period. A run gets at most four tries; one that still has no frequency leaves it at zero.
let freq = vector(16)*0
let steps = vector(16)*0
let settle = 10n
let f_up = 0
let f_down = 0
let step = 0
let stop = 0
let edges = vector(4)*0
let done = 0
let tries = 0
let k = 0
dowhile k < 16
  let band = floor(k/2)
  let top = k - 2*band
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4)
  alter vcode0 dc = bit0
  alter vcode1 dc = bit1
  alter vcode2 dc = bit2
  if top = 0
    alter vtap dc = 16
  else
    alter vtap dc = 47
  end

  * expected frequency
  if top = 0
    if k = 0
      let f_up = 700e6
      let f_down = 250e6
    end
    if k = 2
      let f_up = 1.3*freq[0]
      let f_down = freq[0]
    end
    if k > 2
      let f_up = 1.05*freq[k - 2]*freq[k - 2]/freq[k - 4]
      let f_down = freq[k - 2]
    end
  else
    if k = 1
      let f_up = 2.1*freq[0]
      let f_down = 1.2*freq[0]
    else
      let f_up = 1.05*freq[k - 1]*freq[k - 2]/freq[k - 3]
      let f_down = freq[k - 1]*freq[k - 2]/freq[k - 3]/1.1
    end
  end
  let step = 1/(60*f_up)
  let stop = settle + 13.5/f_down

  let done = 0
  let tries = 0
  dowhile done = 0
    let tries = tries + 1
    tran $&step $&stop 0 $&step
    let half = v(vdd)[0]/2
    meas tran tstart when v(osc)=$&half rise=1 td=$&settle > /dev/null
    meas tran tsecond when v(osc)=$&half rise=2 td=$&settle > /dev/null
    meas tran tlast when v(osc)=$&half rise=last > /dev/null
    let edges[0] = tstart
    let edges[1] = tsecond
    let edges[2] = tlast
    if tlast - tstart > 11.5*(tsecond - tstart)
      meas tran tstop when v(osc)=$&half rise=13 td=$&settle > /dev/null
      let edges[3] = tstop
    else
      let edges[3] = 0
    end
    destroy all
    if edges[3] > edges[0]
      let freq[k] = 12/(edges[3] - edges[0])
      if freq[k]*step < 0.02
        let done = 1
        let steps[k] = 1/(freq[k]*step)
      else
        let step = 1/(60*freq[k])
      end
    else
      let stop = settle + 14*(edges[1] - edges[0])
    end
    if done = 0
      if tries > 3
        let freq[k] = 0
        let done = 1
      end
    end
  end
  let k = k + 1
end
echo "steps a period by run: $&steps"

* BAND FIGURES
let k = 0
dowhile k < 8
  let f0 = freq[2*k]/1e6
  let f31 = freq[2*k + 1]/1e6
  if k = 0
    echo "f_b0_t0_mhz = $&f0"
    echo "f_b0_t31_mhz = $&f31"
  end
  if k = 1
    echo "f_b1_t0_mhz = $&f0"
    echo "f_b1_t31_mhz = $&f31"
  end
  if k = 2
    echo "f_b2_t0_mhz = $&f0"
    echo "f_b2_t31_mhz = $&f31"
  end
  if k = 3
    echo "f_b3_t0_mhz = $&f0"
    echo "f_b3_t31_mhz = $&f31"
  end
  if k = 4
    echo "f_b4_t0_mhz = $&f0"
    echo "f_b4_t31_mhz = $&f31"
  end
  if k = 5
    echo "f_b5_t0_mhz = $&f0"
    echo "f_b5_t31_mhz = $&f31"
  end
  if k = 6
    echo "f_b6_t0_mhz = $&f0"
    echo "f_b6_t31_mhz = $&f31"
  end
  if k = 7
    echo "f_b7_t0_mhz = $&f0"
    echo "f_b7_t31_mhz = $&f31"
  end
  let k = k + 1
end

* RANGE AND OVERLAP
* a run that did not oscillate leaves its frequency at zero, and then no row figure is printed
if vecmin(freq) > 0
  let f_low = freq[0]/1e6
  let f_high = freq[15]/1e6
  echo "f_low_mhz = $&f_low"
  echo "f_high_mhz = $&f_high"
  let k = 0
  dowhile k < 7
    let lo_a = freq[2*k]
    let hi_a = freq[2*k + 1]
    let lo_b = freq[2*k + 2]
    let hi_b = freq[2*k + 3]
    let top_min = (hi_a + hi_b - abs(hi_a - hi_b))/2
    let bottom_max = (lo_a + lo_b + abs(lo_a - lo_b))/2
    let span_a = hi_a - lo_a
    let span_b = hi_b - lo_b
    let span_min = (span_a + span_b - abs(span_a - span_b))/2
    let overlap = 100*(top_min - bottom_max)/span_min
    echo "overlap_pct = $&overlap"
    let k = k + 1
  end
else
  echo "ring did not oscillate in every run"
end
.endc
.end
