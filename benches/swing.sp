telzero output swing: the level source ramped in state r at noise gain 2, 0 V common mode, 10 pF load

.include ../design/bias.spice
.include ../design/core.spice
.include ../design/main_amp.spice
.include ../design/null_amp.spice
.include ../design/drivers.spice
.include ../design/overload.spice
.include ../design/guard.spice
.include ../design/telzero_amp.spice

vsup vdd 0 dc {vdd}
vrefsup isup 0 dc {vdd}
iref isup iref dc 2u
riref isup iref 100meg

vcm src 0 dc 0
rin src inp 1k
* out = -level: from mid-supply to 0.3 V at 1 mV/us, then at 0.1 mV/us to 50 mV past vss; back, and
* the same towards vdd
.param mid={-vdd/2} fast={(vdd/2 - 0.3)*1m} slow={0.35*10m}
vlevel lev 0 pwl(0 {mid} 20u {mid} {20u + fast} -0.3 {20u + fast + slow} 0.05
+ {70u + fast + slow} {mid} {90u + fast + slow} {mid} {90u + 2*fast + slow} {0.3 - vdd}
+ {90u + 2*fast + 2*slow} {-vdd - 0.05})
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55

* state r: both reset requests high, corrections held at zero
xamp vdd 0 inp inn inp out iref 0 0 vdd vdd overload guard telzero_amp

.csparam stop={90u + (vdd - 0.6)*1m + 0.35*20m}

* A slow transient ramp stands in for a dc sweep, which needs gmin stepping at every point here
* (0.5 s a point). At 0.1 mV/us the loop's dynamic error is about 8 uV.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(inp) v(inn) v(lev)
tran 1u $&stop 0 2u
wrdata swing.txt v(lev) v(out) v(inp) v(inn)
.endc
