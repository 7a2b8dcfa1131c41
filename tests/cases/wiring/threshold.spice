* two held nodes and the threshold sample with known wiring
.subckt core vdd vss col x_l x_s vth
X0 x_l xl_side sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X1 x_l vss sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X2 x_l vss sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X3 x_s xs_side sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X4 x_s vss sky130_fd_pr__cap_mim_m3_1
+ l=8.6 w=8.6
X5 x_s vss sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X6 x_l vdd x_l vdd sky130_fd_pr__pfet_01v8 ad=0.21 as=0.21 pd=1.84 ps=1.84 w=0.42 l=0.15
Cw0 x_l vss 2f
Cw1 col x_l 3e-15
Cw2 x_l x_s 500a
Cw3 vdd x_s 1.0e-15
Cw4 col vdd 7f
X7 vth_s vss sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X8 vth_s vss sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
Cw5 vth_s x_l 1f
Cw6 vth vth_s 4f
.ends core
