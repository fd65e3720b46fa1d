.include tgate.spice

.subckt core vdd vss vbn inp inn gp vref_aux sm fm_p fm_n sn fn_p fn_n nout_a nout_b ca_p ca_n cb_p cb_n
+ sa sa_b sb sb_b sra sra_b srb srb_b sz sz_b
* main pair, 6 uA a side: gm 95 uS near weak inversion, 25.6 um^2 for offset,
* l=0.8 for a lower Vsg under the tail at vcm 0.6
xm1 fm_p gp sm wm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2 fm_n inn sm wm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* end dummies of the finger row, off, gate on the well (a gate on vdd would couple vdd edges
* into it), source and drain on sm
xm_dummy1 sm wm sm wm sky130_fd_pr__pfet_01v8_lvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_dummy2 sm wm sm wm sky130_fd_pr__pfet_01v8_lvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* main pair well, its own: vdd at DC through 1 MOhm, edges from sm through 1 pF, 1 us;
* bottom plate on sm, the low-impedance side
xwell_hold_m vdd wm vss sky130_fd_pr__res_high_po_0p35 l=1000
xwell_bootstrap_m wm sm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* folding sinks, 12.4 uA a side (0.95 uA a unit at 0.26 V): 6 main, 2.5 auxiliary, 3.9 branch
* unit vbn devices repeated: wider nfets run 1.0 to 1.5 times the unit density across corners
xsink_p1 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p2 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p3 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p4 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p5 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p6 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p7 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p8 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p9 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p10 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p11 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p12 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_p13 fm_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n1 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n2 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n3 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n4 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n5 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n6 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n7 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n8 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n9 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n10 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n11 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n12 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n13 fm_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nulling pair, 0.5 uA a side, gm 6.3 uS, long L for a low drain conductance
xn1 fn_p ng sn wn sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 fn_n inn sn wn sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* end dummies of both finger rows, off, gate on the well, source and drain on sn
xn_dummy1 sn wn sn wn sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dummy2 sn wn sn wn sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dummy3 sn wn sn wn sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dummy4 sn wn sn wn sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nulling pair well, its own, as the main pair's; bottom plate on sn
xwell_hold_n vdd wn vss sky130_fd_pr__res_high_po_0p35 l=1000
xwell_bootstrap_n wn sn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* wn to vdd, 0.2 pF (9.85 um square), bottom plate on vdd: wn's 68 fF junction to substrate
* couples a vss bounce into wn and through the bootstrap into sn. With 68 fF from wn to vss on the
* schematic, ss_hot, a wn-to-vdd capacitor of 0 / 68 / 136 / 272 fF gives 57.6 / 43.0 / 31.5 /
* 16.5 uV on the +40 mV ground bounce and 43.6 / 40.4 / 42.1 / 48.2 uV on the -20 mV supply square.
* wm needs none (29 fF, no effect on the bounce)
xwell_split_n wn vdd sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* folding sinks, unit, 0.96 uA: pair 0.5, auxiliary 0.15, cascode 0.32
xsink_p fn_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n fn_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink row ends: the odd main units and the nulling units share a drain with an off dummy
xsink_dummy1 fm_p vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_dummy2 fm_n vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_dummy3 fn_p vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_dummy4 fn_n vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nulling input
xsz inn ng sz sz_b vdd vss tgate
xsb inp ng sb sb_b vdd vss tgate
* hold pair CA
xsa_p nout_a ca_p sa sa_b vdd vss tgate
xsa_n vref_aux ca_n sa sa_b vdd vss tgate
xsra_p vref_aux ca_p sra sra_b vdd vss tgate
xsra_n vref_aux ca_n sra sra_b vdd vss tgate
* hold pair CB
xsb_p nout_b cb_p sb sb_b vdd vss tgate
xsb_n vref_aux cb_n sb sb_b vdd vss tgate
xsrb_p vref_aux cb_p srb srb_b vdd vss tgate
xsrb_n vref_aux cb_n srb srb_b vdd vss tgate
* hold capacitors, each plate against vdd (an m3_1's bottom plate, an m3_2's top plate): vref_aux
* and the auxiliary tails follow vdd, so the held difference must too, or supply ripple reaches
* the input through the auxiliary pairs
* CA, 4 pF a plate as four 1 pF units (22.21 um with the 0.15 um edge growth)
xca_p1 ca_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xca_p2 ca_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xca_p3 ca_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xca_p4 ca_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xca_n1 ca_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xca_n2 ca_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xca_n3 ca_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xca_n4 ca_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* CB, 11.80 pF a plate, about three times CA: tau_B three times longer, so that phase B holds
* less of the main loop's recovery from a vss edge. Stacked, for the area: six units a plate, each
* a 1 pF m3_1 under a 0.967 pF m3_2 on the same met4, in three rows where unstacked units would
* take six, and the plate on met4 lies between vdd on met3 and on met5. The m3_2 is 21.465 um
* wide, since the m3_1's via3 strip may not lie under capm2 and the next column's met4 must stay
* 1.34 um from it
xcb_p1 cb_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_p2 cb_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_p3 cb_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_p4 cb_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_p5 cb_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_p6 cb_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_p7 vdd cb_p sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_p8 vdd cb_p sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_p9 vdd cb_p sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_p10 vdd cb_p sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_p11 vdd cb_p sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_p12 vdd cb_p sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_n1 cb_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_n2 cb_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_n3 cb_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_n4 cb_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_n5 cb_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_n6 cb_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb_n7 vdd cb_n sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_n8 vdd cb_n sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_n9 vdd cb_n sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_n10 vdd cb_n sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_n11 vdd cb_n sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
xcb_n12 vdd cb_n sky130_fd_pr__cap_mim_m3_2 w=21.465 l=22.21
.ends core
