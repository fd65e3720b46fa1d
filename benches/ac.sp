telzero open-loop gain, unity-gain bandwidth, margin and supply rejection

.include ../design/bias.spice
.include ../design/core.spice
.include ../design/main_amp.spice
.include ../design/null_amp.spice
.include ../design/drivers.spice
.include ../design/overload.spice
.include ../design/guard.spice
.include ../design/telzero_amp.spice

.param vcm=0.3
.param level={2*vcm - vdd/2}

vsup vdd 0 dc {vdd} ac 0
vrefsup isup 0 dc {vdd}
vcm src 0 dc {vcm}
vlevel lev 0 dc {level}
vac acin 0 dc 0 ac 1

* state r: both reset requests high
irefr isup irefr dc 2u
rirefr isup irefr 100meg
rinr src inpr 1k
xr vdd 0 inpr innr inpr outr irefr 0 0 vdd vdd overloadr guardr telzero_amp
xclr outr 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
xrfr outr fbr 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrgr fbr lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
lbr fbr innr 1e9
cbr innr acin 1

* static phase b: phi_b with phi_ra, so every node has an operating point
irefb isup irefb dc 2u
rirefb isup irefb 100meg
rinb src inpb 1k
xb vdd 0 inpb innb inpb outb irefb 0 vdd vdd 0 overloadb guardb telzero_amp
xclb outb 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
xrfb outb fbb 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrgb fbb lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
lbb fbb innb 1e9
cbb innb acin 1

.control
set wr_singlescale
set wr_vecnames
save v(outr) v(innr) v(outb) v(innb) v(vdd)
op
print v(outr) v(outb)
ac dec 20 0.1 100meg
wrdata ac_input.txt v(outr) v(innr) v(outb) v(innb)
alter @vac[acmag]=0
alter @vsup[acmag]=1
ac dec 20 0.1 100meg
wrdata ac_supply.txt v(outr) v(outb) v(vdd)
.endc
