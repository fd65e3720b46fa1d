telzero in-range output steps: out stepped up and down twice through the level source with ready high

.include ../design/telzero_amp.spice
.include ../rtl/sequencer.spice

* inject: offset injected between inp and the main pair's gate, either sign
* dv: out's step, centred on mid-supply; out starts low and steps up, down, up and down
* edge: the level source's edge time
* end_1 to end_4: where each step ends, from the clock edge that starts its phase B: 9.3u and 9.8u
* end in the last microsecond of phase B; 0.09u straddles the change from A to B and 10.09u the
* change from B to A with either edge, starting before the old phase's switches open (about 5 ns
* after the clock edge) and ending after the new phase's close (33 to about 70 ns after it over the
* corners); 15u lies inside phase A
* en rises at 3 us; the sequencer runs long cycles (A and three periods of B) from 25, 65 and 105 us
* and plain cycles from 145 us, so phase A runs from 145 us + k 20 us and phase B from 155 us + k 20
* us, and ready rises at 165 us; step k ends at 115 us + k 80 us + end_k, each followed by at least three
* whole auto-zero cycles
.param inject=0.02 dv=0.01 edge=100n end_1=9.8u end_2=9.8u end_3=9.8u end_4=9.8u

vsup vdd 0 dc {vdd}
vrefsup isup 0 dc {vdd}
iref isup iref dc 2u
riref isup iref 100meg

vclock clocksource 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 3u 0 3.005u {vdd})
renable enablesource en 1k

vcm src 0 dc 0
rin src inp 1k
vinject gp inp dc {inject}
* out = 2 inn - lev with equal resistors, so lev moves out by its own step, reversed
vlevel lev 0 pwl(0 {dv/2 - vdd/2} {195u + end_1 - edge} {dv/2 - vdd/2} {195u + end_1} {-dv/2 - vdd/2}
+ {275u + end_2 - edge} {-dv/2 - vdd/2} {275u + end_2} {dv/2 - vdd/2}
+ {355u + end_3 - edge} {dv/2 - vdd/2} {355u + end_3} {-dv/2 - vdd/2}
+ {435u + end_4 - edge} {-dv/2 - vdd/2} {435u + end_4} {dv/2 - vdd/2})
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55

xamp vdd 0 inp inn gp out iref phi_a phi_b phi_ra phi_rb overload guard telzero_amp
xsequencer vdd 0 clk en overload guard phi_a phi_b phi_ra phi_rb ready sequencer

* a time step of at most 100 ns: against 20 ns, the figures moved by under 0.4% (10 mV and 0.6 V,
* both edges, at tt)
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(gp) v(out) v(lev) v(ready) v(xamp.sa) v(xamp.sb) v(guard)
tran 20n 516u 0 100n
let injected = v(gp) - v(inp)
wrdata step.txt v(inp) v(inn) injected v(out) v(lev) v(ready) v(xamp.sa) v(xamp.sb) v(guard)
.endc
