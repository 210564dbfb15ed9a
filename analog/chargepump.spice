.subckt chargepump_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice the nfet for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, logic only
.ends chargepump_inv

* one DAC bit: gates of its source and sink follow the bias lines or are parked off
.subckt chargepump_bit vdd vss vbp vbn code gate_p gate_n
xcode_b vdd vss code code_b chargepump_inv
xtg_pn vbp code gate_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, passes a static bias
xtg_pp vbp code_b gate_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice the nfet, passes a static bias
xpark_p gate_p code vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, parks the source off
xtg_nn vbn code gate_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; wide so the trim loop sees no extra pole
xtg_np vbn code_b gate_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as xtg_nn, no extra pole
xpark_n gate_n code_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, parks the sink off
cw_gate_p gate_p vss 1f ; wire estimate
cw_gate_n gate_n vss 1f ; wire estimate
.ends chargepump_bit

.subckt chargepump vdd vss en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl

* ENABLE
xen_b vdd vss en en_b chargepump_inv

* BIAS FROM IB_CP
xbias ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=10 mult=10 ; ten 1 uA units, arrays use m since the kit bins on total width
xbias_off ib_cp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static power-down only
xtail_ref tail_ref ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=5 mult=5 ; 5 uA
xtail_p tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=32 mult=32 ; 32 DAC units for stage 1's gain, scaled from the DAC so that it follows the DAC over the corners
xtail_nb nbias ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=2 mult=2 ; 2 uA
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2 ; two sink units carry 2 uA
xnbias_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static power-down only
xtail_n tail_n trim_nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32 ; 32 DAC units, like xtail_p
xtrim_nbias_source trim_nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=32 mult=32 ; 32 DAC units, like xtail_p
xtrim_nbias trim_nbias trim_nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32 ; 32 sink units, mirrored by xtail_n
xtrim_nbias_off trim_nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static power-down only
cw_trim_nbias trim_nbias vss 1f ; wire estimate
cw_tail_ref tail_ref vss 1f ; wire estimate
cw_tail_p tail_p vss 1f ; wire estimate
cw_tail_n tail_n vss 1f ; wire estimate

* REFERENCE CURRENT VDD/(4 R_REF)
xdiv_on div_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide so its drop stays under 0.3% of the divider
xdiv3 div_top div2 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; four equal pieces set VDD/4, about 200 kohm in all
xdiv2 div2 div1 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; one of four equal pieces
xdiv1 div1 vquarter vss sky130_fd_pr__res_high_po w=0.35 l=50 ; one of four equal pieces
xdiv0 vquarter vss vss sky130_fd_pr__res_high_po w=0.35 l=51.6 ; 3% long to take up the amplifier offset and the mirror's drain voltage difference
xref_in ref_mirror vquarter tail_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; pmos pair for an input near VDD/4
xref_fb ref_gate vref tail_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xref_in, the pair's other half
xref_mirror ref_mirror ref_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; long channel load for matching
xref_load ref_gate ref_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xref_mirror, the load's other half
xref_comp ref_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, dominant pole of the reference loop
xref_off ref_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static power-down only
xref_follow vbp ref_gate vref vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; sized for the 10 uA reference current
xrref8 vref rref7 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; nine 5 kohm units of the filter resistor
xrref7 rref7 rref6 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit, same as xrref8
xrref6 rref6 rref5 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit, same as xrref8
xrref5 rref5 rref4 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit, same as xrref8
xrref4 rref4 rref3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit, same as xrref8
xrref3 rref3 rref2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit, same as xrref8
xrref2 rref2 rref1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit, same as xrref8
xrref1 rref1 rref0 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit, same as xrref8
xrref0 rref0 vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit, same as xrref8
cw_vquarter vquarter vss 1f ; wire estimate
cw_vref vref vss 2f ; wire estimate

* P AND N BIAS LINES
xpdiode pref_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=10 mult=10 ; ten units carry 10 uA, so one unit is 1 uA
xpdiode_cas vbp vcas_p pref_mid vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2 mult=2 ; cascoded like the DAC so both see the same drain voltage
xvbp_off vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static power-down only
xp_refn refn_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=80 mult=80 ; 80 uA into the sink diode, whose speed sets the trim loop's second pole
xp_refn_cas vbn vcas_p refn_mid vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=16 mult=16 ; cascode, eight times xpdiode_cas for 80 uA
xndiode nref_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=80 mult=80 ; one unit is 1 uA
xndiode_cas vbn vcas_n nref_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=12 mult=12 ; cascoded like the DAC, 3 units for every 20 uA
xvbn_off vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static power-down only
cw_vbp vbp vss 5f ; wire estimate
cw_pref_mid pref_mid vss 1f ; wire estimate
cw_refn_mid refn_mid vss 1f ; wire estimate
cw_nref_mid nref_mid vss 1f ; wire estimate
cw_vbn vbn vss 5f ; wire estimate

* REPLICA TRIM AMPLIFIER
* The dummy node stands off vctrl by the trim current that the loop needs over the amplifier's
* transconductance, and the switch nodes carry that offset into vctrl as charge at every pulse (about
* 3.4 ps of static phase error per mV at code 12). A single pair gives at most 1/(2 n UT) of transconductance
* per unit of trim range, and a held switch drives the trim to the end of its range, so the amplifier has
* two stages: complementary pairs with large tails into resistor loads for the input range and the gain, then
* one pair whose small tail bounds the range to a tenth of the sink diode's current.
* Stage 1 sums the pairs' currents into trim_b, which carries more when vdum is above vctrl, and trim_a.
* The pmos pair covers a low vctrl and the nmos pair a high one.
xtrim_pd trim_a vdum tail_p vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=8 mult=8 ; wide for weak inversion and tail headroom at mid taps
xtrim_pc trim_b vctrl tail_p vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=8 mult=8 ; same as xtrim_pd, the pair's other half
xtrim_n1d trim_ndl vdum tail_n vss sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=8 mult=8 ; wide for weak inversion and tail headroom at mid taps
xtrim_n1c trim_ncl vctrl tail_n vss sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=8 mult=8 ; same as xtrim_n1d, the pair's other half
* The nmos pair's drains sit a pfet diode below VDD. Short wide diodes keep that drop small enough for the pair
* to stay saturated at the top tap at ss, 1.71 V, -40 C, and their pole fast.
xtrim_ndl trim_ndl trim_ndl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=16 mult=16 ; 1 uA a unit at balance
xtrim_ndm trim_b trim_ndl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=16 mult=16 ; same as xtrim_ndl, folds its current into trim_b
xtrim_ncl trim_ncl trim_ncl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=16 mult=16 ; same as xtrim_ndl
xtrim_ncm trim_a trim_ncl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=16 mult=16 ; same as xtrim_ndl, folds its current into trim_a
* Loads to ground keep stage 2's gates low enough for a pmos pair and its tail at ss, 1.71 V, -40 C. Their drop
* is a current in DAC units times a res_high_po, so it follows VDD and not the resistor corner.
xtrim_ra trim_a vss vss sky130_fd_pr__res_high_po w=1.41 l=80 ; 18.8 kohm, 0.3 V at 16 uA, a gain of about 4
xtrim_rb trim_b vss vss sky130_fd_pr__res_high_po w=1.41 l=80 ; same as xtrim_ra, the load's other half
* Stage 2 adds its trim_a-side current to the sink diode and takes its trim_b-side current away, so the
* trim is zero at zero input wherever the tails stand, and the dummy node settles where the sink equals the source.
xtail_2 tail_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=8 mult=8 ; 8 DAC units, so a held switch moves the sink by at most a tenth of the diode's 80
xtrim_pa vbn trim_a tail_2 vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2 mult=2 ; weak inversion for gain, drains straight into the sink diode
xtrim_pb trim_nsub trim_b tail_2 vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2 mult=2 ; same as xtrim_pa, the pair's other half
xtrim_nsub_diode trim_nsub trim_nsub vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4 ; 1 uA a unit, at vbn's voltage like the sink diode
xtrim_nsub vbn trim_nsub vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4 ; same as xtrim_nsub_diode, the mirror's other half
cw_trim_a trim_a vss 1f ; wire estimate
cw_trim_b trim_b vss 1f ; wire estimate
cw_trim_ndl trim_ndl vss 1f ; wire estimate
cw_trim_ncl trim_ncl vss 1f ; wire estimate
cw_tail_2 tail_2 vss 1f ; wire estimate
cw_trim_nsub trim_nsub vss 1f ; wire estimate

* CURRENT DAC
xbit0 vdd vss vbp vbn icp0 gate_p0 gate_n0 chargepump_bit
xbit1 vdd vss vbp vbn icp1 gate_p1 gate_n1 chargepump_bit
xbit2 vdd vss vbp vbn icp2 gate_p2 gate_n2 chargepump_bit
xbit3 vdd vss vbp vbn icp3 gate_p3 gate_n3 chargepump_bit
xbit4 vdd vss vbp vbn icp4 gate_p4 gate_n4 chargepump_bit
xbit5 vdd vss vbp vbn icp5 gate_p5 gate_n5 chargepump_bit
xbit6 vdd vss vbp vbn icp6 gate_p6 gate_n6 chargepump_bit
xsource0 dac_p gate_p0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 1 uA unit, low overdrive for headroom at the top tap
xsource1 dac_p gate_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2 mult=2 ; 2 units of 1 uA
xsource2 dac_p gate_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=4 mult=4 ; 4 units of 1 uA
xsource3 dac_p gate_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=8 mult=8 ; 8 units of 1 uA
xsource4 dac_p gate_p4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=16 mult=16 ; 16 units of 1 uA
xsource5 dac_p gate_p5 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=32 mult=32 ; 32 units of 1 uA
xsource6 dac_p gate_p6 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=64 mult=64 ; 64 units of 1 uA
xsink0 dac_n gate_n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 1 uA unit
xsink1 dac_n gate_n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2 ; 2 units of 1 uA
xsink2 dac_n gate_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4 ; 4 units of 1 uA
xsink3 dac_n gate_n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8 ; 8 units of 1 uA
xsink4 dac_n gate_n4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16 ; 16 units of 1 uA
xsink5 dac_n gate_n5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32 ; 32 units of 1 uA
xsink6 dac_n gate_n6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 mult=64 ; 64 units of 1 uA
cw_dac_p dac_p vss 5f ; wire estimate
cw_dac_n dac_n vss 5f ; wire estimate

* CASCODES
* The cascodes keep the large DAC drain capacitance off the switch nodes, whose charge
* would otherwise be shared with vctrl at every switch event in proportion to vdum - vctrl.
xcascode_p source vcas_p dac_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=24 mult=24 ; low overdrive at 160 uA for headroom at the top tap
xcascode_n sink vcas_n dac_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=16 mult=16 ; low overdrive at 160 uA for headroom at the bottom tap
xcas_p_bias vcas_p vcas_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; narrow diode leaves the DAC about 0.2 V
xcas_p_sink vcas_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2 ; 2 uA
xcas_p_off vcas_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static power-down only
xcas_n_source vcas_n ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=2 mult=2 ; 2 uA
xcas_n_bias vcas_n vcas_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; narrow diode leaves the DAC about 0.2 V
xcas_n_off vcas_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size, static power-down only
cw_source source vss 2f ; wire estimate
cw_sink sink vss 2f ; wire estimate
cw_vcas_p vcas_p vss 2f ; wire estimate
cw_vcas_n vcas_n vss 2f ; wire estimate

* STEERING SWITCHES
xsw_up vctrl upb source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; small channel charge, enough headroom at the top tap
xsw_up_dummy vdum up source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xsw_up for equal steering
* The down switches are transmission gates. Near the top tap the nfet alone is barely on, and its threshold
* mismatch against the dummy then sets the sink node's voltage in each state, whose difference the node's
* capacitance carries into vctrl at every pulse.
xsw_dn vctrl dn sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small channel charge, enough headroom at the bottom tap
xsw_dn_p vctrl dnb sink vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; conducts near the top tap, where xsw_dn is weak
xsw_dn_dummy vdum dnb sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xsw_dn for equal steering
xsw_dn_dummy_p vdum dn sink vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xsw_dn_p for equal steering

* DUMMY NODE
xcdum0 vdum vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 8 pF, dominant pole of the trim loop
xcdum1 vdum vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; unit of the 8 pF array
xcdum2 vdum vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; unit of the 8 pF array
xcdum3 vdum vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; unit of the 8 pF array
cw_vdum vdum vss 2f ; wire estimate
.ends chargepump
