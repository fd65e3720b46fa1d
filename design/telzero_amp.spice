.subckt telzero_amp vdd vss inp inn gp out iref phi_a phi_b phi_ra phi_rb overload guard
xbias vdd vss iref vbn vbnc vbp vbpc vref_aux bias
xcore vdd vss vbn inp inn gp vref_aux sm fm_p fm_n sn fn_p fn_n nout_a nout_b ca_p ca_n cb_p cb_n
+ sa sa_b sb sb_b sra sra_b srb srb_b sz sz_b core
xmain vdd vss vbp vbpc vbnc sm fm_p fm_n cb_p cb_n out main_amp
xnull vdd vss vbp vbpc vbnc sn fn_p fn_n ca_p ca_n nout_a nout_b
+ steer_a steer_a_b steer_b steer_b_b null_amp
xdrive vdd vss phi_a phi_b phi_ra phi_rb sa sa_b sb sb_b sra sra_b srb srb_b sz sz_b
+ steer_a steer_a_b steer_b steer_b_b drivers
xdetect vdd vss vbn vbp out overload overload
xguard vdd vss vbn vbp out inn phi_b guard guard
.ends telzero_amp
