.subckt guard vdd vss vbn vbp out inn phi_b flag

* local copies of vbn and vbp, 330 kOhm and 0.5 pF each (165 ns): the steered sinks kick their
* gates at every phase change, and these keep the kicks off the shared lines
xrloc_n vbn vbn_g vss sky130_fd_pr__res_high_po_0p35 l=320
xcloc_n vbn_g vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ to vss, as the nfet gates
xrloc_p vbp vbp_g vss sky130_fd_pr__res_high_po_0p35 l=320
xcloc_p vbp_g vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ to vdd, as the pfet gates

* inn follower: no switch on inn's side, its gate alone loads inn
xfol vss inn inf inf sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well on its source, gain near 1
xfol_src1 inf vbp_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 2 uA, to drive the 300 fF plate
xfol_src2 inf vbp_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling plates, bottom plate on the driven side
xcout a out sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 300 fF: a and b keep about 0.6 of d against the pairs' gates
xcinn b inf sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* reference level, two units in series: 0.5 uA
xvcm_src1 vcm_m vbp_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcm_src2 vcm vbp_g vcm_m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcm_dio vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset, open while phi_b is high; both plates alike, so the injection is common mode. Each plate
* reaches the level through 2 MOhm, 0.6 us with its 300 fF, so the reference is out - inn averaged
* over the end of phase A: the 30 ns bounces at the switch edges and the 150 ns responses to supply
* edges move it by about 1 mV where a plain switch took whatever the edge left
xrlp_a vcm vcm_a vss sky130_fd_pr__res_high_po_0p35 l=2000
xrlp_b vcm vcm_b vss sky130_fd_pr__res_high_po_0p35 l=2000
xrst_a a rst vcm_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstp_a a dly_b vcm_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pfet too: a plate 0.4 V above its level after a step turns the nfet off
xrst_b b rst vcm_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstp_b b dly_b vcm_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the plates sample about 15 ns after phi_b's rise, past the phase change's spike on inn
xdl_p dly phi_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl_n dly phi_b dly_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_s dly_m vbn_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, starves the fall
xdl_c dly vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ 16 fF
xdi_n dly_b dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdi_p dly_b dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xri_n rst dly_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xri_p rst dly_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* plus side: a above b
xpa_in pa a ps vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: the tail keeps 0.26 V at ss_cold
xpb_in pb b ps vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_tail1 ps vbn_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 1.9 uA
xp_tail2 ps vbn_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa_load pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: pa no lower than 0.87 V at ss_cold
xpa_src1 pa_m vbp_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series, 0.5 uA: the diode keeps 0.45 uA, gain about 3
xpa_src2 pa vbp_g pa_m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_load pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_src1 pb_m vbp_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_src2 pb vbp_g pb_m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* built-in offset: pa's side must carry this much more current than pb's
xp_lo pb vbn_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 24 to 26 mV of d, above the block's offset spread
xp_hi p_hi vbn_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ added during the blank, 32 to 34 mV
xp_hi_sw pb blanking p_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_hi_dump vdd done p_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steered, never stopped: a stopped sink kicked the bias, and inf with it
* output, rail to rail: pa's diode current sourced into po against pb's mirrored out of it, so po
* rests low by the built-in offset and rises once a - b passes the threshold
xp_ma po pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_mb pm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_md pm pm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_mn po pm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* minus side: b above a
xna_in na a ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb_in nb b ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_tail1 ns vbn_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_tail2 ns vbn_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna_load na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna_src1 na_m vbp_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna_src2 na vbp_g na_m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_load nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_src1 nb_m vbp_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_src2 nb vbp_g nb_m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_lo na vbn_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_hi n_hi vbn_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_hi_sw na blanking n_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_hi_dump vdd done n_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_mb no nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ma nm na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_md nm nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_mn no nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* blank timer: tm held at vdd while phi_b is low and run down through 1 MOhm once it rises; done
* rises 0.45 to 0.75 us after phi_b over the corners. A stack of vbn units timed it first: its gates
* took charge from vbn at every phase end, and the offset moved by 2 to 7 uV
xtm_up tm phi_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtm_r tm tm_r vss sky130_fd_pr__res_high_po_0p35 l=1000
xtm_sw tm_r phi_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ no current in phase A
xtm_c tm vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 0.4 pF
xtm_n done tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, slow input
xtm_p done tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbl_n blanking done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbl_p blanking done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* trips, low when tripped
xpt_n p_clear po vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt_p p_clear po vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt_n n_clear no vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt_p n_clear no vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* moved = not (p_clear and n_clear)
xm_n1 moved p_clear m_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_n2 m_m n_clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_p1 moved p_clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_p2 moved n_clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* flag = moved and phi_b, not sb: a step already under way as phase B starts is cut before its
* switches close (0.6 V in 100 ns across the change at ss_cold: 17.8 uV after it, 93.1 with sb)
xf_n1 flag_b moved f_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf_n2 f_m1 phi_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf_p1 flag_b moved vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf_p2 flag_b phi_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo_n flag flag_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo_p flag flag_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

cw1 a vss 2f $ wire estimate
cw2 b vss 2f $ wire estimate
cw3 inf vss 2f $ wire estimate
cw4 inn vss 2f $ wire estimate, runs to the main pair
.ends guard
