.subckt null_amp vdd vss vbp vbpc vbnc sn fn_p fn_n ca_p ca_n nout
* nulling pair tail, unit density, 1 uA
xtail sn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* auxiliary tail, 0.3 uA
xtail_aux aux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* auxiliary pair, gm 2.4 uS for B_N 0.39; wide for a low vsg, so vref_aux clears the output floor
xaux_n fn_n ca_p aux vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaux_p fn_p ca_n aux vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* nmos cascodes, 0.32 uA, vbnc density at long L for gain
xcas_p mirror vbnc fn_p vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas_n nout vbnc fn_n vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-voltage cascode mirror, diode on the N1 side
xload_p load_p mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n load_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos cascodes, vbpc density at L=1, small drain on nout
xcasp_p mirror vbpc load_p vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasp_n nout vbpc load_n vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate
cw_nout nout vss 2f
* wire estimate
cw_sn sn vss 2f
* wire estimate
cw_fn_p fn_p vss 2f
* wire estimate
cw_fn_n fn_n vss 2f
* wire estimate
cw_mirror mirror vss 1f
.ends null_amp
