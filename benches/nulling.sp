telzero nulling loop gain, broken at the nulling output branch of each phase: nout_a in phase a, nout_b in phase b at noise gains 1 and 10

.include telzero_amp_break.spice

.param vcm=0.3
.param level10={(10*vcm - vdd/2)/9}

vsup vdd 0 dc {vdd}
vrefsup isup 0 dc {vdd}
vcm src 0 dc {vcm}
vlevel10 lev10 0 dc {level10}
vshift outf shifted dc {vdd/2 - vcm}

* phase a: phi_a with phi_rb, so that cb is held at zero correction
irefa isup irefa dc 2u
rirefa isup irefa 100meg
rina src inpa 1k
* branch b stays whole and off
xa vdd 0 inpa inna inpa outa irefa vdd 0 0 vdd overloada guarda nampa ncorea nouta_b nouta_b telzero_amp_break
vza ncorea nampa dc 0 ac 1
iza 0 ncorea dc 0 ac 0
xcla outa 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
xrfa outa inna 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrga inna lev10 0 sky130_fd_pr__res_high_po w=0.35 l=10.25

* phase b at noise gain 1: phi_b with phi_ra; a level shift keeps out at mid-supply
irefb1 isup irefb1 dc 2u
rirefb1 isup irefb1 100meg
rinb1 src inpb1 1k
* branch a stays whole and off
xb1 vdd 0 inpb1 innb1 inpb1 outf irefb1 0 vdd vdd 0 overloadb1 guardb1 noutb1_a noutb1_a nampb1 ncoreb1 telzero_amp_break
vzb1 ncoreb1 nampb1 dc 0 ac 1
izb1 0 ncoreb1 dc 0 ac 0
xclb1 outf 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
xrfb1 shifted innb1 0 sky130_fd_pr__res_high_po w=0.35 l=100

* phase b at noise gain 10 (100.6 k over 11.2 k with the heads)
irefb10 isup irefb10 dc 2u
rirefb10 isup irefb10 100meg
rinb10 src inpb10 1k
xb10 vdd 0 inpb10 innb10 inpb10 outb10 irefb10 0 vdd vdd 0 overloadb10 guardb10 noutb10_a noutb10_a nampb10 ncoreb10 telzero_amp_break
vzb10 ncoreb10 nampb10 dc 0 ac 1
izb10 0 ncoreb10 dc 0 ac 0
xclb10 outb10 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
xrfb10 outb10 innb10 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrgb10 innb10 lev10 0 sky130_fd_pr__res_high_po w=0.35 l=10.25

.control
set wr_singlescale
set wr_vecnames
save v(nampa) v(ncorea) v(nampb1) v(ncoreb1) v(nampb10) v(ncoreb10) i(vza) i(vzb1) i(vzb10) v(outa) v(outf) v(outb10)
op
print v(outa) v(outf) v(outb10) v(nampa) v(nampb1) v(nampb10)
ac dec 20 0.1 100meg
wrdata nulling_voltage.txt v(nampa) v(ncorea) v(nampb1) v(ncoreb1) v(nampb10) v(ncoreb10)
alter @vza[acmag]=0
alter @vzb1[acmag]=0
alter @vzb10[acmag]=0
alter @iza[acmag]=1
alter @izb1[acmag]=1
alter @izb10[acmag]=1
ac dec 20 0.1 100meg
wrdata nulling_current.txt i(vza) i(vzb1) i(vzb10)
.endc
