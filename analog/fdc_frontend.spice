.subckt fdc_frontend_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; edge rate for the pump switches
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; edge rate for the pump switches
.ends fdc_frontend_inv

.subckt fdc_frontend_slowinv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; long, about 80 ps a stage for the pulse width
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long, about 80 ps a stage for the pulse width
cw_y y vss 2f ; wire estimate
.ends fdc_frontend_slowinv

.subckt fdc_frontend_nand2 vdd vss a b y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
.ends fdc_frontend_nand2

.subckt fdc_frontend_nand3 vdd vss a b c y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three in series
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three in series
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three in series
.ends fdc_frontend_nand3

.subckt fdc_frontend_nor2 vdd vss a b y
xmpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two in series
xmpb y b n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two in series
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; matches the inverter
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; matches the inverter
.ends fdc_frontend_nor2

* EDGE TO ACTIVE-LOW PULSE
.subckt fdc_frontend_edge vdd vss in en pulseb
xgate vdd vss in en inb fdc_frontend_nand2
xbuf vdd vss inb a fdc_frontend_inv
xd1 vdd vss a d1 fdc_frontend_slowinv
xd2 vdd vss d1 d2 fdc_frontend_slowinv
xd3 vdd vss d2 d3 fdc_frontend_slowinv
xpulse vdd vss a d3 pulseb fdc_frontend_nand2
.ends fdc_frontend_edge

.subckt fdc_frontend vdd vss fdc_en fdc_rst ib_fdc ref div_out fdc_ih0 fdc_ih1 fdc_ih2 fdc_ih3 fdc_ih4 rsti sum

* ENABLE
xien vdd vss fdc_en enb fdc_frontend_inv
xmoffp ib_fdc fdc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parks the mirrors off
xmoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parks the mirrors off

* BIAS
xmdiode ib_fdc ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; ten units of 1 uA
xmpn nbias ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 10 uA into the sink's diode
xmndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=2 as=2.726 ad=2.726 ps=19.38 pd=19.38 ; ten units less 6%, as the units sit at a lower drain voltage
cw_nbias nbias vss 2f ; wire estimate

* EDGES
xeref vdd vss ref fdc_en setb fdc_frontend_edge
xecar vdd vss div_out fdc_en clrb fdc_frontend_edge

* REFERENCE FLIP-FLOP, CLEARED WHILE OFF
xlq vdd vss setb qb q fdc_frontend_nand2
xlqb vdd vss clrb q fdc_en qb fdc_frontend_nand3
xiq vdd vss qb qon fdc_frontend_inv
xiqb vdd vss q qoff fdc_frontend_inv
cw_q q vss 1f ; wire estimate
cw_qb qb vss 1f ; wire estimate

* CARRY GATE
xgc vdd vss div_out fdc_en coff fdc_frontend_nand2
xic vdd vss coff con fdc_frontend_inv

* RESET RELEASED BY THE NEXT CARRY
xrs vdd vss fdc_rst enb rstsetb fdc_frontend_nor2
xlr vdd vss rstsetb rstb rsti fdc_frontend_nand2
xlrb vdd vss clrb rsti rstb fdc_frontend_nand2

* CODE INVERSION
xii0 vdd vss fdc_ih0 ihb0 fdc_frontend_inv
xii1 vdd vss fdc_ih1 ihb1 fdc_frontend_inv
xii2 vdd vss fdc_ih2 ihb2 fdc_frontend_inv
xii3 vdd vss fdc_ih3 ihb3 fdc_frontend_inv
xii4 vdd vss fdc_ih4 ihb4 fdc_frontend_inv

* SOURCE, IH TIMES I_UNIT WHILE Q
xmsrc0 ps0 ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 unit of 1 uA
xmsel0 ps0 ihb0 psum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmsrc1 ps1 ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 2 units of 1 uA
xmsel1 ps1 ihb1 psum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmsrc2 ps2 ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 4 units of 1 uA
xmsel2 ps2 ihb2 psum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmsrc3 ps3 ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 8 units of 1 uA
xmsel3 ps3 ihb3 psum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmsrc4 ps4 ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; 16 units of 1 uA
xmsel4 ps4 ihb4 psum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmqon sum qoff psum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; steered, so the mirror stays saturated
xmqdump dump qon psum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; steered to the dump node
cw_psum psum vss 2f ; wire estimate

* SINK, IH TIMES I_UNIT WHILE THE CARRY
xmsnk0 ns0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 unit of 1 uA
xmnsel0 ns0 fdc_ih0 nsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmsnk1 ns1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 2 units of 1 uA
xmnsel1 ns1 fdc_ih1 nsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmsnk2 ns2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 4 units of 1 uA
xmnsel2 ns2 fdc_ih2 nsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmsnk3 ns3 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 8 units of 1 uA
xmnsel3 ns3 fdc_ih3 nsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmsnk4 ns4 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; 16 units of 1 uA
xmnsel4 ns4 fdc_ih4 nsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; code switch, small drop
xmcon sum con nsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; steered, so the mirror stays saturated
xmcdump dump coff nsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; steered to the dump node
cw_nsum nsum vss 2f ; wire estimate
cw_sum sum vss 2f ; wire estimate

* DUMP NODE NEAR THE SUMMING NODE'S LEVEL
* The idle pump currents go to a clamped node a little above the summing node, so that psum and nsum
* carry little charge into the integrator when they are steered back.
xmdsrc dump ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 as=3.77 ad=3.77 ps=26.58 pd=26.58 ; 26 uA, above the largest sink current
xmdclamp dump dump vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.6 pd=160.6 ; wide, about 0.5 V from 5 to 45 uA
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF

.ends fdc_frontend
