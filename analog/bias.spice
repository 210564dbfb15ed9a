.subckt bias vdd vss en fdc_en ib_ring ib_cp ib_fdc

* ENABLE
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small enable inverter, logic only
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half of the pfet for equal edges

* CONSTANT-GM CORE
xp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; long for mirror accuracy
xp2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; same as xp1, the mirror's other half
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; quarter of xn2, long for matching
xn2 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; four times xn1
xr source vss vss sky130_fd_pr__res_high_po w=1.41 l=31 ; about 7.2 kohm for 10 uA at tt
cw_pgate pgate vss 2f ; wire estimate
cw_ngate ngate vss 2f ; wire estimate
cw_source source vss 1f ; wire estimate

* START-UP
* xstkick pulls pgate down until ngate rises; xstpull then costs about 1 uA.
xstpull start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; weak, overcome by xstsense
xstsense start ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; strong enough to overcome xstpull
xstoff start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static pull-down
xstkick pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small, only needs to start the core
cw_start start vss 1f ; wire estimate

* POWER-DOWN
xpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
xnoff ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only

* OUTPUT SINKS
xoring ib_ring ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xn1, 10 uA
xocp ib_cp ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xn1, 10 uA
xofdc ib_fdc ngate fdc_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xn1, 10 uA
xfdcsw fdc_source fdc_en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; drops under 1 mV, 1% of the sink
cw_fdc_source fdc_source vss 1f ; wire estimate
.ends bias
