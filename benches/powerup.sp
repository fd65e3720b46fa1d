telzero power-up: vdd and iref ramp from zero with en low, en rises 30 us after both have settled

.include ../design/telzero.spice
.include ../rtl/sequencer.spice

.param level3={0.6-vdd/2}

vsup vdd 0 pwl(0 0 10u {vdd})
vrefsup isup 0 pwl(0 0 10u {vdd})
iref isup iref pwl(0 0 10u 2u)
riref isup iref 100meg

vclock clocksource 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 40u 0 40.005u {vdd})
renable enablesource en 1k

vcm src 0 dc 0.3
rin src inp 1k
vlevel lev 0 dc {level3}
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55

xtz vdd 0 inp inn out iref clk en ready telzero

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(src) v(en) v(clk) v(ready) v(xtz.xamp.sa) v(xtz.xamp.sz) v(xtz.xamp.sb) i(vsup)
tran 20n 400u 0 100n
wrdata powerup.txt v(inp) v(inn) v(src) v(en) v(clk) v(ready) v(xtz.xamp.sa) v(xtz.xamp.sz) v(xtz.xamp.sb) i(vsup)
.endc
