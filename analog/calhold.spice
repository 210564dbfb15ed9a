.subckt calhold_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; decoder speed is not critical
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum for static logic
.ends calhold_inv

.subckt calhold_nand2 vdd vss a b y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
.ends calhold_nand2

.subckt calhold_nand3 vdd vss a b c y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three in series
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three in series
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three in series
.ends calhold_nand3

.subckt calhold_nand4 vdd vss a b c d y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matches the inverter
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four in series
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four in series
xmnc n2 c n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four in series
xmnd n3 d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four in series
.ends calhold_nand4

.subckt calhold_nor3 vdd vss a b c y
xmpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; three in series
xmpb n2 b n1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; three in series
xmpc y c n2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; three in series
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum for static logic
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum for static logic
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum for static logic
.ends calhold_nor3

.subckt calhold_tgate vdd vss a b on onb wn=2 wp=4
xmn a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; minimum length for low resistance
xmp a onb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; twice the nfet for mobility
.ends calhold_tgate

.subckt calhold_ladder_fast vdd vss en enb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
xmtop n64 enb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 as=58 ad=58 ps=400.6 pd=400.6 ; about 15 ohm against 8 kohm
xmbot n0 en vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 as=23.2 ad=23.2 ps=160.6 pd=160.6 ; as the top switch, so the error is split between the ends
xr0 n1 n0 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr0p n1 n0 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr1 n2 n1 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr1p n2 n1 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr2 n3 n2 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr2p n3 n2 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr3 n4 n3 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr3p n4 n3 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr4 n5 n4 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr4p n5 n4 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr5 n6 n5 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr5p n6 n5 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr6 n7 n6 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr6p n7 n6 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr7 n8 n7 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr7p n8 n7 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr8 n9 n8 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr8p n9 n8 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr9 n10 n9 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr9p n10 n9 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr10 n11 n10 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr10p n11 n10 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr11 n12 n11 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr11p n12 n11 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr12 n13 n12 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr12p n13 n12 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr13 n14 n13 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr13p n14 n13 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr14 n15 n14 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr14p n15 n14 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr15 t0 n15 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr15p t0 n15 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr16 t1 t0 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr16p t1 t0 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr17 t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr17p t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr18 t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr18p t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr19 t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr19p t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr20 t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr20p t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr21 t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr21p t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr22 t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr22p t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr23 t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr23p t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr24 t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr24p t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr25 t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr25p t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr26 t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr26p t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr27 t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr27p t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr28 t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr28p t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr29 t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr29p t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr30 t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr30p t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr31 t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr31p t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr32 t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr32p t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr33 t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr33p t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr34 t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr34p t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr35 t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr35p t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr36 t21 t20 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr36p t21 t20 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr37 t22 t21 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr37p t22 t21 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr38 t23 t22 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr38p t23 t22 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr39 t24 t23 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr39p t24 t23 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr40 t25 t24 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr40p t25 t24 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr41 t26 t25 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr41p t26 t25 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr42 t27 t26 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr42p t27 t26 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr43 t28 t27 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr43p t28 t27 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr44 t29 t28 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr44p t29 t28 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr45 t30 t29 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr45p t30 t29 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr46 t31 t30 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr46p t31 t30 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr47 n48 t31 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr47p n48 t31 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr48 n49 n48 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr48p n49 n48 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr49 n50 n49 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr49p n50 n49 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr50 n51 n50 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr50p n51 n50 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr51 n52 n51 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr51p n52 n51 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr52 n53 n52 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr52p n53 n52 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr53 n54 n53 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr53p n54 n53 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr54 n55 n54 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr54p n55 n54 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr55 n56 n55 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr55p n56 n55 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr56 n57 n56 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr56p n57 n56 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr57 n58 n57 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr57p n58 n57 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr58 n59 n58 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr58p n59 n58 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr59 n60 n59 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr59p n60 n59 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr60 n61 n60 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr60p n61 n60 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr61 n62 n61 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr61p n62 n61 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr62 n63 n62 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr62p n63 n62 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
xr63 n64 n63 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr63p n64 n63 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; halves the segment
.ends calhold_ladder_fast

.subckt calhold_ladder vdd vss en enb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
xmtop n64 enb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 as=29 ad=29 ps=200.6 pd=200.6 ; about 30 ohm against 16 kohm
xmbot n0 en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; as the top switch, so the error is split between the ends
xr0 n1 n0 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr1 n2 n1 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr2 n3 n2 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr3 n4 n3 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr4 n5 n4 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr5 n6 n5 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr6 n7 n6 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr7 n8 n7 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr8 n9 n8 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr9 n10 n9 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr10 n11 n10 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr11 n12 n11 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr12 n13 n12 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr13 n14 n13 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr14 n15 n14 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr15 t0 n15 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr16 t1 t0 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr17 t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr18 t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr19 t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr20 t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr21 t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr22 t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr23 t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr24 t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr25 t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr26 t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr27 t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr28 t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr29 t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr30 t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr31 t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr32 t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr33 t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr34 t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr35 t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr36 t21 t20 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr37 t22 t21 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr38 t23 t22 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr39 t24 t23 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr40 t25 t24 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr41 t26 t25 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr42 t27 t26 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr43 t28 t27 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr44 t29 t28 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr45 t30 t29 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr46 t31 t30 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr47 n48 t31 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr48 n49 n48 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr49 n50 n49 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr50 n51 n50 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr51 n52 n51 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr52 n53 n52 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr53 n54 n53 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr54 n55 n54 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr55 n56 n55 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr56 n57 n56 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr57 n58 n57 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr58 n59 n58 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr59 n60 n59 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr60 n61 n60 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr61 n62 n61 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr62 n63 n62 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
xr63 n64 n63 vss sky130_fd_pr__res_high_po w=5.73 l=3 ; 250 ohm, wide and long for matching
.ends calhold_ladder


.subckt calhold_mux vdd vss en s0 s1 s2 s3 s4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 out wfirst=3 wsecond=3
* SELECT INVERSION
xis0 vdd vss s0 sb0 calhold_inv
xis1 vdd vss s1 sb1 calhold_inv
xis2 vdd vss s2 sb2 calhold_inv
xis3 vdd vss s3 sb3 calhold_inv
xis4 vdd vss s4 sb4 calhold_inv
* LOW DECODE
xnl0 vdd vss sb0 sb1 lb0 calhold_nand2
xil0 vdd vss lb0 l0 calhold_inv
xnl1 vdd vss s0 sb1 lb1 calhold_nand2
xil1 vdd vss lb1 l1 calhold_inv
xnl2 vdd vss sb0 s1 lb2 calhold_nand2
xil2 vdd vss lb2 l2 calhold_inv
xnl3 vdd vss s0 s1 lb3 calhold_nand2
xil3 vdd vss lb3 l3 calhold_inv
* HIGH DECODE, GATED BY EN
xnh0 vdd vss sb2 sb3 sb4 en hb0 calhold_nand4
xih0 vdd vss hb0 h0 calhold_inv
xnh1 vdd vss s2 sb3 sb4 en hb1 calhold_nand4
xih1 vdd vss hb1 h1 calhold_inv
xnh2 vdd vss sb2 s3 sb4 en hb2 calhold_nand4
xih2 vdd vss hb2 h2 calhold_inv
xnh3 vdd vss s2 s3 sb4 en hb3 calhold_nand4
xih3 vdd vss hb3 h3 calhold_inv
xnh4 vdd vss sb2 sb3 s4 en hb4 calhold_nand4
xih4 vdd vss hb4 h4 calhold_inv
xnh5 vdd vss s2 sb3 s4 en hb5 calhold_nand4
xih5 vdd vss hb5 h5 calhold_inv
xnh6 vdd vss sb2 s3 s4 en hb6 calhold_nand4
xih6 vdd vss hb6 h6 calhold_inv
xnh7 vdd vss s2 s3 s4 en hb7 calhold_nand4
xih7 vdd vss hb7 h7 calhold_inv
* FIRST RANK
xf0 vdd vss t0 g0 l0 lb0 calhold_tgate wn={wfirst} wp={2*wfirst}
xf1 vdd vss t1 g0 l1 lb1 calhold_tgate wn={wfirst} wp={2*wfirst}
xf2 vdd vss t2 g0 l2 lb2 calhold_tgate wn={wfirst} wp={2*wfirst}
xf3 vdd vss t3 g0 l3 lb3 calhold_tgate wn={wfirst} wp={2*wfirst}
xf4 vdd vss t4 g1 l0 lb0 calhold_tgate wn={wfirst} wp={2*wfirst}
xf5 vdd vss t5 g1 l1 lb1 calhold_tgate wn={wfirst} wp={2*wfirst}
xf6 vdd vss t6 g1 l2 lb2 calhold_tgate wn={wfirst} wp={2*wfirst}
xf7 vdd vss t7 g1 l3 lb3 calhold_tgate wn={wfirst} wp={2*wfirst}
xf8 vdd vss t8 g2 l0 lb0 calhold_tgate wn={wfirst} wp={2*wfirst}
xf9 vdd vss t9 g2 l1 lb1 calhold_tgate wn={wfirst} wp={2*wfirst}
xf10 vdd vss t10 g2 l2 lb2 calhold_tgate wn={wfirst} wp={2*wfirst}
xf11 vdd vss t11 g2 l3 lb3 calhold_tgate wn={wfirst} wp={2*wfirst}
xf12 vdd vss t12 g3 l0 lb0 calhold_tgate wn={wfirst} wp={2*wfirst}
xf13 vdd vss t13 g3 l1 lb1 calhold_tgate wn={wfirst} wp={2*wfirst}
xf14 vdd vss t14 g3 l2 lb2 calhold_tgate wn={wfirst} wp={2*wfirst}
xf15 vdd vss t15 g3 l3 lb3 calhold_tgate wn={wfirst} wp={2*wfirst}
xf16 vdd vss t16 g4 l0 lb0 calhold_tgate wn={wfirst} wp={2*wfirst}
xf17 vdd vss t17 g4 l1 lb1 calhold_tgate wn={wfirst} wp={2*wfirst}
xf18 vdd vss t18 g4 l2 lb2 calhold_tgate wn={wfirst} wp={2*wfirst}
xf19 vdd vss t19 g4 l3 lb3 calhold_tgate wn={wfirst} wp={2*wfirst}
xf20 vdd vss t20 g5 l0 lb0 calhold_tgate wn={wfirst} wp={2*wfirst}
xf21 vdd vss t21 g5 l1 lb1 calhold_tgate wn={wfirst} wp={2*wfirst}
xf22 vdd vss t22 g5 l2 lb2 calhold_tgate wn={wfirst} wp={2*wfirst}
xf23 vdd vss t23 g5 l3 lb3 calhold_tgate wn={wfirst} wp={2*wfirst}
xf24 vdd vss t24 g6 l0 lb0 calhold_tgate wn={wfirst} wp={2*wfirst}
xf25 vdd vss t25 g6 l1 lb1 calhold_tgate wn={wfirst} wp={2*wfirst}
xf26 vdd vss t26 g6 l2 lb2 calhold_tgate wn={wfirst} wp={2*wfirst}
xf27 vdd vss t27 g6 l3 lb3 calhold_tgate wn={wfirst} wp={2*wfirst}
xf28 vdd vss t28 g7 l0 lb0 calhold_tgate wn={wfirst} wp={2*wfirst}
xf29 vdd vss t29 g7 l1 lb1 calhold_tgate wn={wfirst} wp={2*wfirst}
xf30 vdd vss t30 g7 l2 lb2 calhold_tgate wn={wfirst} wp={2*wfirst}
xf31 vdd vss t31 g7 l3 lb3 calhold_tgate wn={wfirst} wp={2*wfirst}
* SECOND RANK
xs0 vdd vss g0 out h0 hb0 calhold_tgate wn={wsecond} wp={2*wsecond}
cw_g0 g0 vss 2f ; wire estimate
xs1 vdd vss g1 out h1 hb1 calhold_tgate wn={wsecond} wp={2*wsecond}
cw_g1 g1 vss 2f ; wire estimate
xs2 vdd vss g2 out h2 hb2 calhold_tgate wn={wsecond} wp={2*wsecond}
cw_g2 g2 vss 2f ; wire estimate
xs3 vdd vss g3 out h3 hb3 calhold_tgate wn={wsecond} wp={2*wsecond}
cw_g3 g3 vss 2f ; wire estimate
xs4 vdd vss g4 out h4 hb4 calhold_tgate wn={wsecond} wp={2*wsecond}
cw_g4 g4 vss 2f ; wire estimate
xs5 vdd vss g5 out h5 hb5 calhold_tgate wn={wsecond} wp={2*wsecond}
cw_g5 g5 vss 2f ; wire estimate
xs6 vdd vss g6 out h6 hb6 calhold_tgate wn={wsecond} wp={2*wsecond}
cw_g6 g6 vss 2f ; wire estimate
xs7 vdd vss g7 out h7 hb7 calhold_tgate wn={wsecond} wp={2*wsecond}
cw_g7 g7 vss 2f ; wire estimate
cw_out out vss 5f ; wire estimate
.ends calhold_mux

* The ring's side (enable, ladder A, its mux and the hold switch) is a subcircuit of its own, so that a
* reading of the held ring can be simulated without the precharge side.
.subckt calhold_ring vdd vss hold pre fdc_en tap0 tap1 tap2 tap3 tap4 vctrl vtune en enb

* LADDER ENABLE
xnor vdd vss fdc_en hold pre enb calhold_nor3
xien vdd vss enb en calhold_inv
xihold vdd vss hold holdb calhold_inv

* RING INPUT LADDER
xla vdd vss en enb ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 ta16 ta17 ta18 ta19 ta20 ta21 ta22 ta23 ta24 ta25 ta26 ta27 ta28 ta29 ta30 ta31 calhold_ladder_fast ; 8 kohm, a 2 kohm source at the middle for 20 ns settling
xma vdd vss hold tap0 tap1 tap2 tap3 tap4 ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 ta16 ta17 ta18 ta19 ta20 ta21 ta22 ta23 ta24 ta25 ta26 ta27 ta28 ta29 ta30 ta31 vtune calhold_mux wfirst=6 wsecond=8 ; two switches near mid-rail, about 1.2 kohm each at ss and 1.71 V

* HOLD SWITCH, THE TAP SIDE IS THE MUX'S OWN SECOND RANK
xhctl vdd vss vctrl vtune holdb hold calhold_tgate wn=4 wp=8 ; about 0.5 kohm, 3 fF of channel charge
cw_vtune vtune vss 5f ; wire estimate
cw_enb enb vss 2f ; wire estimate

.ends calhold_ring

.subckt calhold vdd vss hold pre fdc_en tap0 tap1 tap2 tap3 tap4 pre_tap0 pre_tap1 pre_tap2 pre_tap3 pre_tap4 vctrl c1 vtune

* RING SIDE
xring vdd vss hold pre fdc_en tap0 tap1 tap2 tap3 tap4 vctrl vtune en enb calhold_ring
xipre vdd vss pre preb calhold_inv

* FILTER PRECHARGE LADDER
xlb vdd vss en enb tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 calhold_ladder ; 16 kohm, the filter settles in about 1 us
xmb vdd vss pre pre_tap0 pre_tap1 pre_tap2 pre_tap3 pre_tap4 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 mtb calhold_mux wfirst=3 wsecond=3 ; small beside the ladder's source resistance

* PRECHARGE SWITCHES
xpctl vdd vss mtb vctrl pre preb calhold_tgate wn=4 wp=8 ; C2 only
xpc1 vdd vss mtb c1 pre preb calhold_tgate wn=8 wp=16 ; C1, under 10% of the ladder's source
cw_mtb mtb vss 3f ; wire estimate

.ends calhold
