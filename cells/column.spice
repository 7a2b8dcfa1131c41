.subckt column vdd vss col bus aout x_l x_s sat vbn vbnc vbp vbpc vcl vth pwr pwr_b park
+ cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b cmp orst orst_b oph1 oph2

* COLUMN SINK
XSINK vdd vss col vbn vbnc pwr park vcl colsink

* CDS BANKS AND COMPARATOR
XCORE vdd vss col x_l x_s bus vcl vth cl_l cl_l_b hd_l hd_l_b cl_s cl_s_b hd_s hd_s_b
+ out_l out_l_b out_s out_s_b cmp pwr_b sat core

* OUTPUT BUFFER
XOTA vdd vss bus aout aout vbp vbpc vbn vbnc pwr pwr_b orst orst_b vcl ota

* PICK LOGIC
* The first phase reads bank L unless the comparator latched a saturated long sample.
XPL oph1 oph2 sat vss vss vdd vdd out_l sky130_fd_sc_hd__mux2_1
XPS oph2 oph1 sat vss vss vdd vdd out_s sky130_fd_sc_hd__mux2_1
XIL out_l vss vss vdd vdd out_l_b sky130_fd_sc_hd__inv_1
XIS out_s vss vss vdd vdd out_s_b sky130_fd_sc_hd__inv_1
.ends column
