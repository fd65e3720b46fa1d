telzero overload recovery: the level source drives out to a rail while enabled, then returns

.include ../design/telzero.spice
.include ../rtl/sequencer.spice

* rail: 1 drives out high, -1 low
* overload_case: 1 for 3 us inside a phase b, 2 for 3 us across the edge from phase a to phase b,
* 3 for 300 us; phase b runs from 195 to 205 us and phase a from 205 to 215 us
.param rail=1 overload_case=1
.param level3={0.6-vdd/2}
.param driven={rail > 0 ? 0.3-vdd : 0.9}
.param start={overload_case == 2 ? 212u : 197u}
.param span={overload_case == 3 ? 300u : 3u}
.csparam stop={start + span + 290u}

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
vlevel lev 0 pwl(0 {level3} {start} {level3} {start + 100n} {driven} {start + span} {driven} {start + span + 100n} {level3})
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55

xtz vdd 0 inp inn out iref clk en ready telzero

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out) v(lev) v(clk) v(ready) v(xtz.overload) v(xtz.xamp.sa) v(xtz.xamp.sb)
tran 20n $&stop 0 100n
wrdata windup.txt v(inp) v(inn) v(out) v(lev) v(clk) v(ready) v(xtz.overload) v(xtz.xamp.sa) v(xtz.xamp.sb)
.endc
