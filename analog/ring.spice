.subckt ring vdd vss en lpf_bypass ib_ring vtune band0 band1 band2 osc

* ENABLE AND BAND DECODE
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small enable inverter, logic only
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half of the pfet for equal edges
xbandp0 connect0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit cap connected while band0 is low
xbandn0 connect0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half of the pfet for equal edges
xbandp1 connect1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xbandp0, for band1
xbandn1 connect1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; same as xbandn0, for band1
xbandp2 connect2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xbandp0, for band2
xbandn2 connect2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; same as xbandn0, for band2

* VOLTAGE TO CURRENT
* The replica at V_mid takes back what xvi draws at V_mid, so their threshold drifts cancel and
* the ring current at V_mid is the floor alone.
xvi ib_sum vtune vi_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; nearly off at tap 0, where the floor less the replica current is left
xrdeg vi_source vi_bottom vss sky130_fd_pr__res_high_po w=0.69 l=80 ; about 38 kohm, sets Kvco
xvien vi_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; under 1% of the degeneration
xvir ib_replica v_mid replica_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xvi, so the threshold drifts cancel
xrdegr replica_source replica_bottom vss sky130_fd_pr__res_high_po w=0.69 l=80 ; same as xrdeg
xvienr replica_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xvien
xprdiode ib_replica ib_replica vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; same density as xpdiode
xprmirror ib_sum ib_replica vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; one to one, returns the replica current to ib_sum
xproff ib_replica en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
cw_vi_source vi_source vss 1f ; wire estimate
cw_replica_source replica_source vss 1f ; wire estimate
cw_ib_replica ib_replica vss 2f ; wire estimate

* V_MID FOR THE REPLICA
xmidtop mid_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small switch, static power-down only
xrmidtop mid_top v_mid vss sky130_fd_pr__res_high_po w=0.35 l=100 ; about 100 kohm, 8 uA in the pair at 1.71 V
xrmidbottom v_mid mid_bottom vss sky130_fd_pr__res_high_po w=0.35 l=100 ; same as xrmidtop, VDD/2 like tap 16
xmidbottom mid_bottom en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
cw_v_mid v_mid vss 2f ; wire estimate

* FLOOR CURRENT
* A falling floor is what holds the frequency at V_mid from -40 to 125 C, because the ring's
* frequency at fixed current rises about 25% over that range. Two low-density diodes less one
* denser gate-source drop leave a voltage that falls with temperature across xrfloor.
xpbias ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; takes the bias current
xpstack stack_top ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; one to one copy into the stack
xnstack2 stack_top stack_top stack_mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; low density, so its drop falls fast with temperature; small area charges in tens of ns
xnstack1 stack_mid stack_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; same as xnstack2
xnfloor ib_sum stack_top floor_source vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 as=0.928 ad=0.928 ps=6.98 pd=6.98 ; far denser than the stack, so its drop falls less with temperature; long for flicker
xrfloor floor_source floor_bottom vss sky130_fd_pr__res_high_po w=0.69 l=50 ; about 24 kohm, about 14 uA of floor at tt and 27 C
xfloren floor_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; under 1% of xrfloor
cw_stack_top stack_top vss 1f ; wire estimate
cw_stack_mid stack_mid vss 1f ; wire estimate
cw_floor_source floor_source vss 1f ; wire estimate

* STARVING BIAS
* The floor and the V-to-I current add in one diode.
xpdiode ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; low density keeps xvi saturated at tap 31
xpoff ib_sum en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
xpmirror nbias ib_sum vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 as=20.88 ad=20.88 ps=144.58 pd=144.58 ; 4.5 times the diode
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same length as the nfet starvers
xnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
xnmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xndiode, one to one mirror
xpdiode2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; density of the pfet starvers
xpoff2 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
cw_ib_sum ib_sum vss 2f ; wire estimate
cw_ib_ring ib_ring vss 2f ; wire estimate
cw_nbias nbias vss 2f ; wire estimate
cw_pbias pbias vss 2f ; wire estimate

* STAGES
* Stage 1 is held high and stages 2 and 3 low while disabled, so the ring
* starts from a state with one wrong node and never settles at mid-rail.
xsp1 vp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=102 l=0.3 as=29.58 ad=29.58 ps=204.58 pd=204.58 ; 10.2 times pbias diode
xip1 n1 n3 vp1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; 0.2 um keeps loop gain at ff_cold and speed at ss_hot
xin1 n1 n3 vn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; half of the pfet for equal edges
xsn1 vn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.3 as=12.18 ad=12.18 ps=84.58 pd=84.58 ; 10.5 times nbias diode
xstop1 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static hold only
xcb1_0 n1 bank1_0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 ; unit of about 15 fF
xsw1_0 bank1_0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide switch, low on-resistance
xcb1_1 n1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=2.7 ; two units, about 30 fF
xsw1_1 bank1_1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; twice xsw1_0 for twice the capacitance
xcb1_2 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; four units, about 60 fF
xsw1_2 bank1_2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; four times xsw1_0 for the capacitance
cw_n1 n1 vss 4f ; wire estimate

xsp2 vp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=102 l=0.3 as=29.58 ad=29.58 ps=204.58 pd=204.58 ; same as xsp1, identical stages
xip2 n2 n1 vp2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; same as xip1, identical stages
xin2 n2 n1 vn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; same as xin1, identical stages
xsn2 vn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.3 as=12.18 ad=12.18 ps=84.58 pd=84.58 ; same as xsn1, identical stages
xstop2 n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static hold only
xcb2_0 n2 bank2_0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 ; same as xcb1_0, identical stages
xsw2_0 bank2_0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xsw1_0, identical stages
xcb2_1 n2 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=2.7 ; same as xcb1_1, identical stages
xsw2_1 bank2_1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; same as xsw1_1, identical stages
xcb2_2 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; same as xcb1_2, identical stages
xsw2_2 bank2_2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; same as xsw1_2, identical stages
cw_n2 n2 vss 4f ; wire estimate

xsp3 vp3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=102 l=0.3 as=29.58 ad=29.58 ps=204.58 pd=204.58 ; same as xsp1, identical stages
xip3 n3 n2 vp3 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; same as xip1, identical stages
xin3 n3 n2 vn3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; same as xin1, identical stages
xsn3 vn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.3 as=12.18 ad=12.18 ps=84.58 pd=84.58 ; same as xsn1, identical stages
xstop3 n3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static hold only
xcb3_0 n3 bank3_0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 ; same as xcb1_0, identical stages
xsw3_0 bank3_0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xsw1_0, identical stages
xcb3_1 n3 bank3_1 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=2.7 ; same as xcb1_1, identical stages
xsw3_1 bank3_1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; same as xsw1_1, identical stages
xcb3_2 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; same as xcb1_2, identical stages
xsw3_2 bank3_2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; same as xsw1_2, identical stages
cw_n3 n3 vss 4f ; wire estimate

* OUTPUT
* Dummy inverters on n1 and n2 match the load that the isolating inverter puts on n3.
xisop1 dummy1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as xisop3, equal load on n1
xison1 dummy1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xison3, equal load on n1
xisop2 dummy2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as xisop3, equal load on n2
xison2 dummy2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xison3, equal load on n2
xisop3 osc_b n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small, isolates n3 from the loads
xison3 osc_b n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half of the pfet for equal edges
xdrvp osc osc_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; drives divider and buffer inputs, about 30 fF
xdrvn osc osc_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; half of the pfet for equal edges
cw_dummy1 dummy1 vss 1f ; wire estimate
cw_dummy2 dummy2 vss 1f ; wire estimate
cw_osc_b osc_b vss 1f ; wire estimate
cw_osc osc vss 2f ; wire estimate
.ends ring
