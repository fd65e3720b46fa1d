.subckt bias vdd vss iref vbn vbnc vbp vbpc vref_aux

* No start-up circuit: every branch is mirrored from iref, and the one loop (vbnc through vbp)
* is opened by the uncascoded vbp sink, which iref turns on by itself.
* Units are repeated, never widened: the narrow kit devices do not scale with w.

* nmos reference
xnref1 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 2 uA
xnref2 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrefc1 iref vbnc nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain with the sinks, near 0.25 V
xnrefc2 iref vbnc nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn iref vbn vss sky130_fd_pr__res_high_po_0p35 l=3.5 $ gate strap, 4 kohm

* vbp
xnvbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ uncascoded, opens the loop
xpref pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source as a diode
xprefc vbp vbpc pref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbpc self-cascode
xnvbpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcb pcas vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode, 0.2 to 0.35 V
xpct vbpc vbpc pcas vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode density

* vbnc self-cascode
xpvbnc pvbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpvbncc vbnc vbpc pvbnc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnct vbnc vbnc ncas vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode density
xncb ncas vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode, 0.2 to 0.3 V

* vref_aux replica
xrrep vdd rsrc vss sky130_fd_pr__res_high_po_0p35 l=320 $ 330 kohm, 0.3 V at 0.9 uA
xmrep vref_aux vref_aux rsrc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.45 uA per square, well on vdd
xnrep1 nrep vbn nrepm vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units two deep: 0.9 uA,
xnrep2 nrepm vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the flicker power
xnrep3 nrep vbn nrepm vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrep4 nrepm vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrepc vref_aux vbnc nrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling to vdd
* vref_aux is the replica node itself, with no follower: the minus plates sample it while the
* plus plates sample nout, which follows vdd, so vref_aux must follow vdd at every frequency.
* The resistor and the cascoded sink do so at DC, about 9 pF of gate and MIM to vdd above 30 kHz.
xcrep1 vdd vref_aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrep2 vdd vref_aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrep3 vdd vref_aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrep4 vdd vref_aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrep5 vdd vref_aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrep6 vdd vref_aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrep7 vdd vref_aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrep8 vdd vref_aux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcdec vref_aux vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, for edges beyond the gates' channel pole

cw1 nref vss 2f $ wire estimate
cw2 pref vss 2f $ wire estimate
cw3 pcas vss 2f $ wire estimate
cw4 ncas vss 2f $ wire estimate
cw5 rsrc vss 5f $ wire estimate
.ends bias
