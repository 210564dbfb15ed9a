.subckt fdc_samplehold vdd vss fdc_en div_out in out

* TRACK WHILE THE CARRY IS LOW
xmeip enb fdc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; logic
xmein enb fdc_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; logic
xmnp1 t1 div_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two in series
xmnp2 trk enb t1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two in series
xmnn1 trk div_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; fast fall, the hold edge
xmnn2 trk enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; logic
xmtip trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fast rise, the hold edge
xmtin trkb trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; logic
cw_trk trk vss 1f ; wire estimate
cw_trkb trkb vss 1f ; wire estimate

* SWITCH AND HOLD CAPACITOR
xmsn in trk out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; about 1 kohm near 0.4 V, tracks the ramp within 0.5 ns
xmsp in trkb out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; for the top of the range
xmsd out trkb out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half-size dummy takes back the nfet's channel charge
xch out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, droop against the integrator's load
cw_out out vss 2f ; wire estimate

.ends fdc_samplehold
