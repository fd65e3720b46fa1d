.subckt overload vdd vss vbn vbp out flag

* Each edge is a common-gate comparator: a diode replica sits at the reference level and its gate
* drives a matched device whose source is out, which outruns its sink only once out passes the
* reference. Inside the linear range both sense devices are off, so out carries no load.

* top edge, vdd - 0.5 uA x 180 kohm
xrhigh vdd high_ref vss sky130_fd_pr__res_high_po_0p35 l=180
xmhigh_ref high_gate high_gate high_ref vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh_ref1 high_gate vbn high_ref_m vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units in series, 0.5 uA
xnhigh_ref2 high_ref_m vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhigh_sense high_sense high_gate out vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh_sense1 high_sense vbn high_sense_m vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhigh_sense2 high_sense_m vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top edge hysteresis, 0.23 uA more through the resistor while flagged: 34 to 50 mV
xnhigh_hys1 high_ref high_over high_hys vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhigh_hys2 high_hys vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom edge, vss + 0.5 uA x 140 kohm
xrlow low_ref vss vss sky130_fd_pr__res_high_po_0p35 l=140
xmlow_ref low_gate low_gate low_ref vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow_ref1 low_ref_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series, 0.5 uA
xplow_ref2 low_gate vbp low_ref_m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlow_sense low_sense low_gate out vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow_sense1 low_sense_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow_sense2 low_sense vbp low_sense_m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom edge hysteresis, 0.22 uA more: 29 to 37 mV
xplow_hys1 low_hys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow_hys2 low_ref low_clear low_hys vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias present
* With iref removed no current reaches vbn and this node rises, which forces the flag high and
* parks both sense nodes away from mid-supply, so no gate below draws current.
* l=10 units in series: at ss the kit gives a w=0.42 pfet at l=20 a negative pclm
xpweak1 unbiased vss weak_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on, 0.1 to 0.2 uA
xpweak2 weak_m1 vss weak_m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpweak3 weak_m2 vss weak_m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpweak4 weak_m3 vss weak_m4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpweak5 weak_m4 vss weak_m5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpweak6 weak_m5 vss weak_m6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpweak7 weak_m6 vss weak_m7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpweak8 weak_m7 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnbiased unbiased vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpark high_sense unbiased vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xppark low_sense biased vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* inverters, l=0.5 against leakage at 125 C
xninv1 biased unbiased vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv1 biased unbiased vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xninv2 high_clear high_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv2 high_clear high_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xninv3 high_over high_clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv3 high_over high_clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xninv4 low_over low_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv4 low_over low_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xninv5 low_clear low_over vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv5 low_clear low_over vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* alarm = not (high_clear and low_clear and biased)
xnand1 alarm high_clear nand_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand2 nand_m1 low_clear nand_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand3 nand_m2 biased vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpnand1 alarm high_clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpnand2 alarm low_clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpnand3 alarm biased vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* flag driver
xninv6 alarm_b alarm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv6 alarm_b alarm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xninv7 flag alarm_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpinv7 flag alarm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

cw1 high_ref vss 2f $ wire estimate
cw2 high_gate vss 2f $ wire estimate
cw3 high_sense vss 3f $ wire estimate
cw4 low_ref vss 2f $ wire estimate
cw5 low_gate vss 2f $ wire estimate
cw6 low_sense vss 3f $ wire estimate
cw7 unbiased vss 1f $ wire estimate
cw8 out vss 5f $ wire estimate, runs to the output
.ends overload
