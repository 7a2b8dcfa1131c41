.subckt core vdd vss col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b out_l out_l_b out_s out_s_b cmp pwr_b sat

* BANKS
XL vdd vss col x_l bus vcl cl_l cl_l_b hd_l hd_l_b out_l out_l_b cdsbank
XS vdd vss col x_s bus vcl cl_s cl_s_b hd_s hd_s_b out_s out_s_b cdsbank

* SATURATION COMPARATOR
XC vdd vss x_l vth cmp pwr_b sat satcomp

* DUMMY INPUT ON X_S
* The copy keeps the comparator's reset bias (drain at vdd, source on an off tail), so x_s sees the same gate load as x_l.
XDI vdd x_s dtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ copy of the input device
XDT dtail vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of the tail, held off
.ends core
