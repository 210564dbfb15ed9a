.subckt loopfilter vctrl c1 vss

* SERIES RESISTOR
xr1 vctrl rmid vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit shared with the pump's R_ref
xr2 rmid c1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 ; 5 kohm unit
cw_rmid rmid vss 1f ; wire estimate

* C1 ARRAY
xc1_0 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, 16 units for 32 pF
xc1_1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_4 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_5 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_6 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_7 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_8 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_9 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_10 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_11 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_12 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_13 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_14 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0
xc1_15 c1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF unit, same as xc1_0

* C2
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; one 2 pF unit, C1/C2 = 16
cw_c1 c1 vss 2f ; wire estimate
cw_vctrl vctrl vss 2f ; wire estimate
.ends loopfilter
