* Hand-written stand-in for the tests: loopfilter with plausible values, not the sized filter
* R1 36 kohm, C1 40 x 20x20 um, C2 12 x 5x5 um, R3 100 kohm, C3 4 x 5x5 um

.subckt loopfilter cp vctl vss
xr1 cp mid vss sky130_fd_pr__res_xhigh_po w=0.69 l=11.41
xr3 cp vctl vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.70
xc1_0 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_1 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_2 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_3 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_4 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_5 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_6 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_7 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_8 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_9 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_10 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_11 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_12 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_13 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_14 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_15 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_16 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_17 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_18 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_19 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_20 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_21 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_22 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_23 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_24 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_25 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_26 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_27 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_28 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_29 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_30 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_31 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_32 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_33 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_34 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_35 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_36 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_37 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_38 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1_39 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2_0 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_1 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_2 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_3 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_4 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_5 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_6 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_7 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_8 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_9 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_10 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_11 cp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3_0 vctl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3_1 vctl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3_2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3_3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends loopfilter
