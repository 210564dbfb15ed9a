.subckt divider_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice the nfet for equal edges
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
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
xmna y a x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; three in series, kept small for load
xmnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; three in series, kept small for load
xmnc x2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; three in series, kept small for load
.ends

.subckt divider_nor2 vdd vss a b y
xmpa x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; two in series
xmpb y b x1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; two in series
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
.ends

.subckt divider_aoi21 vdd vss a b c y
xmpa x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; two in series
xmpb x1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; two in series
xmpc y c x1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; two in series
xmna y a x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
xmnb x2 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
.ends

.subckt divider_aoi22 vdd vss a b c d y
xmpa x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static load path, not timed
xmpb x1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static load path, not timed
xmpc y c x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static load path, not timed
xmpd y d x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static load path, not timed
xmna y a x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnb x2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnc y c x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmnd x3 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
.ends

.subckt divider_aoi221 vdd vss a b c d e y
xmpa x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; three in series
xmpb x1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; three in series
xmpc x2 c x1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; three in series
xmpd x2 d x1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; three in series
xmpe y e x2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; three in series
xmna y a x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
xmnb x3 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
xmnc y c x4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
xmnd x4 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; two in series
xmne y e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
.ends

.subckt divider_delay vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long channel delays mod past the clock edge
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long channel delays mod past the clock edge
.ends

.subckt divider_mux2 vdd vss s sb d1 d0 y
xmn1 y s d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmp1 y sb d1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; balances the nfet
xmn0 y sb d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
xmp0 y s d0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; balances the nfet
.ends

.subckt divider_tspc vdd vss en ck d q qn
* INPUT STAGE
xmp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up sets the setup time
xmp2 a ck x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up sets the setup time
xmn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width
* PRECHARGE STAGE
xmp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge in half a period at 2 GHz
xmn2 b a x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast discharge keeps the qb dip small
xmn3 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; fast discharge keeps the qb dip small
* OUTPUT LATCH
xmp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives the output inverter
xmn4 qb ck x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; weaker than the b discharge so that qb dips little
xmn5 x3 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; weaker than the b discharge so that qb dips little
xmp5 qb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds qb high with en low, so q is low and nothing floats
* STATIC OUTPUTS
xmp6 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fanout of eight gates; trip point below the qb dip
xmn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; fanout of eight gates
xmp7 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; fanout of six gates
xmn7 qn q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fanout of six gates
cw_qb qb vss 0.5f ; wire estimate
.ends

.subckt divider vdd vss en osc div_rst mod0 mod1 mod2 mod3 mod4 nhalf0 nhalf1 nhalf2 nhalf3 div_out

* CLOCK GATE AND DRIVER
xmpc1 cka osc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; small, sets the load on osc
xmpc2 cka en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; matches the osc pull-up
xmnc1 cka osc xc vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; small, sets the load on osc
xmnc2 xc en vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; two in series
xmpc3 ckc cka vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; fanout of three
xmnc3 ckc cka vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fanout of three
xmpc4 ckb ckc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fanout of three
xmnc4 ckb ckc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fanout of three
xmpc5 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; ten flip-flop clocks, about 60 fF, with sharp edges
xmnc5 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; ten flip-flop clocks, about 60 fF, with sharp edges
cw_cka cka vss 0.5f ; wire estimate
cw_ckc ckc vss 0.5f ; wire estimate
cw_ckb ckb vss 1f ; wire estimate
cw_ck ck vss 6f ; wire estimate

* INPUT BUFFERS
* The mod buffers are slow on purpose. A mod change that comes with the latching osc edge reaches the
* counter after that edge, so the old modulus is loaded whole and 01111 to 10000 never reads as 11111.
xmodn0 vdd vss mod0 modn0 divider_delay
xmodp0 vdd vss modn0 modp0 divider_delay
xmodn1 vdd vss mod1 modn1 divider_delay
xmodp1 vdd vss modn1 modp1 divider_delay
xmodn2 vdd vss mod2 modn2 divider_delay
xmodp2 vdd vss modn2 modp2 divider_delay
xmodn3 vdd vss mod3 modn3 divider_delay
xmodp3 vdd vss modn3 modp3 divider_delay
xmodn4 vdd vss mod4 modn4 divider_delay
xmodp4 vdd vss modn4 modp4 divider_delay
xhalfn0 vdd vss nhalf0 hn0 divider_inv
xhalfp0 vdd vss hn0 hp0 divider_inv
xhalfn1 vdd vss nhalf1 hn1 divider_inv
xhalfp1 vdd vss hn1 hp1 divider_inv
xhalfn2 vdd vss nhalf2 hn2 divider_inv
xhalfp2 vdd vss hn2 hp2 divider_inv
xhalfn3 vdd vss nhalf3 hn3 divider_inv
xhalfp3 vdd vss hn3 hp3 divider_inv

* NHALF PLUS 3
xk3m1 vdd vss hp0 hn0 hp1 hn1 k3_1 divider_mux2
xk3m1n vdd vss hp0 hn0 hn1 hp1 k3n_1 divider_mux2
xk3c2n vdd vss hp1 hp0 k3c2n divider_nor2
xk3c2 vdd vss k3c2n k3c2 divider_inv
xk3m2 vdd vss k3c2 k3c2n hn2 hp2 k3_2 divider_mux2
xk3m2n vdd vss k3c2 k3c2n hp2 hn2 k3n_2 divider_mux2
xk3c3n vdd vss hp2 k3c2 k3c3n divider_nand2
xk3c3 vdd vss k3c3n k3c3 divider_inv
xk3m3 vdd vss k3c3 k3c3n hn3 hp3 k3_3 divider_mux2
xk3m3n vdd vss k3c3 k3c3n hp3 hn3 k3n_3 divider_mux2
xk3a4 vdd vss hp3 k3c3 k3n_4 divider_nand2
xk3i4 vdd vss k3n_4 k3_4 divider_inv

* NHALF PLUS 4
xk4m3 vdd vss hp2 hn2 hn3 hp3 k4_3 divider_mux2
xk4m3n vdd vss hp2 hn2 hp3 hn3 k4n_3 divider_mux2
xk4a4 vdd vss hp3 hp2 k4n_4 divider_nand2
xk4i4 vdd vss k4n_4 k4_4 divider_inv

* NHALF PLUS 5
xk5m1 vdd vss hp0 hn0 hn1 hp1 k5_1 divider_mux2
xk5m1n vdd vss hp0 hn0 hp1 hn1 k5n_1 divider_mux2
xk5c2n vdd vss hp1 hp0 k5c2n divider_nand2
xk5c2 vdd vss k5c2n k5c2 divider_inv
xk5m2 vdd vss k5c2 k5c2n hp2 hn2 k5_2 divider_mux2
xk5m2n vdd vss k5c2 k5c2n hn2 hp2 k5n_2 divider_mux2
xk5c3 vdd vss hn2 k5c2n k5c3 divider_nand2
xk5c3n vdd vss k5c3 k5c3n divider_inv
xk5m3 vdd vss k5c3 k5c3n hn3 hp3 k5_3 divider_mux2
xk5m3n vdd vss k5c3 k5c3n hp3 hn3 k5n_3 divider_mux2
xk5a4 vdd vss hp3 k5c3 k5n_4 divider_nand2
xk5i4 vdd vss k5n_4 k5_4 divider_inv

* FLIP-FLOPS
xffr vdd vss en ck div_rst rst rstn divider_tspc
xfft vdd vss en ck tcd tc tcn divider_tspc
xffs vdd vss en ck setd setq setqn divider_tspc
xffk vdd vss en ck keepd keep keepn divider_tspc
xffo vdd vss en ck outd outq outn divider_tspc
xffc0 vdd vss en ck cd0 q0 qn0 divider_tspc
xffc1 vdd vss en ck cd1 q1 qn1 divider_tspc
xffc2 vdd vss en ck cd2 q2 qn2 divider_tspc
xffc3 vdd vss en ck cd3 q3 qn3 divider_tspc
xffc4 vdd vss en ck cd4 q4 qn4 divider_tspc
cw_q0 q0 vss 1f ; wire estimate
cw_qn0 qn0 vss 1f ; wire estimate
cw_q1 q1 vss 1f ; wire estimate
cw_qn1 qn1 vss 1f ; wire estimate
cw_q2 q2 vss 1f ; wire estimate
cw_qn2 qn2 vss 1f ; wire estimate
cw_q3 q3 vss 1f ; wire estimate
cw_qn3 qn3 vss 1f ; wire estimate
cw_q4 q4 vss 1f ; wire estimate
cw_qn4 qn4 vss 1f ; wire estimate

* LOAD SELECT
xldn vdd vss rst tc ldn divider_nor2
xld vdd vss ldn ld divider_inv
cw_ld ld vss 1f ; wire estimate
cw_ldn ldn vss 1f ; wire estimate

* DECREMENT
xo01 vdd vss qn0 qn1 o01 divider_nand2
xo23 vdd vss qn2 qn3 o23 divider_nand2
xz2 vdd vss q0 q1 z2 divider_nor2
xz23 vdd vss q2 q3 z23 divider_nor2
xz3 vdd vss o01 q2 z3 divider_nor2
xz3n vdd vss z2 qn2 z3n divider_nand2
xz4 vdd vss o01 o23 z4 divider_nor2
xz4n vdd vss z2 z23 z4n divider_nand2
xdec1 vdd vss q0 qn0 qn1 q1 decn1 divider_mux2
xdec2 vdd vss z2 o01 q2 qn2 decn2 divider_mux2
xdec3 vdd vss z3 z3n q3 qn3 decn3 divider_mux2
xdec4 vdd vss z4 z4n q4 qn4 decn4 divider_mux2

* NEXT COUNT
xload0 vdd vss rst hp0 rstn modp0 loadn0 divider_aoi22
xnext0 vdd vss ld ldn loadn0 q0 nextn0 divider_mux2
xcd0 vdd vss nextn0 cd0 divider_inv
xload1 vdd vss rst hp1 rstn modp1 loadn1 divider_aoi22
xnext1 vdd vss ld ldn loadn1 decn1 nextn1 divider_mux2
xcd1 vdd vss nextn1 cd1 divider_inv
xload2 vdd vss rst hn2 rstn modp2 loadn2 divider_aoi22
xnext2 vdd vss ld ldn loadn2 decn2 nextn2 divider_mux2
xcd2 vdd vss nextn2 cd2 divider_inv
xload3 vdd vss rst k4_3 rstn modp3 loadn3 divider_aoi22
xnext3 vdd vss ld ldn loadn3 decn3 nextn3 divider_mux2
xcd3 vdd vss nextn3 cd3 divider_inv
xload4 vdd vss rst k4_4 rstn modp4 loadn4 divider_aoi22
xnext4 vdd vss ld ldn loadn4 decn4 nextn4 divider_mux2
xcd4 vdd vss nextn4 cd4 divider_inv

* TERMINAL COUNT AT 2
xtca vdd vss qn4 qn3 qn2 tca divider_nand3
xtcb vdd vss q1 qn0 tcb divider_nand2
xtcd vdd vss tca tcb tcd divider_nor2

* MODULUS MATCHES
xm3_0 vdd vss hn0 hp0 modp0 modn0 m3_0 divider_mux2
xm3_1 vdd vss k3_1 k3n_1 modp1 modn1 m3_1 divider_mux2
xm3_2 vdd vss k3_2 k3n_2 modp2 modn2 m3_2 divider_mux2
xm3_3 vdd vss k3_3 k3n_3 modp3 modn3 m3_3 divider_mux2
xm3_4 vdd vss k3_4 k3n_4 modp4 modn4 m3_4 divider_mux2
xm3a vdd vss m3_0 m3_1 m3_2 m3a divider_nand3
xm3b vdd vss m3_3 m3_4 m3b divider_nand2
xm3 vdd vss m3a m3b eqm3 divider_nor2
xm4_0 vdd vss hp0 hn0 modp0 modn0 m4_0 divider_mux2
xm4_1 vdd vss hp1 hn1 modp1 modn1 m4_1 divider_mux2
xm4_2 vdd vss hn2 hp2 modp2 modn2 m4_2 divider_mux2
xm4_3 vdd vss k4_3 k4n_3 modp3 modn3 m4_3 divider_mux2
xm4_4 vdd vss k4_4 k4n_4 modp4 modn4 m4_4 divider_mux2
xm4a vdd vss m4_0 m4_1 m4_2 m4a divider_nand3
xm4b vdd vss m4_3 m4_4 m4b divider_nand2
xm4 vdd vss m4a m4b eqm4 divider_nor2
xl4n vdd vss rst eqm4 eql4n divider_nor2
xl4 vdd vss eql4n eql4 divider_inv

* SET ONE COUNT AHEAD
xc5_0 vdd vss hn0 hp0 q0 qn0 c5_0 divider_mux2
xc5_1 vdd vss k5_1 k5n_1 q1 qn1 c5_1 divider_mux2
xc5_2 vdd vss k5_2 k5n_2 q2 qn2 c5_2 divider_mux2
xc5_3 vdd vss k5_3 k5n_3 q3 qn3 c5_3 divider_mux2
xc5_4 vdd vss k5_4 k5n_4 q4 qn4 c5_4 divider_mux2
xc5a vdd vss c5_0 c5_1 c5_2 c5a divider_nand3
xc5b vdd vss c5_3 c5_4 c5b divider_nand2
xc5 vdd vss c5a c5b eqc5 divider_nor2
xsetd vdd vss ld ldn eql4 eqc5 setd divider_mux2

* CLEAR ONE COUNT AHEAD
xkpa vdd vss q0 qn1 q2 kpa divider_nand3
xkpb vdd vss qn3 qn4 kpb divider_nand2
xkp vdd vss kpa kpb eq5 divider_nor2
xkpd vdd vss eq5 keepd divider_inv

* OUTPUT REGISTER
xouty vdd vss tc eqm3 outq keep setq outy divider_aoi221
xoutd vdd vss rst outy outd divider_nor2

* OUTPUT DRIVER
xmpo1 divn outq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; fanout of four from the flip-flop
xmno1 divn outq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fanout of four from the flip-flop
xmpo2 div_out divn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; drives the PFD, FDC and logic wiring
xmno2 div_out divn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; drives the PFD, FDC and logic wiring
cw_divn divn vss 1f ; wire estimate
.ends
