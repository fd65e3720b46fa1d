.subckt null_amp vdd vss vbp vbpc vbnc sn fn_p fn_n ca_p ca_n nout_a nout_b
+ steer_a steer_a_b steer_b steer_b_b
* nulling pair tail, unit density, 1 uA
xtail sn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* auxiliary tail, 0.3 uA
xtail_aux aux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* auxiliary pair, gm 2.4 uS for B_N 0.39; wide for a low vsg, so vref_aux clears the output floor
xaux_n fn_n ca_p aux vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaux_p fn_p ca_n aux vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Each nmos cascode is split: a long device on the fold node (w=2 l=8) under a short lvt device
* (w=2 l=0.5), both on vbnc, 0.32 uA. The short lvt top needs about 0.1 V less vgs than a long
* device, so the long one gets about 0.16 V across it and saturates: A_N is 4 to 10 dB above the
* old w=6 l=6 cascode's over the output range, and the same at its floor (vref_aux - 150 mV at
* ss_cold). The top is a seventeenth of the split device's length over width, so its threshold
* moves the fold node by that share only; it is small, so switching its gate moves little charge.
* diode side, the output side's stacks with their tops always on
xlow_p mid_p vbnc fn_p vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_p mirror vbnc mid_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-voltage cascode mirror, diode on the N1 side
xload_p load_p mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n load_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos cascodes split as the nmos ones: w=8 l=2 on the load, 16 um^2 for the load's match, under
* a w=2 l=0.5 top on vbpc. The load's drain barely moves the load current, so a top's threshold
* moves the offset by only 0.8 uV per mV.
xcasp_p pmid_p vbpc load_p vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopp_p mirror vbpc pmid_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output side: the long devices shared by both output branches, so no source ever floats
xlow_n mid_n vbnc fn_n vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasp_n pmid_n vbpc load_n vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* One output branch for each hold, carrying the fold current while its steering signal is high:
* its two tops' gates are switched, on at vbnc and vbpc, off at vss and vdd. An off output floats
* with only its tops' gate and junction capacitance on it, and gets back at turn-on what the gates
* took at turn-off, so each output starts each phase within a few mV of its hold's level.
* output branch a
xcas_na nout_a gn_a mid_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_pa nout_a gp_a pmid_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output branch b
xcas_nb nout_b gn_b mid_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_pb nout_b gp_b pmid_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.1 pF to vdd on each output, as the holds' bottom plates: an off output keeps its level
* against the few fC that its switch and its tops' gates put on it and take back
xcout_a nout_a vdd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcout_b nout_b vdd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* top gate drivers, inverters from the steering signals
* The on levels come from local copies of vbnc and vbpc: 0.5 pF each, fed through 330 kOhm
* (165 ns), so a top's turn-on (3 to 4 fC) moves its local copy by 6 to 8 mV and the shared bias
* lines by under 5 mV, where a direct drive moved vbpc by 40 mV. No current flows in them.
xrloc_n vbnc vbnc_g vss sky130_fd_pr__res_high_po_0p35 l=320
xcloc_n vbnc_g vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ to vss, as the nmos gates
xrloc_p vbpc vbpc_g vss sky130_fd_pr__res_high_po_0p35 l=320
xcloc_p vbpc_g vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ to vdd, as the pmos gates
* nmos top gates: lvt pull-up from vbnc_g, on at every corner (vsg 0.88 to 0.96 V), and a minimum
* pull-down
xdna_u gn_a steer_a_b vbnc_g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdna_d gn_a steer_a_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnb_u gn_b steer_b_b vbnc_g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnb_d gn_b steer_b_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pmos top gates: minimum pull-up to vdd, minimum pull-down to vbpc_g (vgs 1.2 to 1.4 V)
xdpa_u gp_a steer_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpa_d gp_a steer_a vbpc_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpb_u gp_b steer_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpb_d gp_b steer_b vbpc_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* wire estimate
cw_pmid_n pmid_n vss 1f
.ends null_amp
