* transmission gate with hold-side dummies

.subckt tgate a b ctl ctl_b vdd vss
* switch pair, minimum length; 0.84 um so the dummies fit at the 0.42 um minimum width
xn a ctl b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp a ctl_b b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies on the hold side, complementary gates
xnd b ctl_b b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd b ctl b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tgate
