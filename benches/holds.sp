telzero nulling outputs against their holds at each switch closing, 20 mV injected in each sign, 0 V common mode

.include ../design/telzero_amp.spice
.include ../rtl/sequencer.spice

.param level0={-vdd/2}

vsup vdd 0 dc {vdd}
vrefsup isup 0 dc {vdd}
iref isup iref dc 2u
riref isup iref 100meg

* ten auto-zero cycles an enable pulse: the sequencer runs long cycles (A and three periods of B)
* from 25, 65 and 105 us and plain cycles from 145 us, whose last three closings of each switch
* are measured
vclock clocksource 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 3u 0 3.005u {vdd} 203u {vdd} 203.005u 0 213u 0 213.005u {vdd})
renable enablesource en 1k

vcm src 0 dc 0
rin src inp 1k
vinject gp inp pwl(0 20m 206u 20m 207u -20m)
vlevel lev 0 dc {level0}
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55

xamp vdd 0 inp inn gp out iref phi_a phi_b phi_ra phi_rb overload guard telzero_amp
xsequencer vdd 0 clk en overload guard phi_a phi_b phi_ra phi_rb ready sequencer

.control
set wr_singlescale
set wr_vecnames
save v(gp) v(inp) v(en) v(xamp.sa) v(xamp.sb) v(xamp.nout_a) v(xamp.nout_b)
+ v(xamp.ca_p) v(xamp.ca_n) v(xamp.cb_p) v(xamp.cb_n)
tran 10n 416u 0 10n
let injected = v(gp) - v(inp)
wrdata holds.txt injected v(en) v(xamp.sa) v(xamp.sb) v(xamp.nout_a) v(xamp.nout_b)
+ v(xamp.ca_p) v(xamp.ca_n) v(xamp.cb_p) v(xamp.cb_n)
.endc
