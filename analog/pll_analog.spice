.subckt pll_analog vdd vss ref clk_out div_out clk_div en lpf_bypass band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 icp6 mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 fdc_ih0 fdc_ih1 fdc_ih2 fdc_ih3 fdc_ih4 div_rst pfd_en hold pre tap0 tap1 tap2 tap3 tap4 pre_tap0 pre_tap1 pre_tap2 pre_tap3 pre_tap4 fdc_en fdc_rst fdc_y0 fdc_y1 phase_big

* BIAS
xbias vdd vss en fdc_en ib_ring ib_cp ib_fdc bias

* PHASE DETECTOR AND PUMP
xpfd vdd vss ref div_out pfd_en up upb dn dnb phase_big pfd
xcp vdd vss en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl chargepump
xlf vctrl c1 vss loopfilter

* CONTROL HOLD AND PRECHARGE
xhold vdd vss hold pre fdc_en tap0 tap1 tap2 tap3 tap4 pre_tap0 pre_tap1 pre_tap2 pre_tap3 pre_tap4 vctrl c1 vtune calhold

* OSCILLATOR, DIVIDER, OUTPUT
xring vdd vss en lpf_bypass ib_ring vtune band0 band1 band2 osc ring
xdiv vdd vss en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out clk_div divider
xbuf vdd vss en osc clk_out buffer

* FREQUENCY-TO-DIGITAL CONVERTER
xfdcfront vdd vss fdc_en fdc_rst ib_fdc ref div_out fdc_ih0 fdc_ih1 fdc_ih2 fdc_ih3 fdc_ih4 fdc_rsti fdc_sum fdc_frontend
xfdcint vdd vss fdc_en ib_fdc fdc_rsti fdc_vr fdc_sum fdc_int fdc_integrator
xfdcsh vdd vss fdc_en div_out fdc_int fdc_sh fdc_samplehold
xfdcquant vdd vss fdc_en ib_fdc div_out fdc_sh fdc_vr fdc_y0 fdc_y1 fdc_quantizer

.ends pll_analog
