.subckt buffer vdd vss en osc clk_out

* ENABLE GATE
xmpg1 g1 osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small, sets the load on osc
xmpg2 g1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the osc pull-up
xmng1 g1 osc xg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small, sets the load on osc
xmng2 xg en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
cw_g1 g1 vss 0.5f ; wire estimate

* TAPERED CHAIN
xmp1 g2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 ; fanout of four
xmn1 g2 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 ; fanout of four
xmp2 g3 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; fanout of four
xmn2 g3 g2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; fanout of four
xmp3 clk_out g3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; 100 fF in under 120 ps at ss_hot
xmn3 clk_out g3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; 100 fF in under 120 ps at ss_hot
cw_g2 g2 vss 1f ; wire estimate
cw_g3 g3 vss 2f ; wire estimate
.ends
