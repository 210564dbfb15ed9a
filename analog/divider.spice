.subckt divider_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice the nfet for equal edges
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
.ends

.subckt divider_bufw vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; fanout of about twelve gates
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; fanout of about twelve gates
.ends

.subckt divider_buf vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; fanout of six to eight gates
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fanout of six to eight gates
.ends

.subckt divider_delay vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long channel holds mod past the sampling edge
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long channel holds mod past the sampling edge
.ends

.subckt divider_nand2 vdd vss a b y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmna y a x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
xmnb x1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
.ends

.subckt divider_nand3 vdd vss a b c y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmna y a x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; three in series
xmnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; three in series
xmnc x2 c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; three in series
.ends

.subckt divider_nand4 vdd vss a b c d y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmna y a x1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; four in series
xmnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; four in series
xmnc x2 c x3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; four in series
xmnd x3 d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; four in series
.ends

.subckt divider_nand4w vdd vss a b c d y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; drives the five select pfets
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; drives the five select pfets
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; drives the five select pfets
xmpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; drives the five select pfets
xmna y a x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four in series
xmnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four in series
xmnc x2 c x3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four in series
xmnd x3 d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four in series
.ends

.subckt divider_nand5 vdd vss a b c d e y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmpe y e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; matches the inverter pull-up
xmna y a x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; five in series
xmnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; five in series
xmnc x2 c x3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; five in series
xmnd x3 d x4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; five in series
xmne x4 e vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; five in series
.ends

.subckt divider_nor2 vdd vss a b y
xmpa x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; two in series
xmpb y b x1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; two in series
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
.ends

.subckt divider_nor3 vdd vss a b c y
xmpa x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three in series
xmpb x2 b x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three in series
xmpc y c x2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three in series
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
.ends

.subckt divider_nor4 vdd vss a b c d y
xmpa x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; four in series
xmpb x2 b x1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; four in series
xmpc x3 c x2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; four in series
xmpd y d x3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; four in series
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
.ends

.subckt divider_mux2 vdd vss s sb d1 d0 y
xmn1 y s d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmp1 y sb d1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; balances the nfet
xmn0 y sb d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmp0 y s d0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; balances the nfet
.ends

.subckt divider_mux2w vdd vss s sb d1 d0 y
xmn1 y s d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; wide, drives a flip-flop input within the period
xmp1 y sb d1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; balances the nfet
xmn0 y sb d0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; wide, drives a flip-flop input within the period
xmp0 y s d0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; balances the nfet
.ends

.subckt divider_output vdd vss carry div_out
* The phase detector's bench drives its div input through this same stage.
xmpo1 divn carry vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; fanout of four
xmno1 divn carry vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fanout of four
xmpo2 div_out divn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; drives the PFD, FDC and logic wiring
xmno2 div_out divn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; drives the PFD, FDC and logic wiring
cw_divn divn vss 1f ; wire estimate
.ends

* The nine-transistor TSPC flip-flop samples on the rising edge of ck and gives qb, the inverse of its
* input. Its input stage carries the logic in front of it.

.subckt divider_ff_reset vdd vss ck d enb qb
xmp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up sets the setup time
xmp2 a ck x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up sets the setup time
xmn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge in half a period at 2 GHz
xmn2 b a x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast discharge keeps the qb dip small
xmn3 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast discharge keeps the qb dip small
xmp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives eight reset gates
xmn4 qb ck x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; weaker than the b discharge so that qb dips little
xmn5 x3 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; weaker than the b discharge so that qb dips little
xmnh qb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds the counter in reset while en is low
xmna qb d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; asserts reset at once, also at power-up
cw_qb qb vss 2f ; wire estimate
.ends

.subckt divider_ff_count vdd vss ck d rstb en qb
* INPUT STAGE, D AND NOT RESET
xmp2 a ck x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up sets the setup time
xmp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up sets the setup time
xmp1r x1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; loads zero in reset
xmn1 a d xr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
xmn1r xr rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
* PRECHARGE AND OUTPUT
xmp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge in half a period at 2 GHz
xmn2 b a x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; faster than the qb pull-down so that qb dips little
xmn3 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; faster than the qb pull-down so that qb dips little
xmp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; drives the output buffer and three decode gates
xmn4 qb ck x3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives the output buffer and three decode gates
xmn5 x3 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives the output buffer and three decode gates
xmph qb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds qb high with en low, so nothing floats
cw_qb qb vss 0.5f ; wire estimate
.ends

.subckt divider_ff_carry vdd vss ck rstb eq q fallb en qb
* INPUT STAGE, NOT RESET AND (EQ OR Q AND NOT FALL)
xmpc a ck x1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; three in series on the slowest pull-up
xmpr x1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clears the carry in reset
xmpe x1 eq x4 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; three in series on the slowest pull-up
xmpq x4 q vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; three in series on the slowest pull-up
xmpf x4 fallb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; three in series on the slowest pull-up
xmnr a rstb x5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; three in series
xmne x5 eq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
xmnq x5 q x6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; three in series
xmnf x6 fallb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; three in series
* PRECHARGE AND OUTPUT
xmp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge in half a period at 2 GHz
xmn2 b a x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast discharge keeps the qb dip small
xmn3 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast discharge keeps the qb dip small
xmp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives the output inverter
xmn4 qb ck x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; weaker than the b discharge so that qb dips little
xmn5 x3 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; weaker than the b discharge so that qb dips little
xmph qb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds the carry low with en low
cw_qb qb vss 0.5f ; wire estimate
.ends

.subckt divider_ff_delay vdd vss ck d holdb hold qb
* qb is held at the level of a low carry while the divider is reset or off, high in the first stage of the
* delay and low in the second. The other hold device of each stage has its gate tied off.
xmp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; input stack, a whole period to settle
xmp2 a ck x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; input stack, a whole period to settle
xmn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; precharge in half a period at 2 GHz
xmn2 b a x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; faster than the qb pull-down so that qb dips little
xmn3 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; faster than the qb pull-down so that qb dips little
xmp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives one small gate
xmn4 qb ck x3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; weaker than the b discharge so that qb dips little
xmn5 x3 b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; weaker than the b discharge so that qb dips little
xmph qb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds qb high, first stage only
xmnh qb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds qb low, second stage only
cw_qb qb vss 0.5f ; wire estimate
.ends

* The counter Q is loaded with mod at Q = 1 and counts down. The carry rises as Q reaches nhalf + 3 and
* falls as Q reaches 3, so mod is latched three ring periods after the fall. The rise is decoded one count
* ahead (Q = nhalf + 4), or from mod itself where the carry must rise at the load (mod = nhalf + 3). Reset
* clears Q, and from Q = 0 the counter loads nhalf + 3. The reset flip-flop takes the release on the first
* ring edge, so the first carry rises on the second.
*
* The logic gets its own clock, clk_div, the carry delayed by two flip-flops on ck. It rises two ring
* periods after the carry, once the quantizer has decided, and the logic registers y and the next modulus
* on that edge. From the ring edge that launches it to the latch there remain nhalf + 1 ring periods, 7 at
* N = 12, which is 5.38 ns at 1.3 GHz. Less the late clock's own 0.45 ns at ss_hot and the modulus set-up of
* 1 ns, the logic keeps 3.9 ns. A modulus register in the TSPC logic was not chosen because the adder and the
* y decode would then be transistor logic of their own, to be verified at every corner beside the counter.

.subckt divider vdd vss en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out clk_div

* CLOCK GATE AND DRIVER
xmpc1 cka osc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; small, sets the load on osc
xmpc2 cka en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; matches the osc pull-up
xmnc1 cka osc xc vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; small, sets the load on osc
xmnc2 xc en vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; two in series
xmpc3 ck cka vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; nine flip-flop clocks, about 55 fF
xmnc3 ck cka vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; nine flip-flop clocks, about 55 fF
cw_cka cka vss 1f ; wire estimate
cw_ck ck vss 5f ; wire estimate
xenb vdd vss en enb divider_inv

* MODULUS INPUTS
* The delay is deliberate. A mod change that comes with the loading edge reaches the counter after that
* edge, so the old modulus is loaded whole and 01111 to 10000 never reads as 11111.
xmodd0 vdd vss mod0 modn0 divider_delay
xmodb0 vdd vss modn0 m0 divider_inv
xmodd1 vdd vss mod1 modn1 divider_delay
xmodb1 vdd vss modn1 m1 divider_inv
xmodd2 vdd vss mod2 modn2 divider_delay
xmodb2 vdd vss modn2 m2 divider_inv
xmodd3 vdd vss mod3 modn3 divider_delay
xmodb3 vdd vss modn3 m3 divider_inv
xmodd4 vdd vss mod4 modn4 divider_delay
xmodb4 vdd vss modn4 m4 divider_inv

* NHALF PLUS 3
xh0b vdd vss nhalf0 h0b divider_inv
xh1b vdd vss nhalf1 h1b divider_inv
xh2b vdd vss nhalf2 h2b divider_inv
xh3b vdd vss nhalf3 h3b divider_inv
xt1 vdd vss nhalf0 h0b nhalf1 h1b t1 divider_mux2
xt1b vdd vss t1 t1b divider_inv
xc2b vdd vss nhalf1 nhalf0 c2b divider_nor2
xc2 vdd vss c2b c2 divider_inv
xt2 vdd vss c2 c2b h2b nhalf2 t2 divider_mux2
xt2b vdd vss t2 t2b divider_inv
xc3b vdd vss nhalf2 c2 c3b divider_nand2
xc3 vdd vss c3b c3 divider_inv
xt3 vdd vss c3 c3b h3b nhalf3 t3 divider_mux2
xt3b vdd vss t3 t3b divider_inv
xt4b vdd vss nhalf3 c3 t4b divider_nand2
xt4 vdd vss t4b t4 divider_inv

* FLIP-FLOPS
xffr vdd vss ck div_rst enb rstb divider_ff_reset
xff0 vdd vss ck d0 rstb en qb0 divider_ff_count
xff1 vdd vss ck d1 rstb en qb1 divider_ff_count
xff2 vdd vss ck d2 rstb en qb2 divider_ff_count
xff3 vdd vss ck d3 rstb en qb3 divider_ff_count
xff4 vdd vss ck d4 rstb en qb4 divider_ff_count
xq0 vdd vss qb0 q0 divider_bufw
xq1 vdd vss qb1 q1 divider_bufw
xq2 vdd vss qb2 q2 divider_bufw
xq3 vdd vss qb3 q3 divider_bufw
xq4 vdd vss qb4 q4 divider_bufw
xqn0 vdd vss q0 qn0 divider_bufw
xqn1 vdd vss q1 qn1 divider_buf
xqn2 vdd vss q2 qn2 divider_buf
xqn3 vdd vss q3 qn3 divider_buf
xqn4 vdd vss q4 qn4 divider_buf
cw_q0 q0 vss 1f ; wire estimate
cw_q1 q1 vss 1f ; wire estimate
cw_q2 q2 vss 1f ; wire estimate
cw_q3 q3 vss 1f ; wire estimate
cw_q4 q4 vss 1f ; wire estimate
cw_qn0 qn0 vss 1f ; wire estimate
cw_qn1 qn1 vss 0.5f ; wire estimate
cw_qn2 qn2 vss 0.5f ; wire estimate
cw_qn3 qn3 vss 0.5f ; wire estimate
cw_qn4 qn4 vss 0.5f ; wire estimate

* LOAD AT Q = 1, OR AT Q = 0 AFTER RESET
xtcb vdd vss qb4 qb3 qb2 qb1 tcb divider_nand4w
xtc vdd vss tcb tc divider_buf
cw_tc tc vss 1f ; wire estimate

* DECREMENT
xz2 vdd vss q1 q0 z2 divider_nor2
xz2b vdd vss qb1 qb0 z2b divider_nand2
xz3 vdd vss q2 q1 q0 z3 divider_nor3
xz3b vdd vss qb2 qb1 qb0 z3b divider_nand3
xz4 vdd vss q3 q2 q1 q0 z4 divider_nor4
xz4b vdd vss qb3 qb2 qb1 qb0 z4b divider_nand4
xdec1 vdd vss q0 qn0 q1 qn1 dec1 divider_mux2w
xdec2 vdd vss z2 z2b qn2 q2 dec2 divider_mux2w
xdec3 vdd vss z3 z3b qn3 q3 dec3 divider_mux2w
xdec4 vdd vss z4 z4b qn4 q4 dec4 divider_mux2w

* NEXT STATE
xload0 vdd vss q0 qn0 m0 h0b load0 divider_mux2
xload1 vdd vss q0 qn0 m1 t1 load1 divider_mux2
xload2 vdd vss q0 qn0 m2 t2 load2 divider_mux2
xload3 vdd vss q0 qn0 m3 t3 load3 divider_mux2
xload4 vdd vss q0 qn0 m4 t4 load4 divider_mux2
xd0 vdd vss tc tcb load0 qn0 d0 divider_mux2w
xd1 vdd vss tc tcb load1 dec1 d1 divider_mux2w
xd2 vdd vss tc tcb load2 dec2 d2 divider_mux2w
xd3 vdd vss tc tcb load3 dec3 d3 divider_mux2w
xd4 vdd vss tc tcb load4 dec4 d4 divider_mux2w

* NHALF PLUS 4
xs3 vdd vss nhalf2 h2b h3b nhalf3 s3 divider_mux2
xs3b vdd vss s3 s3b divider_inv
xs4b vdd vss nhalf3 nhalf2 s4b divider_nand2
xs4 vdd vss s4b s4 divider_inv

* COUNT EQUALS NHALF PLUS 4
xeqq0 vdd vss nhalf0 h0b q0 qn0 eqq0 divider_mux2w
xeqq1 vdd vss nhalf1 h1b q1 qn1 eqq1 divider_mux2w
xeqq2 vdd vss h2b nhalf2 q2 qn2 eqq2 divider_mux2w
xeqq3 vdd vss s3 s3b q3 qn3 eqq3 divider_mux2w
xeqq4 vdd vss s4 s4b q4 qn4 eqq4 divider_mux2w
xeqqa vdd vss eqq0 eqq1 eqq2 eqqa divider_nand3
xeqqb vdd vss eqq3 eqq4 eqqb divider_nand2
xeqq vdd vss eqqa eqqb eqq divider_nor2

* MOD EQUALS NHALF PLUS 3, OR FIRST LOAD AFTER RESET
xeqm0 vdd vss h0b nhalf0 m0 modn0 eqm0 divider_mux2
xeqm1 vdd vss t1 t1b m1 modn1 eqm1 divider_mux2
xeqm2 vdd vss t2 t2b m2 modn2 eqm2 divider_mux2
xeqm3 vdd vss t3 t3b m3 modn3 eqm3 divider_mux2
xeqm4 vdd vss t4 t4b m4 modn4 eqm4 divider_mux2
xeqma vdd vss eqm0 eqm1 eqm2 eqma divider_nand3
xeqmb vdd vss eqm3 eqm4 eqmb divider_nand2
xeqm vdd vss eqma eqmb eqm divider_nor2
xeqmn vdd vss eqm eqmn divider_inv
xeql vdd vss q0 eqmn eql divider_nand2
xeq vdd vss tc tcb eql eqq eq divider_mux2w

* COUNT EQUALS 4
xfallb vdd vss qb4 qb3 q2 qb1 qb0 fallb divider_nand5

* CARRY REGISTER AND DRIVER
xffc vdd vss ck rstb eq carry fallb en carryb divider_ff_carry
xcarry vdd vss carryb carry divider_buf
xout vdd vss carry div_out divider_output
cw_carry carry vss 1f ; wire estimate

* LATE CLOCK FOR THE LOGIC
* Both stages are held by the reset, which is also low while en is low. Without the hold the bench's
* operating point left clk_div high at the start, one falling edge too many.
xrst vdd vss rstb rst divider_inv
xlate1 vdd vss ck carry rstb vss late1b divider_ff_delay
xlate2 vdd vss ck late1b vdd rst late2 divider_ff_delay
cw_rst rst vss 0.5f ; wire estimate
xlate3 vdd vss late2 late3b divider_inv
xmpl1 clk_div late3b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; drives the logic's clock tree root and wiring
xmnl1 clk_div late3b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives the logic's clock tree root and wiring
cw_late2 late2 vss 0.5f ; wire estimate
cw_late3b late3b vss 0.5f ; wire estimate
.ends
