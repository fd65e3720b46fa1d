telzero output glitch at the phase changes, settled, at noise gain 10

.include ../design/telzero.spice
.include ../rtl/sequencer.spice

* out at mid-supply with 0 V common mode: out = -(gain - 1) * level
.param level={-vdd/18}

vsup vdd 0 dc {vdd}
vrefsup isup 0 dc {vdd}
iref isup iref dc 2u
riref isup iref 100meg

vclock clocksource 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 23u 0 23.005u {vdd})
renable enablesource en 1k

vcm src 0 dc 0
rin src inp 1k
vlevel lev 0 dc {level}
* 100.6 k over 11.2 k with the heads, as the nulling bench
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=10.25
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55

xtz vdd 0 inp inn out iref clk en ready telzero

* ready rises at about 185 us; the table starts at 150 us, and the step stays short for the peaks
.control
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(ready) v(xtz.xamp.sa) v(xtz.xamp.sb)
tran 10n 265u 150u 20n
wrdata glitch.txt v(out) v(clk) v(ready) v(xtz.xamp.sa) v(xtz.xamp.sb)
.endc
