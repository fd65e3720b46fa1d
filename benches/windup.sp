telzero overload: the level source drives out into saturation for 100 us while enabled, then returns

.include ../design/telzero.spice
.include ../rtl/sequencer.spice

.param level3={0.6-vdd/2}
* -1.21 V leaves about 16 mV across the inputs with out saturated high

vsup vdd 0 dc {vdd}
vrefsup isup 0 dc {vdd}
iref isup iref dc 2u
riref isup iref 100meg

vclock clocksource 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 23u 0 23.005u {vdd})
renable enablesource en 1k

vcm src 0 dc 0.3
rin src inp 1k
vlevel lev 0 pwl(0 {level3} 200u {level3} 201u -1.21 300u -1.21 301u {level3})
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55

xtz vdd 0 inp inn out iref clk en ready telzero

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(lev) v(en) v(clk) v(ready) v(xtz.xamp.sa) v(xtz.xamp.sz) v(xtz.xamp.sb) i(vsup)
tran 20n 420u 0 100n
wrdata windup.txt v(inp) v(inn) v(lev) v(en) v(clk) v(ready) v(xtz.xamp.sa) v(xtz.xamp.sz) v(xtz.xamp.sb) i(vsup)
.endc
