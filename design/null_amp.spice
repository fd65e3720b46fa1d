.subckt null_amp vdd vss vbp vbpc vbnc sn fn_p fn_n ca_p ca_n nout_a nout_b
+ steer_a steer_a_b steer_b steer_b_b
* nulling pair tail, unit density, 1 uA
xtail sn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* auxiliary tail, 0.3 uA
xtail_aux aux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* auxiliary pair, gm 2.4 uS for B_N 0.39; wide for a low vsg, so vref_aux clears the output floor
xaux_n fn_n ca_p aux vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaux_p fn_p ca_n aux vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* nmos cascodes, 0.32 uA, vbnc density, each over a long device on the same gate: it takes 60 to
* 90 mV from the fold node, not from the output's floor, and shields the fold node from the
* mismatch between the two branch cascodes, which would move the fold current between phases
xlow_p mid_p vbnc fn_p vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_p mirror vbnc mid_p vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlow_n mid_n vbnc fn_n vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-voltage cascode mirror, diode on the N1 side
xload_p load_p mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n load_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos cascodes, vbpc density; 16 um^2, since the two branch cascodes' mismatch moves the load
* current between phases
xcasp_p mirror vbpc load_p vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* one output branch for each hold, carrying the fold current while its steering switches are on.
* An off branch floats: its output and its two cascode sources keep their charge, which the
* cascodes only move between them, and give it back through the fold nodes when the branch turns
* on again, so each output meets only its own hold and starts each phase at that hold's level.
* output branch a
xsw_na src_na steer_a mid_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcas_na nout_a vbnc src_na vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsw_pa src_pa steer_a_b load_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcasp_na nout_a vbpc src_pa vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output branch b
xsw_nb src_nb steer_b mid_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcas_nb nout_b vbnc src_nb vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsw_pb src_pb steer_b_b load_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcasp_nb nout_b vbpc src_pb vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.1 pF to vdd on each output, so that an off output drifts about 0.15 V, not to the floor, while
* its cascodes turn off; to vdd, as the holds' bottom plates
xcout_a nout_a vdd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcout_b nout_b vdd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* wire estimate
cw_nout_a nout_a vss 2f
* wire estimate
cw_nout_b nout_b vss 2f
* wire estimate
cw_sn sn vss 2f
* wire estimate
cw_fn_p fn_p vss 2f
* wire estimate
cw_fn_n fn_n vss 2f
* wire estimate
cw_mirror mirror vss 1f
* wire estimate
cw_mid_n mid_n vss 1f
.ends null_amp
