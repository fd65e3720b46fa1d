.subckt main_amp vdd vss vbp vbpc vbnc sm fm_p fm_n cb_p cb_n out

* wide pfets carry only 0.62 to 0.68 of the w=2 l=2 unit density at vbp (narrow-width
* threshold shift of the unit), so the widths of the vbp sources below were set by simulation.

* main tail, 12 uA, Vdsat 0.11 to 0.16 V
xtail sm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58

* auxiliary tail, 5 uA
xaux_tail aux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm 24 uS for B_M 0.25, Vov about 0.2 V for +-150 mV
xaux_p fm_p cb_p aux vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xaux_n fm_n cb_n aux vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* nmos cascodes, 4 uA branches, fold nodes where w=2 l=0.5 per uA puts them
* l=1 because the mirror node follows vdd and pulls fm_n through this device's
* output conductance, and the main pair runs near triode at vcm 0: psrr +4 dB
xcascode_np stage1 vbnc fm_p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_nn mirror vbnc fm_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos cascodes, 4 um per uA
xcascode_pp stage1 vbpc load_p vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xcascode_pn mirror vbpc load_n vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* mirror near vbp density, diode on the m2 side
xmirror_p load_p mirror vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmirror_n load_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* gm 600 uS at 45 uA
xdriver out stage1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 50 uA
xload out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58

* 3 kOhm, above 1/gm of the driver: zero in the left half plane near 27 MHz with 4.5 pF (estimate)
xzero stage1 zero vss sky130_fd_pr__res_high_po_0p35 l=2
* 4.5 pF for about 3.1 MHz with gm 96 uS (PM 69 deg at ff_hot): each vss edge and each output
* step leaves the loop an error area of dV Cc / gm1, which phase B integrates onto CB (the ground
* square 99.8 uV at ss_cold with 5 pF, 92.3 with 4.5); bottom plate on out
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=47.2 l=47.2

* wire estimate
cw_stage1 stage1 vss 3f
cw_mirror mirror vss 3f
cw_load_p load_p vss 2f
cw_load_n load_n vss 2f
cw_aux aux vss 2f
cw_zero zero vss 2f
* wire estimate, runs to the core
cw_fm_p fm_p vss 5f
cw_fm_n fm_n vss 5f
cw_sm sm vss 5f
.ends main_amp
