telzero offset: raw in state r, then after auto-zero with 20 mV injected in each sign, 0 V common mode

.include ../design/telzero.spice
.include ../rtl/sequencer.spice

.param level0={-vdd/2}

vsup vdd 0 dc {vdd}
vrefsup isup 0 dc {vdd}
iref isup iref dc 2u
riref isup iref 100meg

vclock clocksource 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 43u 0 43.005u {vdd} 303u {vdd} 303.005u 0 323u 0 323.005u {vdd})
renable enablesource en 1k

vcm src 0 dc 0
rin src inp 1k
vinject gp inp pwl(0 0 32u 0 33u 20m 310u 20m 311u -20m)
vlevel lev 0 dc {level0}
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55

xamp vdd 0 inp inn gp out iref phi_a phi_b phi_ra phi_rb overload guard telzero_amp
xsequencer vdd 0 clk en overload guard phi_a phi_b phi_ra phi_rb ready sequencer

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(gp) v(en) v(clk) v(xamp.sa) v(xamp.sb) v(ready) v(guard)
tran 20n 600u 0 100n
let injected = v(gp) - v(inp)
wrdata offset.txt v(inp) v(inn) injected v(en) v(clk) v(xamp.sa) v(xamp.sb) v(ready) v(guard)
.endc
