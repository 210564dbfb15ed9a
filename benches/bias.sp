Bias currents, settling after enable and the gated fdc sink
* Plain trap keeps an alternating capacitor current once the nodes are still, which
* reads as a slow drift of the sink currents; xmu below 0.5 damps it.
.option method=trap xmu=0.4

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_source 0 pulse(0 {vdd} 50n 100p 100p 1 2)
ren en_source en 50
vfdc fdc_source 0 pwl(0 {vdd} 600n {vdd} 600.1n 0)
rfdc fdc_source fdc_en 50

* DEVICE UNDER TEST
xbias vdd 0 en fdc_en ib_ring ib_cp ib_fdc bias

* LOADS
* diode-connected pfets as in the ring, the pump and the fdc
vsense_ring load_ring ib_ring 0
vsense_cp load_cp ib_cp 0
vsense_fdc load_fdc ib_fdc 0
xload_ring load_ring load_ring vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xload_cp load_cp load_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_fdc load_fdc load_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

.control
set num_threads=1
tran 0.5n 800n 0 0.5n

* CURRENTS
meas tran ring_final find i(vsense_ring) at=590n > /dev/null
meas tran cp_final find i(vsense_cp) at=590n > /dev/null
meas tran fdc_final find i(vsense_fdc) at=590n > /dev/null
meas tran fdc_off find i(vsense_fdc) at=790n > /dev/null
meas tran supply_off find i(vdd) at=45n > /dev/null
meas tran supply_on find i(vdd) at=590n > /dev/null
let ib_ring_ua = 1e6*ring_final
let ib_cp_ua = 1e6*cp_final
let ib_fdc_ua = 1e6*fdc_final
let ib_fdc_off_ua = 1e6*abs(fdc_off)
let supply_off_ua = 1e6*abs(supply_off)
let supply_on_ua = 1e6*abs(supply_on)
echo "ib_ring_ua = $&ib_ring_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_fdc_ua = $&ib_fdc_ua"
echo "ib_fdc_off_ua = $&ib_fdc_off_ua"
echo "supply_off_ua = $&supply_off_ua"
echo "supply_on_ua = $&supply_on_ua"

* SETTLING TO 1 PERCENT AFTER EN
let error_ring = abs(i(vsense_ring)/ring_final - 1)
let error_cp = abs(i(vsense_cp)/cp_final - 1)
let error_fdc = abs(i(vsense_fdc)/fdc_final - 1)
meas tran last_ring when error_ring=0.01 cross=last from=50n to=590n > /dev/null
meas tran last_cp when error_cp=0.01 cross=last from=50n to=590n > /dev/null
meas tran last_fdc when error_fdc=0.01 cross=last from=50n to=590n > /dev/null
let last = (last_ring + last_cp + abs(last_ring - last_cp))/2
let last = (last + last_fdc + abs(last - last_fdc))/2
let settle_ns = 1e9*(last - 50n)
echo "settle_ns = $&settle_ns"
.endc
.end
