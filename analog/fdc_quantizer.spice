.subckt fdc_quantizer_comp vdd vss enb clkb ib_fdc ref sig above
* PREAMPLIFIER, GAIN ABOUT 6, KEEPS THE LATCH'S OFFSET AND KICKBACK OFF THE HELD SAMPLE
xmpt ptail ib_fdc vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58 ; about 80 uA from 7.5 um2, light on the bias line
xmpa1 a1 ref ptail vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; 16 um2, about 1.5 mV sigma for the pair
xmpa2 a2 sig ptail vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; 16 um2, about 1.5 mV sigma for the pair
xra1 a1 vss vss sky130_fd_pr__res_high_po w=1.41 l=59 ; 14 kohm, 0.5 V drop sets the gain near 6
xra2 a2 vss vss sky130_fd_pr__res_high_po w=1.41 l=59 ; 14 kohm, 0.5 V drop sets the gain near 6
cw_a1 a1 vss 2f ; wire estimate
cw_a2 a2 vss 2f ; wire estimate
* LATCH
xmtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; fast turn-on
xmi1 x1 a2 tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 1.2 um2 at minimum length, for speed
xmi2 x2 a1 tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 1.2 um2 at minimum length, for speed
xmp1 o1 o2 x1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; latch, twice the old width
xmp2 o2 o1 x2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; latch, twice the old width
xmn1 o1 o2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; latch, twice the old width
xmn2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; latch, twice the old width
xmr1 o1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; reset
xmr2 o2 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; reset
xmr3 x1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; reset
xmr4 x2 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; reset
cw_o1 o1 vss 1f ; wire estimate
cw_o2 o2 vss 1f ; wire estimate
* NOR LATCH HOLDS THE DECISION, CLEARED WHILE OFF
xml1a h1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; three in series
xml1e h3 enb h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; three in series
xml1b hold holdb h3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; three in series
xml1f hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; clears the latch while off, so it never idles at mid-rail
xml1c hold o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; logic
xml1d hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; logic
xml2a h2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two in series
xml2b holdb hold h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two in series
xml2c holdb o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; logic
xml2d holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; logic
xmop above holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives the logic's input
xmon above holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the logic's input
.ends fdc_quantizer_comp

.subckt fdc_quantizer vdd vss fdc_en ib_fdc div_out in vr y0 y1

* REFERENCE LADDER
xmlad l72 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; about 200 ohm against 144 kohm
xr0 l1 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr1 l2 l1 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr2 l3 l2 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr3 l4 l3 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr4 l5 l4 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr5 l6 l5 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr6 l7 l6 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr7 l8 l7 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr8 l9 l8 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr9 l10 l9 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr10 l11 l10 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr11 l12 l11 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr12 l13 l12 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr13 l14 l13 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr14 vlo l14 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr15 vr vlo vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr16 vhi vr vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr17 l18 vhi vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr18 l19 l18 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr19 l20 l19 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr20 l21 l20 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr21 l22 l21 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr22 l23 l22 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr23 l24 l23 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr24 l25 l24 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr25 l26 l25 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr26 l27 l26 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr27 l28 l27 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr28 l29 l28 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr29 l30 l29 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr30 l31 l30 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr31 l32 l31 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr32 l33 l32 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr33 l34 l33 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr34 l35 l34 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr35 l36 l35 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr36 l37 l36 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr37 l38 l37 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr38 l39 l38 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr39 l40 l39 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr40 l41 l40 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr41 l42 l41 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr42 l43 l42 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr43 l44 l43 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr44 l45 l44 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr45 l46 l45 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr46 l47 l46 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr47 l48 l47 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr48 l49 l48 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr49 l50 l49 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr50 l51 l50 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr51 l52 l51 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr52 l53 l52 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr53 l54 l53 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr54 l55 l54 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr55 l56 l55 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr56 l57 l56 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr57 l58 l57 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr58 l59 l58 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr59 l60 l59 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr60 l61 l60 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr61 l62 l61 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr62 l63 l62 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr63 l64 l63 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr64 l65 l64 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr65 l66 l65 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr66 l67 l66 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr67 l68 l67 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr68 l69 l68 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr69 l70 l69 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr70 l71 l70 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xr71 l72 l71 vss sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2 kohm units, vr at 16/72 of VDD and one unit either side is VDD/72
xcvhi vhi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, as the hold capacitor
xcvlo vlo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, as the hold capacitor
xcvr vr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF against the integrator input's kick

* CLOCK, DELAYED PAST THE HOLD EDGE
xmeip enb fdc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; logic
xmein enb fdc_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; logic
xmd1p dl1 div_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; long, keeps the fast latch's decision near 0.4 ns at ff_cold
xmd1n dl1 div_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; long, keeps the fast latch's decision near 0.4 ns at ff_cold
xmd2p dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; delay past the hold edge
xmd2n dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; delay past the hold edge
xmckpa clkb dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; drives both latches' tails and resets
xmckpb clkb fdc_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; drives both latches' tails and resets
xmckna clkb dl2 ck1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; two in series
xmcknb ck1 fdc_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; two in series
cw_clkb clkb vss 3f ; wire estimate

* COMPARATORS
xclo vdd vss enb clkb ib_fdc vlo in y0 fdc_quantizer_comp
xchi vdd vss enb clkb ib_fdc vhi in y1 fdc_quantizer_comp

.ends fdc_quantizer
