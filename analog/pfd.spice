.subckt pfd_inv vdd vss a y wn=0.42 wp=0.84 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set per use, default twice the nfet
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set per use, default minimum width
.ends pfd_inv

.subckt pfd_nand2 vdd vss a b y wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; parallel pull-up, width set per use
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; same as xpa, the other input
xna y a nab vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; two in series, so double width
xnb nab b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; same as xna, the other input
.ends pfd_nand2

.subckt pfd_nand3 vdd vss a b c y wn=1.26 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; parallel pull-up, width set per use
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; same as xpa, another input
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; same as xpa, another input
xna y a nab vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; three in series, so triple width
xnb nab b nbc vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; same as xna, another input
xnc nbc c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; same as xna, another input
.ends pfd_nand3

.subckt pfd_nor2 vdd vss a b y wn=0.42 wp=1.68
xpa pab a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; two in series, so double width
xpb y b pab vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; same as xpa, the other input
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; parallel pull-down, minimum width by default
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; same as xna, the other input
.ends pfd_nor2

.subckt pfd_tgate vdd vss a y on onb wn=0.42 wp=0.84
xn a on y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; pass nfet, width set per use
xp a onb y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; twice the nfet for balanced conduction
.ends pfd_tgate

.subckt pfd_flop vdd vss clk rst rstb en en_b q qb
xparm arm rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series gates keep reset and arming from fighting
xpen arm_en en_b arm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xparm, second in the stack
xpa a clk arm_en vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xparm, last in the stack
xna a rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; reset pulls node a low quickly
xnaen a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static disable only
xnclk qb clk stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; stack sized for a fast clock-to-qb edge
xnarm stack a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; same as xnclk, the stack's other half
xprst qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; strong reset pull-up sets the reset pulse end
xpdis qb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; pfd_en low holds qb high
xpkeep qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper, long channel
xnkeep qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper, long channel
xq vdd vss qb q pfd_inv wn=0.84 wp=1.68
cw_a a vss 0.5f ; wire estimate
cw_stack stack vss 0.3f ; wire estimate
cw_qb qb vss 1f ; wire estimate
.ends pfd_flop

.subckt pfd vdd vss ref div pfd_en up upb dn dnb phase_big

* FLIP-FLOPS
xflop_up vdd vss ref rst rstb pfd_en en_b q_up qb_up pfd_flop
xflop_dn vdd vss div rst rstb pfd_en en_b q_dn qb_dn pfd_flop
xdiv_load vdd vss div div_load pfd_inv ; matches the ref chain's load on the ref input
cw_ql div_load vss 0.5f ; wire estimate

* OUTPUT DRIVERS
* The up pair drives pmos switches, which turn on near 0.2 V, and the down pair drives nmos switches,
* which turn on near VDD - 0.35 V. Weak pull-ups make up/upb cross low and weak pull-downs make dn/dnb
* cross high, so each dummy switch lets go only after its output switch has taken the current.
xtg_up vdd vss qb_up qt_up vdd vss pfd_tgate wn=0.84 wp=1.68 ; stands in for one inverter delay so UP lines up with UPB
xup vdd vss qt_up up pfd_inv wn=3 wp=1 ; weak pull-up
xupb vdd vss q_up upb pfd_inv wn=3 wp=2 ; pull-up half the pull-down, which ends UP as early as DN
xtg_dn vdd vss qb_dn qt_dn vdd vss pfd_tgate wn=0.84 wp=1.68
xdn vdd vss qt_dn dn pfd_inv wn=0.6 wp=6 ; weak pull-down
xdnb vdd vss q_dn dnb pfd_inv wn=0.6 wp=6 ; weak pull-down
cw_qt_up qt_up vss 0.5f ; wire estimate
cw_qt_dn qt_dn vss 0.5f ; wire estimate
cw_q_up q_up vss 1f ; wire estimate
cw_q_dn q_dn vss 1f ; wire estimate

* RESET AND DELAY
xboth1 vdd vss qb_up qb_dn rst pfd_nor2 wn=0.84 wp=3.36 ; two halves with swapped inputs load qb_up and qb_dn alike
xboth2 vdd vss qb_dn qb_up rst pfd_nor2 wn=0.84 wp=3.36
xdelay vdd vss rst rstb pfd_inv wn=1.5 wp=3 ; rst disarms the stack before rstb pulls qb up
xen_b vdd vss pfd_en en_b pfd_inv
cw_rstb rstb vss 2f ; wire estimate
cw_rst rst vss 2f ; wire estimate

* PULSE WIDTH DETECTOR
xany1 vdd vss qb_up qb_dn any pfd_nand2 wn=0.42 wp=0.42 ; swapped halves as in the reset gate
xany2 vdd vss qb_dn qb_up any pfd_nand2 wn=0.42 wp=0.42
xany_b vdd vss any any_b pfd_inv
xpwide wide_top any_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small, the resistor sets the charge time
xrwide wide_top wide vss sky130_fd_pr__res_high_po w=0.35 l=40 ; about 40 kohm, sets the 1 ns width
xcwide wide vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 32 fF
xnwide wide any_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fast discharge between pulses
xwide1 vdd vss wide wide1 pfd_inv
xwide2 vdd vss wide1 wide2 pfd_inv
xwide3 vdd vss wide2 setb pfd_inv

* LOCK WINDOW LATCH
xlatch_set vdd vss setb latch_b latch pfd_nand2
xlatch_clr vdd vss clearb latch pfd_en latch_b pfd_nand3 ; pfd_en low clears the latch
cw_latch latch vss 0.5f ; wire estimate

* CLEAR PULSE ON FALLING REF
xref1 vdd vss ref ref1 pfd_inv
xref2 vdd vss ref1 ref2 pfd_inv
xref3 vdd vss ref2 ref3 pfd_inv
xref4 vdd vss ref3 ref4 pfd_inv
xref5 vdd vss ref4 ref5 pfd_inv
xref6 vdd vss ref5 ref6 pfd_inv
xclear vdd vss ref3 ref6 clearb pfd_nand2 ; clears two gates after the flag flop has closed

* FLAG FLOP ON FALLING REF
xtg_m_in vdd vss latch master ref2 ref1 pfd_tgate
xm1 vdd vss master master_b pfd_inv
xm2 vdd vss master_b master_fb pfd_inv wn=0.42 wp=0.42 l=0.3
xtg_m_fb vdd vss master_fb master ref1 ref2 pfd_tgate
xtg_s_in vdd vss master_b slave ref1 ref2 pfd_tgate
xs1 vdd vss slave slave_b pfd_inv
xs2 vdd vss slave_b slave_fb pfd_inv wn=0.42 wp=0.42 l=0.3
xtg_s_fb vdd vss slave_fb slave ref2 ref1 pfd_tgate
xflag vdd vss slave phase_big pfd_inv wn=0.84 wp=1.68
cw_master master vss 0.5f ; wire estimate
cw_slave slave vss 0.5f ; wire estimate
.ends pfd
