telzero input noise in state r and in a static phase b, and the noise of vref_aux

.include ../design/bias.spice
.include ../design/core.spice
.include ../design/main_amp.spice
.include ../design/null_amp.spice
.include ../design/drivers.spice
.include ../design/overload.spice
.include ../design/guard.spice
.include ../design/telzero_amp.spice

.param vcm=0
.param level={2*vcm - vdd/2}

vsup vdd 0 dc {vdd}
vrefsup isup 0 dc {vdd}
vcm src 0 dc {vcm}
vlevel lev 0 dc {level}
vac acin 0 dc 0 ac 1

* the loop is broken as in the ac bench, so the feedback network's noise stays off inn
* and the input noise is referred by the open-loop gain; the 1 k source resistor is included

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

* static phase b: phi_b with phi_ra
irefb isup irefb dc 2u
rirefb isup irefb 100meg
rinb src inpb 1k
xb vdd 0 inpb innb inpb outb irefb 0 vdd vdd 0 overloadb guardb telzero_amp
xclb outb 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
xrfb outb fbb 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrgb fbb lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
lbb fbb innb 1e9
cbb innb acin 1

* the default solver: KLU breaks .noise
.control
set wr_singlescale
set wr_vecnames
op
print v(outr) v(outb) v(xr.vref_aux) v(xb.vref_aux)
noise v(outr) vac dec 20 0.1 100meg
setplot noise1
wrdata noise_r.txt inoise_spectrum onoise_spectrum
noise v(outb) vac dec 20 0.1 100meg
setplot noise3
wrdata noise_b.txt inoise_spectrum onoise_spectrum
noise v(xr.vref_aux) vac dec 20 0.1 100meg
setplot noise5
wrdata noise_vref_r.txt onoise_spectrum
noise v(xb.vref_aux) vac dec 20 0.1 100meg
setplot noise7
wrdata noise_vref_b.txt onoise_spectrum
.endc
