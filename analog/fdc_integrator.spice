.subckt fdc_integrator vdd vss fdc_en ib_fdc rsti vr sum out

* ENABLE
xmeip enb fdc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; logic
xmein enb fdc_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; logic
xmoff d2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; parks the output stage off

* RESET SWITCH
xmir rstb rsti vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; logic
xmin rstb rsti vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; logic
xmrn sum rsti out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; about 1 kohm at 0.4 V
xmrp sum rstb out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; for a reset from the top of the range

* INTEGRATING CAPACITOR
xcint out sum sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF, 1 uA over 20 ns is 50 mV

* INPUT STAGE
xmtail tail ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 40 uA, short to keep the bias line light
xmin1 d1 sum tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; wide for a low source voltage at 0.4 V in
xmin2 d2 vr tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; wide for a low source voltage at 0.4 V in
xmld1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; mirror load
xmld2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; mirror load
cw_tail tail vss 2f ; wire estimate
cw_d1 d1 vss 2f ; wire estimate
cw_d2 d2 vss 2f ; wire estimate

* OUTPUT STAGE
xmout out d2 vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 as=41.76 ad=41.76 ps=288.6 pd=288.6 ; wide, saturated down to 0.15 V at 160 uA
xmsrc out ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 as=17.4 ad=17.4 ps=120.6 pd=120.6 ; 120 uA, slews the output at 50 mV/ns into 1 pF
xcc d2 cz sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF Miller
xrz cz out vss sky130_fd_pr__res_high_po w=1.41 l=4 ; 1.2 kohm, zero near the second pole
cw_out out vss 3f ; wire estimate
cw_sum sum vss 2f ; wire estimate

.ends fdc_integrator
