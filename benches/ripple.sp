telzero supply ripple and ground bounce at the switch edges, with 20 mV injected in each sign

.include ../design/telzero_amp.spice
.include ../rtl/sequencer.spice

.param level0={-vdd/2}

* ripple cases, selected by the rows: none by default
.param sine_pp=0 sine_hz=2e6 sine_deg=0
.param square_pp=0 square_hz=500e3 square_lead=10n
.param bounce=0
.param ground_square_pp=0

* The phase switches open 4.7 ns after each rising clock edge starts (tt). sine_deg is the sine's
* phase at that instant, and the square's 20 ns edge is centred square_lead before it.
.param opening={5u + 4.7n}
.param square_start={opening - square_lead - 10n}

vsup supply 0 dc {vdd}
vsine sine supply sin(0 {sine_pp/2} {sine_hz} 0 0 {90 + sine_deg - 360*sine_hz*opening})
vsquare vdd sine pulse({-square_pp/2} {square_pp/2} {square_start - floor(square_start*square_hz)/square_hz} 20n 20n {0.5/square_hz - 20n} {1/square_hz})
* ground bounce on the block's vss pin, 30 ns around each opening
vbounce vss ground pulse(0 {bounce} {opening - 20n} 5n 5n 30n 10u)
* ground square on the block's vss pin, timed as the supply's square
vground ground 0 pulse({-ground_square_pp/2} {ground_square_pp/2} {square_start - floor(square_start*square_hz)/square_hz} 20n 20n {0.5/square_hz - 20n} {1/square_hz})

vrefsup isup 0 dc {vdd}
iref isup iref dc 2u
riref isup iref 100meg

vclock clocksource 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 3u 0 3.005u {vdd} 246u {vdd} 246.005u 0 253u 0 253.005u {vdd} 496u {vdd} 496.005u 0)
renable enablesource en 1k

vcm src 0 dc 0
rin src inp 1k
vinject gp inp pwl(0 20m 249u 20m 250u -20m)
vlevel lev 0 dc {level0}
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55

xamp vdd vss inp inn gp out iref phi_a phi_b phi_ra phi_rb overload guard telzero_amp
xsequencer vdd vss clk en overload guard phi_a phi_b phi_ra phi_rb ready sequencer

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(gp) v(en) v(clk) v(ready) v(xamp.sa) v(xamp.sb) v(vdd) v(vss) v(guard)
tran 20n 497u 0 20n
let injected = v(gp) - v(inp)
let supply = v(vdd) - v(vss)
wrdata ripple.txt v(inp) v(inn) injected v(en) v(clk) v(ready) v(xamp.sa) v(xamp.sb) supply v(vss) v(guard)
.endc
