.subckt ring vdd vss en lpf_bypass ib_ring vtune band0 band1 band2 osc

* ENABLE AND BAND DECODE
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small enable inverter, logic only
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half of the pfet for equal edges
xbypassp bypass_b lpf_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the dummy switches only
xbypassn bypass_b lpf_bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half of the pfet for equal edges
xbandp0 connect0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit cap connected while band0 is low
xbandn0 connect0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half of the pfet for equal edges
xbandp1 connect1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xbandp0, for band1
xbandn1 connect1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; same as xbandn0, for band1
xbandp2 connect2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xbandp0, for band2
xbandn2 connect2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; same as xbandn0, for band2

* VOLTAGE TO CURRENT
* xvi is the replica scaled by the tuning chain's ratio, so the replica at V_mid still takes
* back from the floor what xvi draws there and their threshold drifts cancel.
xvi tune_in vtune vi_source vss sky130_fd_pr__nfet_01v8 w=184 l=0.5 as=53.36 ad=53.36 ps=368.6 pd=368.6 ; 46 times the replica, so the tuning chain runs near one to one
xrdeg vi_source vi_bottom vss sky130_fd_pr__res_high_po w=0.69 l=60 m=46 ; 46 strips of xrdegr, about 630 ohm, sets Kvco
xvien vi_bottom en vss vss sky130_fd_pr__nfet_01v8 w=184 l=0.15 as=53.36 ad=53.36 ps=368.6 pd=368.6 ; 46 times xvienr, under 1% of the degeneration
xvir ib_replica v_mid replica_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; the V-to-I's replica at V_mid
xrdegr replica_source replica_bottom vss sky130_fd_pr__res_high_po w=0.69 l=60 ; about 29 kohm, so the replica takes about half the floor at ss_hot and the bands reach down from V_mid
xvienr replica_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; under 1% of the degeneration
xprdiode ib_replica ib_replica vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; same density as xfixdiode
xprmirror ib_fix ib_replica vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; one to one, returns the replica current to the floor
xproff ib_replica en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only

* V_MID FOR THE REPLICA
xmidtop mid_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small switch, static power-down only
xrmidtop mid_top v_mid vss sky130_fd_pr__res_high_po w=0.35 l=100 ; about 100 kohm, 8 uA in the pair at 1.71 V
xrmidbottom v_mid mid_bottom vss sky130_fd_pr__res_high_po w=0.35 l=100 ; same as xrmidtop, VDD/2 like tap 16
xmidbottom mid_bottom en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only

* FLOOR CURRENT
* A falling floor is what holds the frequency at V_mid from -40 to 125 C, because the ring's
* frequency at fixed current rises about 25% over that range. Two low-density diodes less one
* denser gate-source drop leave a voltage that falls with temperature across xrfloor.
xpbias ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; takes the bias current
xpstack stack_top ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; one to one copy into the stack
xnstack2 stack_top stack_top stack_mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; low density, so its drop falls fast with temperature; small area charges in tens of ns
xnstack1 stack_mid stack_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; same as xnstack2
xnfloor ib_fix stack_top floor_source vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 as=0.928 ad=0.928 ps=6.98 pd=6.98 ; far denser than the stack, so its drop falls less with temperature; long for flicker
xrfloor floor_source floor_bottom vss sky130_fd_pr__res_high_po w=0.69 l=50 ; about 24 kohm, about 14 uA of floor at tt and 27 C
xfloren floor_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; under 1% of xrfloor

* FIXED PART
* The floor less the replica current, copied into the fixed starvers' gate lines.
xfixdiode ib_fix ib_fix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; low density, as the first ring's input diode
xfixoff ib_fix en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
xfixcopy nfix_raw ib_fix vdd vdd sky130_fd_pr__pfet_01v8 w=216 l=0.5 as=62.64 ad=62.64 ps=432.6 pd=432.6 ; 13.5 times xfixdiode
xnfixdiode nfix_raw nfix_raw vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.9 as=0.696 ad=0.696 ps=5.38 pd=5.38 ; density of the fixed nfet starvers
xnfixoff nfix_raw enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
xsinkcopy sink ib_fix vdd vdd sky130_fd_pr__pfet_01v8 w=216 l=0.5 as=62.64 ad=62.64 ps=432.6 pd=432.6 ; same as xfixcopy; its own diode keeps the pfet line's charging apart from the nfet line's capacitor
xsinkdiode sink sink vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.9 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; the first ring's fixed nfet density, mirrored one to one by xnfixcopy
xsinkoff sink enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
xnfixcopy pfix_raw sink vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.9 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; same as xsinkdiode, one to one
xpfixdiode pfix_raw pfix_raw vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; density of the fixed pfet starvers
xpfixoff pfix_raw en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only

* FIXED LINE LOW-PASS
* The corner sits a twelfth of the loop bandwidth, so the loop takes out what passes it. The
* bypass holds each line on its diode from enable until the band search ends; the half-width
* dummy on the line side takes back the switch's charge when it opens. The starvers' gate charge
* follows the ring's waveform, so each line relaxes after the bypass opens with its own time
* constant, which must be spent before the first gain reading.
xrnfix nfix_raw nfix vss sky130_fd_pr__res_high_po w=0.35 l=199 ; about 200 kohm, 160 kHz with xcnfix, so the lines settle in about 1 us
xcnfix nfix vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 ; about 5 pF in four units, the PCell stops at 30 um
xbypassnfix nfix_raw lpf_bypass nfix vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; brings the line up from zero after a power-down
xdummynfix nfix bypass_b nfix vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half of the switch, cancels its charge
xbypassnfixp nfix_raw bypass_b nfix vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; the line sits at 1.0 to 1.2 V, where the nfet switch is off at ss_hot
xdummynfixp nfix lpf_bypass nfix vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half of xbypassnfixp, cancels its charge
xrpfix pfix_raw pfix vss sky130_fd_pr__res_high_po w=0.35 l=199 ; same as xrnfix
xcpfix pfix vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 ; same as xcnfix, to vdd since the pfets see their source-gate voltage
xbypasspfix pfix_raw lpf_bypass pfix vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; the pfet line sits low, where the nfet has its overdrive
xdummypfix pfix bypass_b pfix vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as xdummynfix
xbypasspfixp pfix_raw bypass_b pfix vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; pulls the line down from VDD after a power-down, where the nfet is off
xdummypfixp pfix lpf_bypass pfix vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half of xbypasspfixp, cancels its charge

* TUNING PART
* Every copy is one to one and large, since a diode's flicker reaches every stage at once.
* xstand moves a copy of the fixed current into the chain, because xvi is nearly off at the low
* taps and left tune_in settling for tens of ns; the fixed starvers are narrower by what it adds.
xtunediode tune_in tune_in vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 as=69.6 ad=69.6 ps=480.6 pd=480.6 ; low density keeps xvi saturated at tap 31
xtuneoff tune_in en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
xtunecopy ntune tune_in vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.5 as=208.8 ad=208.8 ps=1441 pd=1441 ; three times xtunediode, feeds the larger nfet diode
xntunediode ntune ntune vss vss sky130_fd_pr__nfet_01v8 w=40.8 l=0.9 as=11.83 ad=11.83 ps=82.18 pd=82.18 ; 1.46 times each tuning nfet starver, so each starver copies its flicker at 0.69
xntuneoff ntune enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
xntunecopy ptune ntune vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=0.9 as=3.944 ad=3.944 ps=27.78 pd=27.78 ; a third of xntunediode, one to one with the tuning pfet starvers
xptunediode ptune ptune vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.3 as=9.86 ad=9.86 ps=68.58 pd=68.58 ; one to one with each tuning pfet starver
xptuneoff ptune en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small switch, static power-down only
xstand tune_in nfix vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.8 as=1.392 ad=1.392 ps=10.18 pd=10.18 ; xnfixdiode's density at four times its area, a standing current that keeps the tuning chain fast where xvi is off

* PLATE HOLD LEVELS
* A plate whose switch is off is held at VDD/2 through its xph resistor, so it swings clear of
* the switch's junction and settles within a few ns of a band change. The level falls to zero
* with the bit, so a connected plate draws no current through its hold.
xreleasep0 release0 connect0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small, its on-resistance is small beside the level divider's 50 kohm
xreleasen0 release0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half of the pfet for equal edges
xrlevel0top release0 level0 vss sky130_fd_pr__res_high_po w=0.35 l=25 ; about 25 kohm, 36 uA in the pair while the bit is off, so the level follows its bit within a few ns
xrlevel0bottom level0 vss vss sky130_fd_pr__res_high_po w=0.35 l=25 ; same as xrlevel0top, VDD/2
xclevel0 level0 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 0.1 pF, holds the level against the plates' ripple
xreleasep1 release1 connect1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xreleasep0
xreleasen1 release1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; same as xreleasen0
xrlevel1top release1 level1 vss sky130_fd_pr__res_high_po w=0.35 l=25 ; same as xrlevel0top
xrlevel1bottom level1 vss vss sky130_fd_pr__res_high_po w=0.35 l=25 ; same as xrlevel0bottom
xclevel1 level1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; same as xclevel0
xreleasep2 release2 connect2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xreleasep0
xreleasen2 release2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; same as xreleasen0
xrlevel2top release2 level2 vss sky130_fd_pr__res_high_po w=0.35 l=25 ; same as xrlevel0top
xrlevel2bottom level2 vss vss sky130_fd_pr__res_high_po w=0.35 l=25 ; same as xrlevel0bottom
xclevel2 level2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; same as xclevel0

* STAGES
* Stage 1 is held high and stages 2 and 3 low while disabled, so the ring
* starts from a state with one wrong node and never settles at mid-rail.
* The fixed starvers are narrow for their current. In triode their channel puts its charge on vn and vp,
* and with wide ones the fast bands at 125 C and 1.89 V drew each edge from that charge, so the ring ran
* faster on less current and its frequency fell as vtune rose from tap 0.
* The tuning starvers carry twice their mirrors' diode current, because the drawn ring adds about 35 fF of
* wiring to each node and ran its top band 31% slow at tt on the currents set for the schematic. The fixed
* starvers keep their ratio, so that band 0 at tap 0 stays below 600 MHz at ff_cold.
xspf1 vp1 pfix vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.3 as=4.176 ad=4.176 ps=29.38 pd=29.38 ; 2.4 times xpfixdiode, the rest goes through xstand; narrow, see the stages' note
xspt1 vp1 ptune vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=0.3 as=19.72 ad=19.72 ps=136.6 pd=136.6 ; twice xptunediode, see the stages' note
xip1 n1 n3 vp1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; 0.2 um keeps loop gain at ff_cold and speed at ss_hot
xin1 n1 n3 vn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; half of the pfet for equal edges
xsnt1 vn1 ntune vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.9 as=8.12 ad=8.12 ps=56.58 pd=56.58 ; two thirds of xntunediode; 0.9 um at the first ring's width for low flicker and gm/I
xsnf1 vn1 nfix vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.9 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 2.5 times xnfixdiode, the rest goes through xstand; 0.9 um for low flicker and gm/I, narrow, see the stages' note
xstop1 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static hold only
xcb1_0 n1 bank1_0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 ; unit of about 15 fF
xsw1_0 bank1_0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide switch, low on-resistance
xph1_0 bank1_0 level0 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; about 51 kohm, far above the plate's reactance at 1 GHz, settles it in a few ns
xcb1_1 n1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=2 ; two units, about 30 fF
xsw1_1 bank1_1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 2 times xsw1_0 for the capacitance
xph1_1 bank1_1 level1 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same as xph1_0
xcb1_2 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=4 ; four units, about 60 fF
xsw1_2 bank1_2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; 4 times xsw1_0 for the capacitance
xph1_2 bank1_2 level2 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same as xph1_0

xspf2 vp2 pfix vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.3 as=4.176 ad=4.176 ps=29.38 pd=29.38 ; same as xspf1, identical stages
xspt2 vp2 ptune vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=0.3 as=19.72 ad=19.72 ps=136.6 pd=136.6 ; same as xspt1, identical stages
xip2 n2 n1 vp2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; same as xip1, identical stages
xin2 n2 n1 vn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; same as xin1, identical stages
xsnt2 vn2 ntune vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.9 as=8.12 ad=8.12 ps=56.58 pd=56.58 ; same as xsnt1, identical stages
xsnf2 vn2 nfix vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.9 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; same as xsnf1, identical stages
xstop2 n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static hold only
xcb2_0 n2 bank2_0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 ; same as xcb1_0, identical stages
xsw2_0 bank2_0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xsw1_0, identical stages
xph2_0 bank2_0 level0 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same as xph1_0, identical stages
xcb2_1 n2 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=2 ; same as xcb1_1, identical stages
xsw2_1 bank2_1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; same as xsw1_1, identical stages
xph2_1 bank2_1 level1 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same as xph1_1, identical stages
xcb2_2 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=4 ; same as xcb1_2, identical stages
xsw2_2 bank2_2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; same as xsw1_2, identical stages
xph2_2 bank2_2 level2 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same as xph1_2, identical stages

xspf3 vp3 pfix vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.3 as=4.176 ad=4.176 ps=29.38 pd=29.38 ; same as xspf1, identical stages
xspt3 vp3 ptune vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=0.3 as=19.72 ad=19.72 ps=136.6 pd=136.6 ; same as xspt1, identical stages
xip3 n3 n2 vp3 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; same as xip1, identical stages
xin3 n3 n2 vn3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; same as xin1, identical stages
xsnt3 vn3 ntune vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.9 as=8.12 ad=8.12 ps=56.58 pd=56.58 ; same as xsnt1, identical stages
xsnf3 vn3 nfix vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.9 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; same as xsnf1, identical stages
xstop3 n3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static hold only
xcb3_0 n3 bank3_0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 ; same as xcb1_0, identical stages
xsw3_0 bank3_0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xsw1_0, identical stages
xph3_0 bank3_0 level0 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same as xph1_0, identical stages
xcb3_1 n3 bank3_1 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=2 ; same as xcb1_1, identical stages
xsw3_1 bank3_1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; same as xsw1_1, identical stages
xph3_1 bank3_1 level1 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same as xph1_1, identical stages
xcb3_2 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=4 ; same as xcb1_2, identical stages
xsw3_2 bank3_2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; same as xsw1_2, identical stages
xph3_2 bank3_2 level2 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same as xph1_2, identical stages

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
.ends ring
