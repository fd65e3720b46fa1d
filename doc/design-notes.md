# Design notes

The scheme is the nulling-amplifier auto-zero amplifier of the ICL7650 family, as described in
section 2.3 (Auto-zero amplifier AZA) of "Two-stage operational amplifier with automatic offset
compensation" (master's thesis, in Czech). System figures below come from the benches in benches/,
run by signoff on the schematic. Device figures (gm, currents, ratios) come from operating-point
runs of each block on its own during design, which are not kept as benches.

## Choices

### Clock and phases
The clock is 100 kHz. Phase A (nulling amplifier zeroes itself onto CA) takes a whole clock period
and phase B (nulling amplifier corrects the main amplifier onto CB) the next, so one auto-zero cycle
is 20 us. While the loops acquire, a cycle that starts more than three edges before ready is due is
long: phase A and three periods of phase B (see Phase-B time constant). The drivers' break-before-make gap is 28 ns (ff_hot) to 62 ns (ss_hot), printed as
gap_min_ns by the function bench.

### Main amplifier
The main pair M1/M2 is pfet_01v8_lvt w=32 l=0.8 at 6 uA a side (gm 95 uS, 25.6 um^2), on a well of
its own (see Input pairs' wells). Its tail is a pfet_01v8 w=38 l=2 (12 uA, Vdsat 0.11 to 0.16 V).
The folding sinks are 13 unit nfets a side (12.4 uA). The auxiliary pair MA is pfet_01v8_lvt w=1.5
l=0.5 at 2.5 uA a side (gm 24 uS), so B_M is 0.25 at tt (0.24 to 0.28 over the corners). The class-A
stage is an nfet w=10 l=0.5 at about 45 uA (gm 590 uS) with a pfet w=160 l=2 load. Cc is 4.5 pF
(MIM 47.2 x 47.2 um), with about 3 kOhm of res_high_po in series; it was 7 pF (2.0 MHz and 80 deg at
tt, 1.67 MHz at ss_hot) until the phase-B loop was slowed, and was lowered for the ground square's
margin (see Phase-B time constant). The figures at every corner are in the README.

### Nulling amplifier
The nulling pair N1/N2 is pfet_01v8_lvt w=8 l=8 at 0.5 uA a side (gm_N 6.3 uS), in moderate
inversion. Its gain comes from split nfet cascodes over unit sinks (a long w=2 l=8 under a short
lvt w=2 l=0.5, both on vbnc) and a pfet w=4 l=4 mirror with split pfet cascodes (w=8 l=2 under
w=2 l=0.5, both on vbpc): A_N is 95.3 dB at tt, 93.6 dB at ss_cold and 94.3 dB at ff_hot (the
nulling bench's phase-B loop gain at noise gain 1 over the model bench's B_M, 0.3 V common mode,
core extracted; 86.6, 87.1 and 84.4 dB with the cascodes before). NA is pfet_01v8_lvt w=6 l=4 at
0.15 uA a side (gm 2.45 uS), so B_N is 0.39.

The output side is steered into one branch per hold (see Nulling output steered per hold): nout_a
only ever meets CA+ and nout_b only CB+. Each branch is the short top of each split cascode, whose
gate is switched (on at vbnc or vbpc, off at vss or vdd), and 0.1 pF of MIM from its output to
vdd. The long devices are shared by both branches: the nfet one takes about 0.16 V from the fold
node and none from the output's floor.

### Nulling loop crossover
gm_N was chosen for the loop crossovers and not for speed of the amplifier itself: with 4 pF holds
the phase-A loop crosses at 79 to 110 kHz and the phase-B loop (noise gain 10) at 45 to 74 kHz over
the corners, with at least 70.5 deg. Phase B is kept above the plan's one-fifth rule (about 26 kHz at
ss_hot) because a faster loop removed more of the charge that the single nulling output carried
between CA and CB at each phase change. Phase A does not involve the main loop, so it is faster
still. With the steered output and its 0.1 pF a branch the crossovers are about 5% lower: phase A
74 to 104 kHz and phase B 42 to 70 kHz over the corners (nulling bench, schematic). With CB at 11.8
pF a plate the phase-B loop crosses near 20 kHz at tt (nulling bench, core extracted, 84 deg), under
the one-fifth rule now that the steered outputs carry no charge between the holds.

### Hold capacitors and switches
CA is 4 pF on each plate (four 1 pF MIM units a plate). CB is 11.80 pF on each plate, six stacked
units a plate (a cap_mim_m3_1 of 1.000 pF under a cap_mim_m3_2 of 0.967 pF), so that the phase-B
loop is about three times slower than with 4 pF (see Phase-B time constant); CA stays at 4 pF, as
large as CB once was, since an error on CA reaches the input unreduced. The switches are transmission gates of nfet and pfet w=0.84 l=0.15 with half-size
dummies on the hold side. Each nulling output meets only its own hold's plus plate, so no phase
change moves a hold toward the other hold's level.

### Bias
Every bias current is mirrored from the 2 uA at iref, so the block has no start-up circuit, and
removing iref turns off every bias current. The drivers' logic and the sequencer stay on vdd and
leak, so the supply current with iref removed does not fall under 1 nA and rises steeply with
temperature; no bench of the project measures it. vbp is referred to vdd. vref_aux comes from an
lvt replica 0.3 V under vdd, taken straight from the replica node and decoupled to vdd (see Supply ripple at the
sampling instant): 0.89 V at tt, 0.56 V at ss_cold, 0.82 V at ss_hot, 1.25 V at ff_hot. The block
draws about 6 uA including iref.

### Sequencer
The sequencer has nineteen flip-flops, three of them for the phase-B guard's input. en passes through two flip-flops cleared while en is low, a
two-bit slot counts the periods of each cycle (slot 0 is phase A, the others phase B), a flop marks a
long cycle, and one register drives both reset requests. ready rises at the 16th rising edge after en
is sampled high (ready_cycles is 17 counted from en's own edge). A cycle that starts more than three
edges before ready is due (the count under 12) is long, A and three periods of B; every other cycle
is A and one period of B. Every cycle is two or four periods, so A and B keep their periods' parity
and the cycles from four edges before ready on are the plain cycles of before; after an overload,
whose latch restarts the count, the re-acquisition runs long cycles too.

### Simulation time
The first whole-circuit transient (function bench, 660 us at tt) took 37 s of CPU; with the core
extracted it takes 50 s. `make signoff` with the core extracted, the windup cases and the ripple
bench took 12.4 minutes on 8 cores (90.5 CPU minutes), both configurations and their faults
included. The longest single runs are the ripple cases, about 90 s of CPU each at 497 us. With the
wells' filters, the steered nulling output and the ground-square cases, .ci/run on a clean clone of
commit bfbc816 took 19 min 58 s on 8 cores (140 CPU minutes, 713% CPU), setup and tests included.
With the holds bench, the step rows (three runs of 516 us at each corner, about 11 CPU minutes) and
the model bench's longer injected steps, .ci/run on a clean clone of commit 4fb2c6f took 20 min 11 s
(146 CPU minutes, 736% CPU).

### Overload detector
The detector (design/overload.spice) is a window comparator on out made of two common-gate
comparators. At the top edge 0.5 uA from vbn flows through 180 kOhm of res_high_po_0p35, which sets
a reference about 90 mV under vdd, so the edge follows vdd. A diode-connected pfet (w=2 l=1) sits
at the reference and drives the gate of a matched pfet whose source is out. That device outruns its
own 0.5 uA sink only once out is above the reference. The bottom edge is the same in nfets, on
0.5 uA from vbp through 140 kOhm. Inside the linear range both sense devices are off, so out
carries no load. While an edge is flagged, a switched source of about 0.23 uA adds to its resistor
current, which moves the exit level inward by 29 to 50 mV. The flag is a NAND of both edges and a
bias-present node, buffered to vdd and vss levels. With iref removed, vbn falls and a weak pfet
(eight w=0.42 l=10 in series, 0.1 to 0.2 uA) pulls the node unbiased high against a vbn unit of
about 1 uA that otherwise holds it low. That forces the flag high, the safe level, because it holds
phase B and ready off, and parks both sense nodes at a rail so that no gate draws current.

The overload bench (benches/overload.sp) sweeps out at 9 mV/us through a 1 kOhm source, then steps
it at 1.8 V/us. Figures from `signoff sim` on the schematic, top edge in mV under vdd:

| Corner | Bottom enter | Bottom exit | Top enter | Top exit | Delay | Current |
|---|---|---|---|---|---|---|
| tt | 71.3 mV | 102.1 mV | 86.0 mV | 128.1 mV | 26 ns | 1.13 uA |
| ss_cold | 74.2 mV | 106.9 mV | 91.4 mV | 142.2 mV | 26 ns | 1.09 uA |
| ss_hot | 82.2 mV | 118.8 mV | 97.5 mV | 138.9 mV | 30 ns | 1.07 uA |
| ff_hot | 68.2 mV | 97.9 mV | 80.5 mV | 114.5 mV | 28 ns | 1.17 uA |

With iref removed the flag stays at vdd over the whole sweep at every corner. The saturated levels
of the output stage were taken from a DC sweep of the level source at noise gain 2 in a static
phase B (schematic, exploratory deck): out stops 9 to 21 mV above vss (21 mV at ss_hot) and 20 to
36 mV under vdd (36 mV at ff_hot with the level source at -2 V). The rows therefore hold both
bottom thresholds between 40 and 150 mV and both top thresholds between 50 and 200 mV under vdd.

### Overload latch
The sequencer takes the flag as the input overload. The flag or en low clears phi_b, the ready
count and ready asynchronously, and sets the flop caught. caught falls at the first rising edge
after the flag, and two more flops carry it as a synchroniser. The latch is the OR of the three, so
it clears on the third rising edge that finds the flag low, 20 to 30 us after the flag fell. While
the latch is set, phase A takes phase B's period, so the nulling output stays in a loop. phi_a is
registered, so for the rest of a B period that the flag cuts short neither phase runs and the
nulling output rails; the next phase A shares nout's charge with CA+ (11.7 fF on the schematic,
17.7 fF extracted) and settles it. Phase B
closes again only at the start of a B period, and ready rises 16 rising edges after the clear.
`synth -top sequencer` after read_slang gives 14 flops (12 with asynchronous clear, 2 with
asynchronous set, all mapped by dfflibmap onto sky130_fd_sc_hd) and no latch. A short Icarus bench
(not kept) checked that the requests never overlap, the latch clears 20.0 to 30.0 us after the flag
falls, ready returns 16 edges after the clear, no phase B runs during a 300 us flag, en low clears
everything with the flag high, and no output is unknown after en falls.

### Guard input
The sequencer takes the phase-B guard's flag as the input guard. The flag counts only in a phase B
that started with ready high (the register armed, set at that phase's start edge with ready's next
value, so the phase B that starts at ready's own edge counts too) and while phi_b is high, since
ready is low whenever the latch is set. A counted flag clears phi_b asynchronously, as the overload
flag does; phi_b's input is low for the rest of the period, so the next edge starts phase A and
phase B runs again at its next period. was_cut marks a period that ends armed with phi_b low and
holds it over phase A, and armed_twice is set at the next phase B's start when it is set; the flag
in that phase B is the trip, which joins en and the overload flag on stop and so sets the same
latch, with the same clearing. A phase B that runs whole clears was_cut.

armed and armed_twice are registers, not gates of ready and phi_b, for two reasons. A flag gated by
phi_b clears phi_b, so it would clear its own reset after one cell delay (a pulse on a reset pin no
wider than the loop); and the trip clears ready, so a trip gated by ready would do the same. A gate
of two registers that change on the same edge (was_cut rising as armed falls) would glitch with the
flag still high in the 20 ns the guard takes to fall. The arming registers are cleared by en and
the overload flag but not by the trip, so the flags reach every asynchronous pin through one gate
and no loop. A flag in phase A, in R, before ready or while the latch is set leaves no state.
The guard block drives the input in design/telzero.spice and in the benches' own instances; the
model bench takes the model's guard, and the reset test ties it low.

flow/run with the guard input: 60 cells after synthesis, 19 of them flip-flops; routed with no DRC
entry and no antenna violation, 29 hold buffers from CTS repair (the arming registers reach the
asynchronous pins of phi_b, caught, count and ready, which adds removal paths). Worst slack 1.13 ns
at the slow corner (hold; setup 2.44 ns on the reset request's output path) and 0.21 ns at the fast
one (hold; setup 3.98 ns); the removal check of phi_b's clear from armed_twice keeps 1.35 and
0.28 ns, and en keeps 3.37 ns of its 5 ns bound to caught at the slow corner. The flow took 79 s.

### Overload recovery bench
The windup bench drives out to a rail with the level source of the noise-gain-2 network, 0.3 V past
the rail, with 100 ns edges. The deck parameter rail picks the rail and overload_case the length:
3 us inside a phase B, 3 us across the edge from phase A to phase B, and 300 us. Figures from
`signoff sim` on the schematic (the last column gives the high rail, then the low):

| Corner | Offset with ready high | Clock periods from out's return to ready | Phase B closed after out left its range |
|---|---|---|---|
| tt | 2.7 uV | 18.4, 18.9, 18.7 | 173 ns, 176 ns |
| ss_cold | 2.4 uV | 18.4, 18.9, 18.7 | 148 ns, 136 ns |
| ss_hot | 2.8 uV | 18.4, 18.9, 18.7 | 201 ns, 255 ns |
| ff_hot | 9.8 uV | 18.4, 18.9, 18.7 | 227 ns, 257 ns |

The periods to ready are for the three cases in order. Phase B stays open in the case across the
edge, because it never closes during the overload. Most of the time to opening is out's approach
from the edge of the linear range to the flag's threshold, and the detector itself takes 26 to 30 ns.
Phase B first closes again 34 to 39 us after out is back. The six cases take about 30 s of CPU each
at tt and 45 s for the long one. With the core extracted, `make signoff` gives 8.1 uV at tt and
9.5 uV worst (ss_cold, low rail, across the edge) over all six cases.

## Failures

### Current does not scale with width
Cause: the unit bias devices (nfet w=1 l=2, pfet w=2 l=2) are narrow, and narrow-width effects
changed their density. An nfet w=12 carried 15.4 uA at tt where 12 were meant, a pfet w=10 carried
3.3 uA where 5 were meant. Fix: sinks are repeated unit instances, and the wide pfet sources were
sized by simulation.

### Main amplifier bandwidth short with 8 pF
Cause: with Cc 8 pF and the first pair (w=25 l=1, gm 90 uS) the UGB was 1.66 MHz at tt, pointing to
about 1.4 MHz at ss_hot with high capacitance. Fix: pair w=32 l=0.8 and Cc 7 pF.

### Supply rejection of the main amplifier at ff_hot
Cause: at ff, 125 C, 1.71 V and 0 V common mode the PSRR was 58 dB at 10 kHz. The mirror node follows
vdd and pulls the folding node through the NMOS cascode, while the main pair runs near triode. Fix:
NMOS cascodes at l=1, giving 63 dB there.

### Nulling gain 66 dB in the first cut
Cause: L=0.5 cascodes over 1.25 uA sinks; the sink's output conductance set the gain. Fix: cascodes
at the same density with L=8, unit sinks, the pair at w=8 l=8, giving 81.5 dB.

### Nulling output floor at ss_cold
Cause: vref_aux at ss_cold (about 0.58 V) sat too near the nulling amplifier's output floor
(about 0.43 V). Fix: a wider NA at lower current, which lowers its Vsg and raises vref_aux.

### Supply rejection in phase B was 28 dB
Cause: the hold capacitors had their bottom plates on vss while vref_aux, which ties the minus
plates, follows vdd (its replica is referred to vdd, as the auxiliary tails are). In phase B cb_n
then moved with vdd and cb_p did not, and B_M carried the difference to the input: 28 dB at 10 kHz
in phase B against 68 dB in state R. Fix: the bottom plates of all four holds on vdd, which is low
impedance as the kit asks. Phase B now gives 63.7 dB at tt.

### vref_aux follower output impedance
Cause: a follower at the replica's current density had only about 12 uS, an output impedance of
81 kOhm. Fix: a wide weak-inversion pair on three unit tails, 35 to 50 kOhm.

### Sequencer outputs unknown at power-up
Cause: Icarus clears the registers on an edge of en, where the cells clear on its level, and
d_cosim starts its outputs low, so at the operating point every request was low and the registers
stayed unknown until the first clock. Fix: the d_cosim adapter (now rtl/sequencer.spice) gives en an early
edge at power-up and holds the reset requests high through the operating point. This is part of the
simulation wrapper of the logic, not of an analog block.

### Overload hysteresis too wide
Cause: the first hysteresis sources (nfet w=1 l=5 at vbn, pfet w=2 l=5 at vbp) carried 0.5 and
0.4 uA, not 0.2: at tt the top edge left only at 177 mV under vdd and the bottom at 136 mV, close
to the linear range's edges. Fix: l=12 and l=9, and 140 kOhm in place of 150 kOhm at the bottom.
The exits are now 114 to 142 mV under vdd and 98 to 119 mV.

### Overload detector current at ff_hot
Cause: the detector's gates were at minimum length, and at ff, 125 C their off-state leakage added
0.77 uA: the detector drew 2.12 uA against 1.26 uA at tt. Fix: every gate at l=0.5, and the
always-on pull-up of four l=20 devices in place of two. It now draws 1.07 to 1.17 uA at every
corner, with 26 to 30 ns of delay.

### Weak pull-up outside the model's range at ss
Cause: the detector's always-on pull-up was four pfet w=0.42 l=20 in series. At ss the kit's
model gives that size a negative pclm, which ngspice's model check refuses; signoff runs with the
check off, so the benches ran on a device outside its fit. Found by running the ac deck of every
corner with the check on. Fix: eight l=10 units in series, the same length; the detector bench's
thresholds, delay and current are unchanged to 0.01 mV at every corner, and the ac deck shows no
model error at any corner.

### Overload latch with two asynchronous controls
Cause: the first latch was a flop set by the flag and cleared by en, both asynchronously.
read_slang refuses two asynchronous loads, and the form with one load of value en gives
$_ALDFF_ cells that dfflibmap does not map onto sky130_fd_sc_hd. Fix: the flag sets only caught,
en clears only the synchroniser after it, and the latch is their OR.

## Supply ripple at the sampling instant

A hold pair stores the difference of its two plates at the instant that its switches open. The
plus plate follows nout and the minus plate follows vref_aux, and the bottom plates of all four
holds are on vdd. Supply ripple is therefore stored as offset unless both plates follow vdd (and
vss) alike at that instant, within the 0.5% that the architecture budgets. Ripple from logic on the
same supply is locked to the clock, so it is at the same phase at every opening and does not
average out. The phase switches open 4.7 ns after the clock's rising edge starts (tt), and the next
phase closes 28 to 62 ns later.

### Coupling of the plates
The table gives the transfer from vdd and from vss to each plate of the pair that is tracking, with
the other pair held: phase A (phi_a alone, ca_p on nout and ca_n on vref_aux) and phase B (phi_b
alone, cb_p on nout and cb_n on vref_aux). It comes from scratch .ac runs of telzero_amp at tt, 0 V
common mode, noise gain 2 (schematic), not kept as a bench. The difference is the magnitude of the
complex difference, the share of the ripple that a pair stores.

| Plate, from vdd | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 10 MHz | 50 MHz | worst, 0.1 to 50 MHz |
|---|---|---|---|---|---|---|---|
| ca_p, first circuit | 0.979 | 0.982 | 0.997 | 1.003 | 0.996 | 0.996 | |
| ca_n, first circuit | 0.978 | 0.960 | 0.896 | 0.868 | 0.871 | 0.976 | |
| CA difference, first circuit | 2.2% | 6.1% | 12.2% | 14.0% | 13.4% | 6.0% | 14.3% |
| CB difference, first circuit | 2.5% | 6.3% | 11.9% | 13.2% | 13.9% | 6.2% | 14.3% |
| ca_p, now | 0.999 | 1.000 | 1.000 | 1.000 | 0.996 | 0.996 | |
| ca_n, now | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | |
| CA difference, now | 0.06% | 0.09% | 0.11% | 0.16% | 0.37% | 0.30% | 0.37% |
| CB difference, now | 0.13% | 0.26% | 0.60% | 0.72% | 0.30% | 0.44% | 0.72% |

| Plate, from vss | 100 kHz | 300 kHz | 1 MHz | 2 MHz | 10 MHz | 50 MHz | worst, 0.1 to 50 MHz |
|---|---|---|---|---|---|---|---|
| CA difference, first circuit | 2.2% | 6.0% | 12.2% | 13.9% | 13.5% | 6.1% | 14.2% |
| CB difference, first circuit | 12.5% | 15.6% | 15.2% | 10.9% | 13.8% | 6.1% | 16.4% |
| CA difference, now | 0.05% | 0.06% | 0.05% | 0.10% | 0.27% | 0.34% | 0.34% |
| CB difference, now | 10.8% | 12.3% | 9.9% | 6.2% | 0.17% | 0.34% | 12.3% |

Each source of coupling, as found:
- Plus plate through nout: 0.996 to 1.003 of vdd at every frequency. In phase A the nulling loop
  makes nout follow vref_aux below its 100 kHz crossover, and above it the 4 pF hold to vdd
  dominates; the 0.4% left above 5 MHz is nout's own capacitance to vss (cascode drain, switches,
  wire), behind the switch.
- Minus plate through vref_aux: 0.87 of vdd in the first circuit. The 0.8 pF MIM of the follower's
  output was on vss, and the follower itself followed its vdd-referred input with a gain of 0.983
  (DC sweep of vdd), so the minus plate fell short of the plus plate by 1.7% below the follower's
  bandwidth and by 13% above it. Now the replica node itself follows vdd with 1.0002 at DC and
  0.999 above 30 kHz.
- Bottom plates: on vdd, so a held plate follows vdd with its own 4 pF; the two plates of a pair
  are alike there.
- Switch charge: the switch gates swing from vdd to vss, so the charge injected at opening depends
  on the ripple at that instant. It is common to the two plates of a pair. Across an opening the
  held difference changes by 2.0 to 2.7 uV with no ripple and by at most 2.4 uV more with 10 mV of
  ripple or 40 mV of bounce at that instant (scratch transients at tt, final circuit).
- CB from vss in phase B, 6 to 12% from 100 kHz to 2 MHz: this is no plate coupling. The class-A
  nfet output stage and the inputs move with vss, so inp - inn carries the negative-rail
  rejection of the main loop (about 16 dB at 300 kHz), and phase B integrates that real input
  error onto CB. Its 0.6 to 0.7% from vdd at 1 to 2 MHz has the same origin (see Input coupling
  below). Bounce pulses at the openings reach CB only through the few ns before opening.

Held differences at the opening, from scratch transients of the ripple bench cut to 75 us (tt,
schematic), each the held value 30 ns after opening less that of a run without ripple:

| Case | CA, first circuit | CB, first circuit | CA, now | CB, now |
|---|---|---|---|---|
| 2 MHz sine, peak at the opening (10 mV) | +1372 uV | -936 to -983 uV | +13 uV | -86 to -87 uV |
| 500 kHz square, rising edge ending at the opening | +1866 uV | -1209 to -1272 uV | -49 uV | +56 to +60 uV |
| vss up 40 mV around the opening | not run | not run | +49 uV | -14 to -15 uV |

### vref_aux taken from the replica and decoupled to vdd
The follower and its 0.8 pF to vss are gone. The replica node (330 kOhm of res_high_po_0p35 from
vdd, an lvt diode w=2 l=1 at 0.9 uA, a cascoded sink of four units two deep) is vref_aux itself.
Its eight lvt gates (w=10 l=15, about 8 pF) already sat on vdd, and the 0.8 pF MIM moves to vdd
too (bottom plate on vdd, the low-impedance side), so vref_aux carries about 9 pF to vdd plus the
connected minus plates. vref_aux is a 330 kOhm node at DC; above 30 kHz the capacitance to vdd sets
its impedance, below the follower's 35 to 50 kOhm from 500 kHz up. It only feeds gates and
switches, and a switch opening moves it by about 27 uV, which settles within 1 us and which the
nulling loop tracks. The levels stay where the follower put them: 0.888 V at tt, 0.565 V at
ss_cold, 0.818 V at ss_hot, 1.250 V at ff_hot (0.571, 0.820 and 1.242 V before). The supply
current falls by 3.2 uA. vref_aux noise above 50 kHz falls from 116 to 60 uV rms (.noise of
telzero_amp in phase A at tt, schematic), since the follower's own noise is gone.

Figures after the change, by `signoff sim` on the schematic:

| Bench | tt | worst (where) | before (tt, worst) |
|---|---|---|---|
| offset, 20 mV in both signs | 26.6 uV | 39.1 uV (ff_hot) | 26.6 uV, 38.8 uV (ff_hot) |
| offset, 20 mismatch samples | | 40.3 uV (sample 10) | 48.7 uV (sample 17) |
| settle | 5.2 cycles | 6.2 cycles (ss_hot, ff_hot) | 5.2, 6.2 |
| function, offset after ready | 3.5 uV | 10.3 uV (ff_hot) | 3.5 uV, 10.1 uV (ff_hot) |
| supply current | 86.6 uA | | 89.8 uA |
| power_up | 2.7 uV | 10.1 uV (ff_hot) | 2.7 uV, 9.8 uV (ff_hot) |
| PSRR at 10 kHz | 68.0 dB | 64.4 dB (ss_cold, 0.6 V) | 63.7 dB, 59.8 dB (ss_hot, 0.6 V) |
| PSRR at 100 kHz | 66.1 dB | 63.3 dB (ss_cold, 0 V) | 44.4 dB, 42.4 dB (ss_hot, 0.6 V) |
| dc_gain, ugb, phase margin | 103.8 dB, 2.02 MHz, 80.1 deg | 96.9 dB (ff_hot), 1.67 MHz (ss_hot), 77.3 deg (ff_hot) | unchanged |
| nulling phase margin | 72.2 deg | 70.4 deg (ss_cold, 0.6 V) | 72.2, 70.5 deg |

The raw-offset sigma of the 20 samples reads 3.68 mV against 4.25 mV before: the bias block has
fewer devices, so the fixed seeds fall on other devices.

### Ripple bench
benches/ripple.sp is the offset bench's circuit (telzero_amp, the sequencer's simulation view,
the injection source between inp and gp, 0 V common mode, the noise-gain-2 network of
res_high_po, 10 pF of MIM) with sources in series with vdd and between the bench's ground and the
block's vss. en is pulsed once for +20 mV and once for -20 mV injected, each pulse long enough
for ready (16 rising edges) and four more auto-zero cycles: 497 us in all. The figure is the
project's final value (per-phase means over each phase window, last four auto-zero cycles, the
larger magnitude of both phases and both signs); the measurement fails if ready is low anywhere
in those windows. Each case is a row parameter, so signoff runs them in parallel:

| Row | Case |
|---|---|
| ripple_locked | 20 mV p-p sine at 2 MHz on vdd, peak (sine_deg 0) or trough (180) at every opening |
| ripple_square | 500 kHz square of 20 mV p-p with 20 ns edges, a rising or a falling edge ending at every opening |
| ripple_unlocked | 20 mV p-p sine at 1.9371 MHz, not locked |
| ground_bounce | the block's vss 40 mV up or down, 5 ns edges, 30 ns flat around every opening |

The opening is placed at 5 us + 4.7 ns after each 10 us (tt); at the other corners the drivers
move it by a few ns, which a 2 MHz sine and a 30 ns pulse do not notice. The edge of the square
was placed by scratch runs at tt on a first version of the change: ending at the opening gave a
phase-B shift of -43 uV, lying in the gap -16 uV, and 300 ns before the opening +8 uV. The time step is at most 20 ns, with
breakpoints at every edge of the sources; a run at 10 ns changed the square case by 0.3 uV. One
run takes 43 s of CPU at tt (59 s at 10 ns).

signoff refuses a row parameter that appears only inside another .param, so the ripple's phase
and the square's delay are written out in the source lines.

Results, `signoff sim ... ripple` on the schematic:

| Row | tt | ss_cold | ss_hot | ff_hot | first circuit, tt |
|---|---|---|---|---|---|
| ripple_locked | 33.2 uV | 46.1 uV | 44.9 uV | 44.2 uV | 555 uV |
| ripple_square | 72.2 uV | 94.6 uV | 97.7 uV | 77.2 uV | 725 uV |
| ripple_unlocked | 26.7 uV | 31.3 uV | 35.6 uV | 39.2 uV | 41.0 uV |
| ground_bounce | 44.6 uV | 63.2 uV | 51.3 uV | 48.4 uV | 1980 uV |

With no ripple the same bench gives 26.6 uV at tt, so the ripple adds +-18 uV (sine) and up to
46 uV (square) at tt. The first-circuit column is from scratch runs of this bench on the first
circuit (peak case: 548 uV).

### Input coupling, the square case's remaining term
The square case is the largest, and its phase-B shift (-46 uV at tt, about -62 uV at ss_cold
and ss_hot) is mostly no plate coupling. A vdd edge couples into inn, which sits behind the 25 kOhm of
the feedback network: 0.55 of vdd at 10 MHz (.ac, tt), mostly through the nulling pair's gate
capacitance to its n-well on vdd. inp - inn then shows -8 mV for about 20 ns. In the gap ng holds
the value that inn had when sz opened, while inn recovers, so the open nulling amplifier sees up to
5.7 mV (182 pV s over the 39 ns gap); its fold nodes deliver that charge into cb_p after sb
closes, together with the main loop's recovery (81 pV s), and CB starts phase B about 500 uV off.
The phase-B loop removes it with its 2.6 us time constant, which leaves the shift in the phase-B
mean. The longer gap at ss_hot (62 ns) makes it worse there. With the feedback network made
frequency-flat by 10 pF across each resistor, the phase-B shift falls from -46 to -19 uV at tt
(scratch run), which confirms the path. The architecture's 30 uV for supply coupling is exceeded
in this case; the row holds with 2.3 uV to spare at ss_hot.

### Square case with the drawn core, before the wells of their own
With the core extracted, ripple_square misses at ss_hot: 121.2 uV (edge falling into the opening)
and 105.4 uV (rising), `signoff sim signoff/telzero.toml ripple --corner ss_hot`. The other three
ripple rows hold there (53.0, 50.3 and 53.4 uV). Without ripple the same bench gives 50.5 uV at
ss_hot, so the square adds about 70 uV to the phase-B mean and 30 uV to phase A.

The shift belongs to the edge at the phase change, not to the ripple's mean: with the square's edge
ending 300 ns before the opening the bench gives 51.0 uV, within 0.5 uV of no ripple. Saved nodes
of a scratch run (extracted core, ss_hot, around one change from A to B) show the sequence. The
falling vdd edge pulls inn by -7.9 mV, because inn sits behind the feedback network and the pairs'
common sources (sn, sm) follow vdd through their source junctions in the n-wells and couple into
it through the gate capacitance. ng follows inn until sz opens, then holds -6 mV against inn for
the gap of about 60 ns, and the open nulling amplifier moves nout by -13 mV. Once sb closes, inn overshoots
by +1.5 mV and recovers over about 300 ns with the main loop, and the nulling loop integrates that
real input error: cb_p moves 0.62 mV in the first 300 ns of phase B, about 150 uV at the input,
which the phase-B loop then removes with its time constant. The phase-A shift is the part of this
that is still on CB at the next opening. The held differences at the openings, ca_p - ca_n and
cb_p - cb_n, move by only +56 uV and -97 uV, so plate coupling is no longer the term.

The three attempts, each on the extracted netlist at ss_hot with the falling edge into the opening:

| Attempt | Figure |
|---|---|
| vref_aux from its replica, decoupled to vdd (the design as it stands) | 121.2 uV |
| nulling pair w=4 l=4 in place of w=8 l=8 (a quarter of the gate area on inn) | 112.8 uV |
| hold pairs doubled: CB 8 pF; CA 8 pF; both | 121.9, 118.8, 119.4 uV |
| (nulling pair wells on sn, for comparison) | 220.3 uV |

Larger holds cannot help: the charge that the edge leaves on cb_p falls with CB, but the loop that
removes it slows by the same factor, so its mean over the phase is the same. The smaller pair
removes only the nulling pair's share of the input coupling, and wells on sn bring back the
headroom failure of the plan's review (the sign-dependent offset grows to 220 uV). What is left is
the input stage's capacitance from vdd into a high-impedance inn; reaching 100 uV needs an input
stage whose common sources do not follow vdd (wells on a filtered supply, or sources decoupled to
the inputs), which changes both pairs and the drawn core. That is what the next section built:
with each pair's well held at vdd through a resistor and bootstrapped to its own common source,
the row is met at every corner with the core extracted.

### Input pairs' wells
Each input pair sits in a well of its own: M1/M2 and their two dummies on wm, N1/N2 and their four
dummies on wn. Each well is held at vdd's DC level through 1 MOhm of res_high_po_0p35 (l=1000,
0.93 to 1.16 MOhm over the corners) and takes its edges from its own pair's common source through
1 pF of MIM (top plate on the well, bottom plate on sm or sn, the low-impedance side). At DC the
bodies stay on vdd, so no headroom changes (review R6); for an edge the well follows the source, so
no junction current flows into the sources on a vdd edge, and the well does not follow vss either,
because its 1 pF to the source is 15 to 30 times its capacitance to substrate (review U3).

The dummies' gates are on their own well: with the gates on vdd, the nulling dummies' 64 um^2 of
gate tied wn to vdd, and inn still saw 0.33 of vdd at 10 MHz against 0.066 with the gates moved
(scratch .ac deck of telzero_amp, tt, schematic).

Time constants, from an .ac run of the well against vdd (schematic, estimates of the wells'
capacitance to substrate in place of the layout's):

| Well | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| wm | 150 kHz (1.06 us) | 127 kHz (1.25 us) | 116 kHz (1.37 us) | 178 kHz (0.89 us) |
| wn | 130 kHz (1.22 us) | 111 kHz (1.43 us) | 102 kHz (1.56 us) | 153 kHz (1.04 us) |

About 1.2 us is long against the gap (28 to 62 ns) and inn's recovery after an edge (about 300
ns), and short against vdd's ramp at power-up: the powerup bench ramps vdd from 0 to 1.8 V in 10 us
(0.18 V/us), and the well lags vdd by at most 0.19 V at tt and 0.20 V at ff_hot. No source or drain
rises above its well by more than 2 mV (at 80 ns, with everything near 0), the well is within 25 mV
of vdd 2 us after the ramp ends and within 1 mV after 5 us, and power_up keeps its margin. Under the
500 kHz square each well rides at vdd's mean +-3 mV, the same for both devices of a pair.

The drawn wells (`signoff extract`, see Drawn core) have 68 fF (wn) and 29 fF (wm) to vss and 2.2 and
0.9 fF to vdd, so with 1 pF a vss edge reaches the well with 6% and 3%, and a vdd edge with 0.2%
and 0.1% (wn before its MIM to vdd, below).

Coupling of inn from each supply, from a scratch .ac deck (closed loop at noise gain 2, 0 V common
mode, schematic), before and after:

| Source, state | tt, 1 MHz | tt, 10 MHz | ss_hot, 1 MHz | ss_hot, 10 MHz |
|---|---|---|---|---|
| vdd, state R or phase A | 0.0446 to 0.0102 | 0.572 to 0.066 | 0.0587 to 0.0130 | 0.619 to 0.069 |
| vdd, phase B | 0.0269 to 0.0059 | 0.338 to 0.029 | 0.0348 to 0.0074 | 0.368 to 0.029 |
| vss, state R or phase A | 0.356 to 0.345 | 0.293 to 0.176 | 0.403 to 0.388 | 0.228 to 0.086 |
| vss, phase B | 0.372 to 0.367 | 0.311 to 0.242 | 0.415 to 0.409 | 0.249 to 0.159 |

The ripple rows with the wells, schematic (`signoff sim ... ripple --schematic`), before and after:

| Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ripple_square, rising / falling | 72.0/66.5 to 53.9/49.5 uV | 94.3/85.8 to 63.4/55.2 uV | 97.2/90.6 to 71.0/65.5 uV | 77.2/58.4 to 64.7/50.8 uV |
| ground_bounce, +40 / -40 mV | 45.1/41.5 to 30.3/30.8 uV | 64.5/55.5 to 36.6/24.6 uV | 52.6/48.4 to 46.7/42.4 uV | 48.2/30.1 to 46.0/34.1 uV |
| ripple_locked, 0 / 180 deg | 30.1/34.2 to 26.1/31.1 uV | 34.3/47.0 to 30.2/38.7 uV | 37.7/46.2 to 32.9/35.2 uV | 32.3/45.4 to 34.3/38.1 uV |
| ripple_unlocked | 26.6 to 25.7 uV | 31.2 to 27.8 uV | 35.5 to 34.1 uV | 39.0 to 36.2 uV |

The ac rows did not move (DC gain and PSRR at 10 kHz within 0.01 dB, unity-gain bandwidth and
margin within 0.1 deg), except PSRR at 100 kHz, which loses about 2 dB (66.1 to 64.4 dB at tt)
because the well's corner sits near 100 kHz; it stays far above its 30 dB. With the core drawn and
extracted the square case is met at every corner (see README, from the whole run).

Each resistor is 30 strips of 33.33 um in series, side by side at 0.83 um, and each MIM 22.21 um
square; the two wells' filters take a strip of 109 x 38 um under the sinks (see Drawn core). The
resistor's size is a choice: 500 kOhm leaves inn at 0.11 of vdd at 10 MHz (against 0.066), and 3
MOhm gives 61.4/56.2 uV on the square at ss_hot (against 71.0/65.5 uV, schematic) for three times
the area and three times the lag at power-up.

Why about 1 us (review V4). The filter must be long against what it bootstraps, the 20 ns supply
edges and the gap, and also against the square's 1 us half period: between two edges a shorter
filter lets the well relax toward vdd's level, so each edge finds the well and the source apart
again. It must be short against vdd's ramp at power-up (10 us in the powerup bench). The wells'
strip is 109 x 38 um (about 4,100 um^2 of the core's 22,890), set by the two strings of 33.33 um
strips (about 830 um^2 each) beside the two 1 pF MIMs. A shorter resistor with the same bootstrap,
250 kOhm (0.25 us, l=250), on the schematic with CB 12 pF a plate and Cc 5 pF, the output branches
as they were (`signoff sim ... ripple --schematic`, square of 20 mV p-p on vdd, uV):

| Case | 1 MOhm | 250 kOhm |
|---|---|---|
| ss_hot, rising edge | 35.8 | 52.5 |
| ss_hot, falling edge | 55.9 | 69.8 |
| tt, rising edge | 27.8 | 33.8 |
| tt, falling edge | 33.5 | 36.5 |

It holds the row, but gives up 3 to 17 uV of its margin at the corner where the row is tightest,
for a strip that could shrink to the MIMs' height (about 1,600 um^2 less). 1 MOhm is kept. The other
ripple rows and power-up were not run with 250 kOhm.

wn's MIM to vdd. wn's junction to the substrate (68 fF extracted) couples a vss bounce into wn and
through the bootstrap into sn and the nulling pair: with the core extracted, ground_bounce gave 86.6
uV at ss_hot for +40 mV, against 61 uV before the wells had filters. On the schematic with 68 fF
from wn to vss added, a capacitor from wn to vdd took the +40 mV bounce at ss_hot from 57.6 uV to
43.0, 31.5 and 16.5 uV (68, 136 and 272 fF) and the -20 mV supply square from 43.6 to 40.4, 42.1 and
48.2 uV: on a vdd edge the capacitor brings the edge onto wn (by capacitive division about 16% of it
with 0.2 pF, against 0.2% before). xwell_split_n, 0.2 pF of cap_mim_m3_1 (9.85 um square) with its
bottom plate on vdd, is the choice; wm needs none (29 fF, no effect on the bounce). It lies under
wn's filter MIM (see Drawn core). From the extraction, wn before and after: to vdd 2.89 fF of
wiring, then the 0.2 pF MIM and 8.09 fF (Magic counts the strap's met4 over the new capm and the
well's met4 line over its vdd plate); to vss 67.97 and 67.10 fF (the vdd plate shields part of the
well's line); to sn the 1 pF MIM and 10.72 and 10.70 fF. `signoff sim signoff/telzero.toml ripple
--corner ss_hot --samples 0 -j 1` with the core extracted, no sine and no ground square, before and
after (uV):

| Case | vos_max | vos_pos_a | vos_pos_b | vos_neg_a | vos_neg_b |
|---|---|---|---|---|---|
| bounce +40 mV | 86.64 to 47.15 | 29.66 to 13.61 | 73.05 to 33.79 | 44.30 to 27.83 | 86.64 to 47.15 |
| bounce -40 mV | 48.80 to 15.12 | -15.71 to -2.84 | -48.80 to -15.12 | -0.66 to 8.26 | -34.12 to -3.85 |
| supply square -20 mV | 51.32 to 55.91 | 28.20 to 39.25 | 38.56 to 44.26 | 41.68 to 51.48 | 51.32 to 55.91 |

The bounce falls by 39 and 34 uV, mostly in phase B; the square case gains 4.6 uV, as the
schematic's trend predicts, and keeps 44 uV to its 100 uV. Not run with the capacitor: the other
corners, the +20 mV square, the other ripple rows, the ac rows of the models configuration, the
whole circuit and mismatch samples; the time constants in the table above predate it.
The whole run of .ci/run on commit 4fb2c6f, with the capacitor, the gate-steered outputs and the
slower phase-B loop, gives ground_bounce 11.9 to 37.7 uV and ripple_square 8.7 to 39.3 uV over the
four corners (core extracted); the wells' time constants above were not rerun.

### Ground square
Row ground_square (own row, at every corner) puts a 500 kHz square of 20 mV p-p with 20 ns edges
on the block's vss, an edge ending at each switch opening, and misses by a wide margin: 265 to 289
uV on the schematic, against 260 to 284 uV with the wells on vdd, since the wells are not its
path. Phase A carries it (vos_pos_a -265 uV for a rising edge, +246 uV for a falling one at ss_hot)
while phase B stays near its mean. With the core extracted, the whole run of .ci/run on commit
bfbc816 gives 260.1 uV at tt and 242.8 to 284.4 uV over the corners (worst at ss_cold, falling edge).

The class-A output stage is an nfet with its source on vss, so a vss step moves out with it (17 mV
for 20 mV at tt): with Cc from the driver's gate to out, the driver acts as a diode at high
frequency. To put out back where the feedback network wants it, the first stage must move the
driver's gate by the step against Cc, so every vss edge leaves an error area of about
dV Cc / gm_1 = dV / (2 pi GBW) at the inputs, 1.5 nV s for 20 mV. That is the in-range output step
of the plan's review (T2, U1) in another form, and no choice of wells, holds or output stage
reference removes it: a capacitor from the driver's gate to vss leaves the charge on Cc unchanged.
Phase B integrates each edge's area onto CB, which steps by about 2.5 mV for a falling edge at tt
(0.6 mV at the input), and the alternating edges cancel in the phase's mean. The edge that ends at
the opening lands after sb has opened, so CB is held about half a step from its mean, and phase A
shows it: about area / (2 tau_B) at the input.

Three attempts, each on the schematic at ss_hot with a rising vss edge, in scratch copies of the
project:

| Attempt | Figure |
|---|---|
| the design as it stands (wells bootstrapped) | 265.3 uV |
| CB 8 pF a plate (a slower phase-B loop) | 150.8 uV |
| Cc 7 to 5 pF (a smaller error area, less margin in the main loop) | 188.5 uV |
| nulling tail halved (a slower phase-B loop through gm_N) | 173.0 uV; 60.9 uV without ripple, against 34.6 |

Reaching 100 uV needs tau_B about three times what it was (CB about 12 pF a plate), or a phase-B
update that leaves out the main loop's recovery from a supply step.

The phase-B loop was then slowed (see Phase-B time constant). Before the outputs were held at their
holds' levels, on the schematic at ss_cold with a falling edge (the extracted worst): CB 12 pF a
plate 106.6 uV (103.2 rising), CB 16 pF 86.7 uV (rising) but 18.2 cycles to settle at ss_hot
(limit 16), and CB 12 pF with Cc 5 pF 78.7 uV. The attempts that follow the held outputs, each with
the core extracted (CB 11.80 pF, stacked), `signoff sim ... ripple` at ss_cold with a falling edge:

| Attempt | Figure |
|---|---|
| CB 11.80 pF, Cc 5 pF, long cycles while acquiring, gate-steered outputs | 99.8 uV (phase A 98.3 and 99.8, phase B 43.1 and 48.3) |
| the same with Cc 4.5 pF (main margin 69.4 deg at ff_hot) | 92.3 uV, taken |
| the same with the nulling tail at w=2 l=3 (gm_N about a third lower) | 91.5 uV, but offset 26.3 uV and 14.2 cycles at ss_hot; not taken |

With Cc 4.5 pF the row is met at every corner (`signoff sim` of each case, core extracted, before the
whole run): 57.0 and 83.6 uV at tt (rising, falling), 66.8 and 92.3 uV at ss_cold, 64.1 and 94.6 uV
at ss_hot, 53.4 and 83.8 uV at ff_hot. Phase A still carries most of it: the edge that ends at the
opening is held about half a step from CB's mean, and the step is now a third as large. The figures
of the whole run are in the README.


### Failures

#### Ripple locked to the clock stored as offset
Cause: see Coupling of the plates; the minus plates followed vdd with 0.87 against 1.00 for the
plus plates. The ripple bench gave 548 uV (peak), 555 uV (trough), 725 uV (square) and 1980 uV
(bounce) at tt on the first circuit. Fix: vref_aux from the replica, decoupled to vdd, as above.

#### Decoupling to vdd alone left 1.6% from 200 kHz to 1 MHz
Cause: with the follower's MIM moved to vdd the difference fell to 0.7% at 2 MHz, but the follower
followed its input with 0.983, so from 200 kHz to 1 MHz the minus plate stayed 1.6% short of the
plus plate, and after a supply step the error lasted for the nulling loop's time constant. Fix: no
follower.

#### A replica at 8 uA and 38 kOhm for a low impedance was noisy
Cause: to keep the follower's impedance, the replica first ran at 8 uA into 38 kOhm, with eight
sink units. The sink's larger gm carried vbn's noise (the reference diodes' flicker) onto vref_aux:
211 uV rms above 50 kHz against 116 before. One lvt diode of w=18 also sat 26 to 35 mV low against
the unit's density (nine units of w=2 fixed that). Fix: the 0.9 uA replica as it was, which gives
60 uV rms; the ripple figures were the same within 3 uV.

#### A trim capacitor to vss on vref_aux made the mid band worse
Cause: 54 fF of MIM to vss, meant to give vref_aux nout's 0.4% share of capacitance to vss,
lowered ca_n by 0.5% from 1 to 5 MHz, where nout is held at 1.000 by the amplifier, not by its
parasitics, and did nothing above 10 MHz, where the plates are behind their switches. Fix: removed.

#### Smaller nulling pair for less input coupling
Cause: the nulling pair's gates at 64 um^2 dominate inn's coupling to vdd. At w=4 l=4 the coupling
at 10 MHz fell from 0.55 to 0.24 and the nulling loop kept its crossovers (100, 63, 61 kHz) and
margin, but the offset without ripple moved by -10 uV in phase B (ng's smaller capacitance makes
the switch charge a larger step), and the square case was 68.1 uV at tt against 72.2. w=6 l=6
gave 66.6 uV, w=2 l=2 113 uV. Not taken: the gain is inside the scatter of the other terms.

#### Nulling pair wells on their source
Cause: the same coupling falls 4.4 times with the wells on sn, but at ff_hot and 0 V common mode N2
then runs at |Vds| 0.10 V against a Vdsat of 0.22 V, which is the headroom case that the plan's
review fixed with the wells on vdd. Not taken.

## Nulling output steered per hold

The single nulling output used to be switched to CA+ in phase A and to CB+ in phase B, so at each
phase-B start it brought ca_p's level to cb_p and shared it: 13.1 fF on the schematic and 17.7 fF
with the drawn core, against a cb_p that sits about 80 mV from vref_aux with 20 mV injected. The
phase-B loop removed that charge with its 2.6 us time constant, so it stayed in the phase-B mean as
an offset that follows the correction's sign: 23.2 uV of the schematic's 26.6 uV at tt, and 32.7
uV of the drawn core's 39.8 uV (review T1).

The nulling amplifier steers its fold current into one of two output branches, nout_a (only ever
switched to ca_p by xsa_p) and nout_b (only ever switched to cb_p by xsb_p), so no high-impedance
node passes from one phase to the other. Each output must also meet its hold at that hold's level
when its switch closes, or each phase start puts a kick onto the hold that a slower phase-B loop
removes more slowly (review V1). The branches are therefore steered at their cascodes' gates. Each
cascode is split: a long device shared by both branches (nfet w=2 l=8 on vbnc over the fold node,
pfet w=8 l=2 on vbpc on the load's drain) and a short top of each branch (nfet_01v8_lvt w=2 l=0.5 to
nout_x, pfet w=2 l=0.5 to nout_x), whose gate is switched on at vbnc or vbpc and off at vss or
vdd. No source ever floats: the node under the tops (mid_n, pmid_n) is held by the branch that is
on. An off output floats with only its tops' gate and junction capacitance and its 0.1 pF on it,
and what its tops' gates take from it at turn-off they give back at turn-on. The diode side of the
mirror has the same stacks with their tops always on, so both sides stay alike.

The short lvt top needs about 0.1 V less vgs than a long device at 0.32 uA (0.51 V against 0.62 V
for the old w=6 l=6 at tt), so the shared long nfet gets about 0.16 V across it and saturates: the
loop gain rises by 4 to 10 dB (see Nulling amplifier, and Output range below). A regular-threshold
top of the same size sits 0.1 V higher in threshold than a long device (0.70 V against 0.60 V),
leaves the long device 70 mV, in triode, and the loop gain 8 dB lower than before (Failures).

The drivers make the steering signals (steer_a, steer_b and their complements, 28 minimum-size
devices, no static current). Branch b takes the current only once the a switches have opened, and
gives it back only once the b switches have opened, each opening read from the switch's complement,
which turns its pfet off last: request_b = sa_b and (phi_b or not sb_b), and a NOR latch lets each
branch turn on only after the other's last control has turned it off. Both changes fall in the gap
on floating outputs. Measured from sa_b or sb_b rising through half supply (function bench's
circuit, schematic, steering signals):

| Change | Corner | Old branch off | New branch on | Next switch closes |
|---|---|---|---|---|
| A to B | tt | 0.14 to 0.17 ns | 0.27 to 0.30 ns | 39.0 ns |
| A to B | ss_hot | 0.20 to 0.25 ns | 0.37 to 0.42 ns | 61.5 ns |
| B to A | tt | 0.18 to 0.22 ns | 0.31 to 0.35 ns | 38.9 ns |
| B to A | ss_hot | 0.25 to 0.31 ns | 0.43 to 0.47 ns | 61.7 ns |

In the nulling amplifier each top's gate is driven by an inverter from those signals: the nfet
tops' from steer_x_b, pulling up through a pfet_01v8_lvt w=0.42 l=0.35 (vsg 0.88 to 0.96 V, on at
every corner, where a standard pfet or an nfet pass device is all but off at ss_cold), the pfet
tops' from steer_x, pulling down to vbpc through an nfet w=0.42 l=0.15. The on levels come from
local copies of the bias lines, vbnc_g and vbpc_g: 0.5 pF each (to vss and to vdd, as the gates
that they drive) fed through 330 kOhm of res_high_po (165 ns). A turn-on moves vbnc_g by -5.9 to
-7.4 mV and vbpc_g by +6.8 to +7.9 mV (3 to 4 fC), and the shared lines by -3.7 to -4.4 mV (vbnc)
and +2.8 to +3.4 mV (vbpc) around a phase change, against -9 to -20 mV and +16 to +17 mV with the
source-switched branches, and -24 and +40 mV with the same tops driven straight from the lines
(90 us whole-circuit transient with 20 mV injected, core extracted, every corner).

In state R branch a is on. With en falling mid-phase, branch b turns off only after sb_b rises. When
the overload latch drops phi_b mid-phase, sb falls 0.3 ns later and branch b turns off 0.2 ns after
that; branch a then carries the current through the idle period and through the phase A that takes
B's period (windup bench at tt, schematic, source-switched branches: 3.0 to 3.8 uV).

An off output sits -1.4 to -2.5 mV (tt, ss_cold, ss_hot) or +1.4 to +1.8 mV (ff_hot) from its
hold once its tops are off, much of it the switch's own charge at its opening (at ff_hot +4.5 mV on
nout_a before its tops move, which the same switch's channel takes back in part at its closing:
CA's difference moves by only -0.04 mV over the microsecond after it). Over the other
phase it drifts by at most 0.8 mV (ff_hot, about 8 pA of junction leakage; +0.1 mV at ss_cold),
and its tops' turn-on brings it to within -2.1 to +5.0 mV of its hold when its switch closes
(90 us transient as above, and the holds bench). With the source-switched branches an off output
fell 122 mV at tt over a phase as its cascodes kept conducting from their floating sources
(src_nb rose from 0.34 to 0.55 V, src_pb fell from 1.57 to 1.22 V), and met its hold 31 to 161 mV
under it.

### Holds bench

benches/holds.sp runs the whole circuit (telzero_amp and the sequencer) for 256 us, en pulsed for
six auto-zero cycles with 20 mV injected in each sign, and saves both outputs, the four plates and
sa, sb. holds_bench (telzero/figures.py) reads, over the last three closings of each switch in each
pulse, the step from each output to its plus plate 2 ns before its switch's control rises through
half supply, and the move of that pair's difference from then to 1 us after, each the worst
magnitude with its sign. The own row hold_step is the larger output step, at most 10 mV. It takes
about 60 s of CPU a corner (56.8 s at tt before the change, 62.8 s after). Core extracted,
`signoff sim ... holds` at each corner, worst of both signs:

| Corner | Step a, before / after | Step b, before / after | CA difference over 1 us, before / after | CB difference over 1 us, before / after |
|---|---|---|---|---|
| tt | -90.3 / +1.41 mV | -90.0 / +1.42 mV | -0.046 / -0.047 mV | -0.131 / -0.102 mV |
| ss_cold | -27.2 / -2.10 mV | -31.1 / -1.21 mV | -0.096 / -0.072 mV | -0.198 / -0.141 mV |
| ss_hot | -54.5 / +1.65 mV | -60.4 / +1.30 mV | -0.096 / -0.060 mV | -0.190 / -0.144 mV |
| ff_hot | -160.6 / +5.01 mV | -159.5 / +4.67 mV | +0.033 / -0.040 mV | -0.079 / -0.082 mV |

The differences moved little over the first microsecond even before: the source-switched output's
share dipped CB's difference by about 1.3 mV for 20 ns at tt, and the charge that had moved inside
the branch came back through the fold nodes within about 100 ns. Now the closing leaves no dip
(CB's difference -0.005, -0.09 and -0.095 mV at 20 ns, 100 ns and 1 us at tt, against -1.31, -0.23
and -0.13 mV before; 90 us transient). What is left over the microsecond does not depend on the
local copies: with 50 pF in place of each 0.5 pF it is -0.089 mV at tt.

### Mismatch of the branch tops

With both gates of a split device at the same level, the top is the upper part of a longer device,
so its threshold moves the fold node (or the load's drain) by about its share of the length over
width, a seventeenth for the nfets. A 2 mV source in series with branch b's top gate moved the
offset at tt as follows (offset bench, core extracted; the four figures are pos_a, pos_b, neg_a,
neg_b; per mV from vos_max):

| Gate with 2 mV | Before | After |
|---|---|---|
| nfet, branch b | +22.9, +25.3, +22.7, +25.0 uV; 12.5 uV per mV (w=6 l=6 over the shared w=2 l=8) | +1.7, +2.4, +1.6, +2.3 uV; 1.2 uV per mV |
| pfet, branch b | +5.8, +5.9, +5.8, +5.8 uV; 2.9 uV per mV (w=8 l=2 on its switched source) | +0.8, +1.6, +0.8, +1.7 uV; 0.8 uV per mV |

Without the shared device the nfet cascode gave 23.5 uV per mV. The load's drain barely moves the
load current, so the pfet side is the less sensitive. A top of 1 um^2 has the larger threshold
spread of the two, so the gain in sensitivity is larger than the gain in offset spread: 20
mismatch samples give 38.1 uV worst against 44.1 uV (Figures below).

### Output range

The phase-B loop gain at noise gain 1 (nulling bench's circuit with an offset in series with the
main pair's gate that puts nout_b 150 mV under or over vref_aux, schematic core, dB) shows the
output's floor and ceiling within the auxiliary gate swing budget:

| Corner | nout_b - vref_aux: -150 mV, before / after | 0, before / after | +150 mV, before / after |
|---|---|---|---|
| tt | 72.1 / 80.3 | 74.6 / 83.3 | 72.3 / 81.3 |
| ss_cold | 63.0 / 63.5 | 75.6 / 82.1 | 72.5 / 79.5 |
| ss_hot | 70.9 / 74.6 | 74.4 / 78.8 | 73.2 / 78.1 |
| ff_hot | 71.1 / 80.7 | 72.1 / 82.0 | 69.0 / 75.9 |

At ss_cold the floor (nout_b at 0.41 V) is where it was, and the new stack's gain falls more
steeply toward it: 70.3 against 67.0 dB at -129 mV, 54.0 against 56.7 dB at -173 mV.

### Figures

The first steering (source-switched branches against the single output), on the schematic,
`signoff sim` at each corner, before and after:

| Bench, corner | Before | After |
|---|---|---|
| offset tt: vos_max (pos_a / pos_b / neg_a / neg_b), settle | 26.6 (-5.2 / -26.6 / 12.9 / 19.8) uV, 5.2 cycles | 8.0 (-0.5 / -2.7 / 8.0 / 5.8) uV, 6.2 cycles |
| offset ss_hot | 35.8 (-9.1 / -35.8 / 16.0 / 27.1) uV | 9.5 (-0.3 / -1.7 / 8.8 / 9.5) uV |
| offset ss_cold | 31.7 (-5.7 / -31.7 / 10.2 / 19.9) uV | 6.8 (-1.1 / -4.8 / 6.8 / 4.1) uV |
| offset ff_hot | 39.0 (-9.8 / -39.0 / 14.9 / 19.1) uV | 9.6 (-1.8 / -3.9 / 9.6 / 7.7) uV |
| nulling pm_deg, lowest over 0, 0.3, 0.6 V at tt / ss_hot / ss_cold / ff_hot | 72.2 / 74.1 / 70.5 / 73.2 deg | 73.0 / 74.8 / 71.2 / 73.9 deg |
| A_N in phase B at vcm 0 / 0.3 / 0.6, tt | 82.1 / 81.9 / 81.6 dB | 87.3 / 87.0 / 86.6 dB |
| A_N, lowest, ff_hot | 78.8 dB | 84.7 dB |
| A_N with out 150 mV under vref_aux at ss_cold / above it at ff_hot | 71.2 / 79.1 dB | 78.4 / 83.4 dB |
| ac at tt: a0, UGB, PM, PSRR 10 kHz and 100 kHz | 103.8 dB, 2.02 MHz, 80.1 deg, 68.0, 66.1 dB | the same, PM 80.3 deg |
| function at tt: vos_max, idd, gap_min, ready | 3.5 uV, 87.75 uA, 38.9 ns, 17 | 3.7 uV, 87.73 uA, 38.9 ns, 17 |
| glitch_gain2 at tt, A to B / B to A | 0.466 / 0.434 mV | 0.506 / 0.380 mV |

With the core drawn and extracted (signoff/telzero.toml, `signoff sim ... offset`) the first
steering gave 14.8 uV at tt (vos_pos_a/b -0.2/5.9, vos_neg_a/b 8.6/14.8 uV), and 44.1 uV worst of
20 mismatch samples (sample 7; 6.8 to 44.1 uV), against 39.8 and 66.6 uV before it.

The gate-steered branches against the source-switched ones, core extracted, `signoff sim` of each
bench at each corner (ac and nulling lowest over 0, 0.3 and 0.6 V):

| Bench, corner | Source-switched | Gate-steered |
|---|---|---|
| holds, step_max_mv, tt / ss_cold / ss_hot / ff_hot | 90.3 / 31.1 / 60.4 / 160.6 mV | 1.42 / 2.10 / 1.65 / 5.01 mV |
| holds, diff_max_mv, tt / ss_cold / ss_hot / ff_hot | 0.131 / 0.198 / 0.190 / 0.079 mV | 0.102 / 0.141 / 0.144 / 0.082 mV |
| offset tt: vos_max (pos_a / pos_b / neg_a / neg_b), settle | 14.8 (-0.2 / 5.9 / 8.6 / 14.8) uV, 6.2 cycles | 11.0 (3.9 / 6.1 / 7.9 / 11.0) uV, 6.2 cycles |
| offset ss_hot | 22.2 (-0.3 / 9.2 / 11.2 / 22.2) uV, 6.2 cycles | 15.3 (3.7 / 6.9 / 10.2 / 15.3) uV, 6.2 cycles |
| offset tt, 20 mismatch samples, worst | 44.1 uV (sample 7; 6.8 to 44.1 uV, whole run of bfbc816) | 38.1 uV (sample 5; 4.8 to 38.1 uV) |
| nulling pm_deg tt / ss_cold / ff_hot | 73.0 / 70.9 / 73.2 deg | 73.4 / 71.2 / 73.6 deg |
| nulling t0_b1 at 0.3 V, tt / ss_cold / ff_hot | 74.5 / 75.5 / 72.0 dB | 83.2 / 82.0 / 81.9 dB |
| ac tt: a0, UGB, PM, PSRR 10 kHz, 100 kHz | 103.7 dB, 2.01 MHz, 80.1 deg, 67.9, 63.8 dB | 103.7 dB, 2.01 MHz, 79.6 deg, 67.9, 63.4 dB |
| ac ff_hot: a0, UGB, PM, PSRR 10 kHz, 100 kHz | 94.6 dB, 1.86 MHz, 77.5 deg, 65.2, 62.4 dB | 94.6 dB, 1.87 MHz, 77.0 deg (76.97), 65.2, 61.8 dB |
| function tt: vos_max, idd, gap_min, ready | 12.0 uV, 87.73 uA, 39.0 ns, 17 | 10.7 uV, 87.74 uA, 39.0 ns, 17 |
| glitch_gain2 tt, A to B / B to A | 0.690 / 0.459 mV | 0.536 / 0.447 mV |

The part of the offset that follows the injection's sign (half the difference between the signs)
falls at tt from 4.4 to 2.0 uV in phase A and from 4.5 to 2.5 uV in phase B, as A_N rose (the
finite-gain term); the part common to both signs moves by under 2 uV. The phase-B margin of the main loop (ac) falls by about 0.5 deg at
ff_hot, to 76.97 deg at 0.3 V: at the main loop's crossover the nulling path from inn to nout_b no
longer has the pole of the old cascodes' source nodes (0.11 at 61 deg against 0.10 at 40 deg at 2
MHz, ff_hot). The glitch at noise gain 2, A to B, falls from 0.69 to 0.54 mV at tt. Not run on
this change:
the model bench (its kick and V_off, V_on parameters follow the transistors), the ripple, windup,
power-up and overload benches, and the corners not listed.

### Failures

#### Floating branch sources with no output capacitor
The off output fell to the output's floor (0.40 V) and came back 61 to 265 mV short. Cause: an off
output held only its own few fF against the charge of its cascodes' sources. Fix: 0.1 pF a branch
to vdd and break-before-make steering.

#### One complementary steering pair
The two pfet switches overlapped for one inverter delay, so the floating branches traded charge
through load_n, and the a output came back 3.7 mV (1.1 fC) short. Fix: the NOR latch.

#### Larger branch cascodes without the shared device
w=8 l=8, 6x6, 8x4, 12x4 and 16x4 all returned their larger charge too slowly (the fold node's time
constant is about 43 ns for w=8 l=8): 29 to 77 uV at ss_hot. Fix: the shared long device, with
w=6 l=6 branch cascodes over it.

#### Branch cascodes of w=4 l=4 alone
The first version gave 12.4 uV at tt (schematic) and 17.4 uV with the drawn core, but 78.0 uV worst
of 20 mismatch samples with the drawn core (sample 17), against 66.6 uV before: both phases of a
sample carried the same offset, with a sigma of 25 uV against 6 uV in phase A before. Cause: the
fold node's mismatch term above. Fix: the shared long device.

#### A shared cascode with transmission gates at its drain
It has no mismatch term, but its drain still carries about 4 fF of the old charge between the
holds: 19.8 uV at tt and 47.2 uV at ss_hot (schematic). Not taken.

#### Other sizes
pfet cascodes of w=6 or w=16, to balance the branches' leakage or charge, were worse at the hot
corners (19.8 and 23.3 uV), and the final circuit with no output capacitor gave 15.8 uV at ff_hot.

#### Source-switched branches
An off branch's cascodes kept conducting while their floating sources moved, so its output fell
0.15 V at tt over a phase and the gap restored only part of it: each output met its hold 90 mV
under it at tt and 161 mV at ff_hot (holds bench, core extracted). Fix: the gate-steered tops.

#### Regular-threshold tops of w=2 l=0.5
Steered at their gates and driven straight from vbnc and vbpc, they met their holds within +3.7 and
+4.7 mV at tt, but the phase-B loop gain fell by 8.3 dB at tt (66.3 against 74.6 dB) and to 55.4
dB at the ss_cold floor (63.0 before). Cause: the short top's threshold, 0.1 V above a long
device's, left the shared long device 70 mV, in triode. Fix: lvt tops.

#### Wider regular-threshold tops
w=8 l=0.5 over a w=2 l=4 long device gave the gain back (77.0 dB at tt, 62.6 dB at the ss_cold
floor), w=8 l=1 more (78.4 dB), but their 15 to 31 fF of gate moved vbnc by -78 mV at each turn-on,
and the output met its hold 15 mV over it at tt. Not taken.

#### Tops driven straight from vbnc and vbpc
With the lvt tops the outputs met their holds within +3.7 and +4.4 mV at tt, but each turn-on moved
vbnc by -24 mV and vbpc by +40 mV (vbpc's line has only about 0.1 pF), and the lines were still
7 to 9 mV off at the closing, pulling charge through load_n and mid_n into the floating output. Fix:
the local copies through 330 kOhm. 0.5 pF on each line with no resistor gave 2.2 mV at tt and 5.3
mV at ff_hot against 1.2 and 4.5 mV with it, and left the lines to carry the charge. Not taken.

#### Stronger gate drives and smaller tops
An lvt pull-up of w=1 for the nfet tops changed the steps by about 0.2 mV. pfet tops of w=1 gave
4.1 against 4.5 mV at ff_hot and nfet tops of w=1 5.4 mV, with 1.4 times the threshold spread.
Not taken.

#### Fold-node capacitors for the main loop's margin
200 fF of MIM on each fold node brings the ac bench's phase-B margin at ff_hot back to 77.5 deg
(0.3 V) but takes the nulling loop's margin at ss_cold from 71.2 to 70.6 deg (below the 70.9 deg
of the source-switched branches) and raises the steps by up to 0.6 mV. Not taken.

All figures in these last entries come from 90 us whole-circuit transients with 20 mV injected and
from the phase-B loop gain at noise gain 1, core extracted, at tt unless a corner is named.

## Crossings of the ranges

`make crossings` runs each block's shortest bench once at four corners outside CI, from
crossings/telzero_crossings.toml, which includes signoff/telzero.toml and adds the corners, then the
offset bench at ss_cold over 20 mismatch samples with 20 mV injected in each sign. The ac bench
covers bias, core (extracted), main amplifier and drivers in their static states, the nulling bench
the nulling amplifier, the overload bench the detector, and the powerup bench the drivers, the
sequencer and the wells' lag in a whole-circuit transient. Last run: on the design with the slower
phase-B loop (CB 11.8 pF a plate stacked, Cc 4.5 pF, gate-steered outputs, long cycles while
acquiring, core extracted), beside the step sweep. Every row was met, so no new row or pending item
came of it.

| Corner | dc_gain | UGB | PM | PSRR 10k / 100k | nulling PM | detector low / high entry | power_up |
|---|---|---|---|---|---|---|---|
| ss_cold_1v89 (ss, 1.89 V, -40 C, high R and C) | 106.0 dB | 3.19 MHz | 75.9 deg | 68.5 / 68.3 dB | 85.5 deg | 76.1 / 93.4 mV | 9.5 uV |
| ff_hot_1v71 (ff, 1.71 V, 125 C, low R and C) | 92.6 dB | 2.73 MHz | 69.9 deg | 60.4 / 60.3 dB | 86.0 deg | 66.9 / 79.6 mV | 8.6 uV |
| ss_hot_low_rc (ss, 1.71 V, 125 C, low R and C) | 99.0 dB | 3.17 MHz | 67.4 deg | 65.7 / 65.7 dB | 86.5 deg | 61.6 / 73.2 mV | 11.1 uV |
| ff_hot_high_rc (ff, 1.89 V, 125 C, high R and C) | 95.9 dB | 2.30 MHz | 75.1 deg | 65.1 / 63.9 dB | 86.2 deg | 90.8 / 107.5 mV | 9.9 uV |

Each figure is the worst over 0, 0.3 and 0.6 V common mode. The detector's exits were 89.6 to
129.7 mV at the low edge and 104.8 to 151.6 mV under vdd at the high edge, inside their rows'
limits. Against the run before (7 pF, 4 pF holds, source-switched outputs: 1.49 to 2.06 MHz, 75.7
to 83.4 deg, nulling 70.9 to 74.4 deg), the smaller Cc raised the bandwidth and took up to 8.4 deg
of the main loop's margin (67.4 deg at ss_hot_low_rc, the lowest of every corner run), and the
slower phase-B loop added 11 to 15 deg to the nulling loop's.

The offset bench at ss_cold over 20 mismatch samples (the thin correction range of the first
circuit's review) gave 38.3 uV worst (sample 10; 5.2 to 38.3 uV), settling within 7.2 to 10.2
cycles, with a raw offset sigma of 6.9 mV (the samples are drawn anew whenever the netlist's device
list changes); the nominal run gave 13.1 uV. Before, the same run gave 46.2 uV worst and 18.8 uV
nominal.

## Kickback into a high-impedance feedback network

The function bench was run once with its feedback network at 1.1 MOhm in all (two res_high_po of
l=550 in place of l=100), from a scratch copy of the deck, with the core extracted: 11.3 uV at tt,
13.8 uV at ss_hot and 13.5 uV at ff_hot, against 8.9 uV at tt with the bench's own network. The
switches need no mending for it, and no row was added. Supply ripple is another matter: its coupling
into inn grows with the network's impedance (see Square case with the drawn core), and the ripple
benches use the 100 kOhm network only.

## In-range output steps

In a regulation loop out steps with every load change. In phase B the nulling loop integrates the
main loop's tracking error, whose area is about dVout / (2 pi GBW) whatever the edge rate, so a
step that ends just before phase B ends is held almost whole into the next phase (reviews T2 and
U1). The step bench measured it first on the design before the phase-B loop was slowed and
before the guard, when both of its rows missed by far; the slower loop (Phase-B time constant) met
step_residual, and the guard (Phase-B guard) the step row.

### Bench

benches/step.sp is the ripple bench's circuit: telzero_amp and the sequencer through d_cosim, the
noise-gain-2 network of res_high_po returning to the level source lev (out = 2 inn - lev, so out
moves by lev's step reversed), 10 pF of MIM, 0 V common mode, and the injected offset between inp
and gp. The sign injected is a parameter (inject), not a second enable pulse: the 165 us before
ready is a third of a run, and the rows then run the worse sign alone. en rises at 3 us and ready
at 165 us; out then steps up, down, up and down by dv, centred on mid-supply, with edges of edge,
each step k ending end_k after the clock edge that starts the phase B of 115 us + k 80 us, and each
followed by at least three whole auto-zero cycles (516 us in all). The time step is at most 100 ns:
against 20 ns the figures moved by under 0.4% (10 mV and 0.6 V, both edges, at tt), and a run takes
54 to 58 s of CPU.

The measure (figures.step_bench) takes the project's phase windows (offset.phase_windows and
measure: the mean of inp - inn from a phase's switches closing to the other phase's closing) from
ready's rise, and counts a window when ready is high throughout it and no part of a step lies in it: a step
lasts from the start of lev's edge until out stays within 1 mV of its new level, and at most 1 us
after the edge's end (Phase-B guard, In the whole circuit, for why the window that opens while out
slews is not judged; it is printed as slewing_max_uv). It prints the worst |offset| of the counted windows (vos_max_uv), the
start of that window (worst_at_us) and its phase (worst_phase_b), the worst before the first step
and after each step, each step's size, edge and end from its phase B's switches closing, and the
time ready was low after the first step. For a step that ends in the last microsecond of phase B
(its phase ends, at the next phase A's closing less the gap, within 1 us of the edge's end, so that a
guarded phase B whose switches opened early still counts), residual_stepN_per_mv_uv is the next phase
A's offset less that of the last phase A before the step, per mV of out's step, signed (negative:
the offset moves against out); residual_per_mv_uv is the largest magnitude and residual_sign its
sign. It fails when ready is low at a step's start, when no phase A and phase B count before the
first step or after any step, when out's own move over a step differs from lev's reversed by more
than 10% and 0.2 mV, or when a column is missing.

The window after a step also holds whatever is left of the main loop's own settling, which is its
tracking error and not a held correction. A step that ends a few tenths of a microsecond before a
phase change puts part of it there: by an estimate from the closed main loop's time constant (about
0.16 us at tt), 10 mV ending 0.2 us before phase B ends leaves about a fifth of its area, some 18 uV
of the next phase A's 177 uV at tt; the sweep's column at 9.9 us holds more. The steps across the
phase changes therefore end 90 ns after the clock edge, after the new phase's switches have closed
at every corner (33 ns at ff_hot to about 70 ns at ss_hot after the edge, from the rows' runs), so
that their window is left out. A first version ended them at 50 ns: at ss_cold and ss_hot the edge then ended before phase A's
switches closed, and that phase A counted the whole settling after a 0.6 V step in 100 ns, -9.6 mV
at ss_hot, while the phase B after it read 22 uV.

### Choice of the rows

First the wider set at tt, one run for each combination, with the up and the down step at the same
place (a first version of the deck with two steps a run and a 20 ns time step): steps of 10 mV,
0.15 V and 0.6 V, edges of 100 ns and 2 us, steps ending 0.2 us before phase B ends (9.8 us),
across the change from A to B (ending 50 ns after it) and across the change from B to A (10.05 us),
each with +20 and -20 mV injected. Worst |offset| over both steps, uV, +20 / -20 mV:

| Step | Edge | Last microsecond of B | Across A to B | Across B to A |
|---|---|---|---|---|
| 10 mV | 100 ns | 177.3 / 179.9 | 7.4 / 16.4 | 6.0 / 14.9 |
| 10 mV | 2 us | 192.7 / 197.8 | 6.0 / 14.8 | 56.4 / 65.4 |
| 0.15 V | 100 ns | 2789 / 2572 | 93.3 / 107.8 | 7.8 / 16.5 |
| 0.15 V | 2 us | 2919 / 2877 | 8.6 / 17.5 | 763.5 / 776.9 |
| 0.6 V | 100 ns | 5235 / 5169 | 603.8 / 607.0 | 15.2 / 22.7 |
| 0.6 V | 2 us | 12049 / 11836 | 35.1 / 46.0 | 3073 / 3081 |

Before the steps the offset reads 5.8 uV (+20 mV) and 14.7 uV (-20 mV), which sets the small
entries and makes -20 mV the worse for 10 mV. Where a step dominates (0.15 and 0.6 V), +20 mV is
worse in the last microsecond by 1.3 to 8%, and -20 mV across the changes by under 2%; the 10 mV
residual read -17.7 / -17.2 uV/mV with 100 ns edges and -19.2 / -18.9 uV/mV with 2 us edges, +20 mV
the worse. The rows inject +20 mV. The 36 runs took 35 CPU minutes.

Then the end within the last microsecond (tt, +20 mV, the up step):

| Step, edge | 9.1 | 9.2 | 9.3 | 9.4 | 9.5 | 9.6 | 9.7 | 9.8 | 9.9 us |
|---|---|---|---|---|---|---|---|---|---|
| 10 mV, 100 ns | -21.8 | -22.6 | -23.4 | -24.0 | -24.4 | -24.1 | -22.3 | -17.7 | -8.0 |
| 10 mV, 2 us | | | | | -18.0 | -18.6 | -19.1 | -19.2 | -19.0 |
| 0.6 V, 100 ns | | | -32.8 | | -28.3 | | -16.6 | -8.7 | |
| 0.6 V, 2 us | | | -17.3 | | -18.6 | | -19.8 | -20.1 | |

(uV per mV of step). With 100 ns edges the area lies mostly after the level source's edge, in the
main loop's settling, so the worst end is earlier; at 0.6 V out slews (about 0.8 V/us at ss_hot)
and arrives some 0.8 us after the edge starts, which makes the area larger than dV / (2 pi GBW):
-32.8 uV/mV at its worst end. With 2 us edges the worst end is 0.2 to 0.3 us before the
phase ends.

The rows take these worst cases and no more, four steps a run:

- step (limit 100 uV): 0.6 V with 100 ns and with 2 us edges, the four steps ending at 9.3 us (the
  worst end for 100 ns), 90 ns across the change from A to B (the worst change for 100 ns), 9.8 us
  (the worst end for 2 us) and 10.09 us across the change from B to A (the worst change for 2 us):
  two runs a corner. A smaller step leaves less (the sweep below).
- step_residual (limit 8 uV/mV): 10 mV with 100 ns edges (worse than 2 us by a fifth), up and down
  ending at 9.5 us (the worst at tt) and at 9.8 us, where the worst end moves as the phase-B loop
  slows: one run a corner.

Four steps a run share the 165 us before ready: three runs a corner take 2.7 to 2.9 CPU minutes,
where the same steps in two-step runs would take five runs and about 3.6 minutes.

### Figures

`signoff sim signoff/telzero.toml step` at each corner, one run at a time (core extracted, other
blocks schematic). Worst |offset| after each step in uV (the step's window left out), then the
residual of the 10 mV run:

| Corner | step | 100 ns: 9.3, A to B, 9.8, B to A | 2 us: 9.3, A to B, 9.8, B to A | Before the steps | step_residual, steps at 9.5, 9.5, 9.8, 9.8 us | CPU |
|---|---|---|---|---|---|---|
| tt | 19691 uV | 19691, 620.8, 5234, 5.9 | 10357, 40.7, 12052, 2975 | 5.9 uV | 24.38 uV/mV (-24.38, -24.19, -17.77, -17.61) | 168 s |
| ss_cold | 20572 uV | 20572, 411.7, 5869, 7.9 | 11029, 26.7, 13237, 2936 | 7.9 uV | 26.90 uV/mV (-26.90, -26.60, -20.37, -20.15) | 174 s |
| ss_hot | 19592 uV | 19592, 1864, 2432, 13.8 | 11203, 104.2, 12012, 3746 | 9.2 uV | 22.20 uV/mV (-22.20, -22.07, -12.56, -12.46) | 162 s |
| ff_hot | 20699 uV | 20699, 865.2, 3146, 8.1 | 11192, 59.6, 12598, 3295 | 2.0 uV | 24.87 uV/mV (-24.87, -24.67, -15.79, -15.65) | 165 s |

The worst window is at every corner the phase A after the 0.6 V step with 100 ns edges ending at
9.3 us (205.03 to 205.07 us); its sign is that of residual_sign, -1 everywhere: the held correction
moves the offset against out's step. The rows' runs take 668 s of CPU over the four corners (11.1
minutes), 54 to 58 s a run. The residual misses 8 uV/mV by about three times at every corner, which
is the factor by which the plan slows the phase-B loop; the step row misses 100 uV by some 200
times, which a slower loop alone cannot close and the guard must.

At ss_hot the 0.6 V step with 100 ns edges ending at 9.8 us leaves only -1.3 uV/mV: out slews for
about 0.8 us, so most of its area falls after phase B's switches open, and the phase B after it
reads 2.4 mV as the loop corrects what it had taken in.

With the phase-B loop slowed (CB 11.8 pF a plate, Cc 4.5 pF, gate-steered outputs, long cycles
while acquiring; see Phase-B time constant), the whole run of .ci/run on commit 4fb2c6f gives, core
extracted: step_residual 5.62 uV/mV at tt, 6.22 at ss_cold, 5.41 at ss_hot and 5.76 at ff_hot
(met), and step 4419 and 3129 uV at tt (100 ns and 2 us edges), 4695 and 3502 at ss_cold, 4854 and
2987 at ss_hot, 4726 and 3209 at ff_hot (pending until the guard), against 19592 to 20699 uV before.
The figures above these lines are from the design before the slower loop.

### Sweep

`make step-sweep` runs the bench at tt outside CI over steps of 1, 3, 10 and 30 mV and 0.1, 0.15,
0.3 and 0.6 V, both edges, +20 mV injected, and steps ending at 0.09 (across A to B), 3, 5, 7, 9.1,
9.3, 9.5, 9.7, 9.8, 9.9, 10.09 (across B to A) and 15 us (inside phase A): 96 runs of four steps, each
run placing two steps at one end and two at another. It writes doc/step_sweep.md, which says in its
first line which runs made it. Its last run, on the design with the slower phase-B loop (commit
d2914e9, the design of 4fb2c6f), ran at -j 4 beside `make crossings` in about 40 minutes; every run
printed its figures (signoff sim itself exits with a failure, since the step row misses). What it
shows:

- The residual is flat with size and edge: -4.8 to -5.3 uV/mV with 2 us edges (worst end 9.7 to
  9.8 us), -5.3 to -5.9 uV/mV with 100 ns edges up to 0.15 V, growing once out slews (-6.7 at 0.3 V,
  -7.5 at 0.6 V), every figure under 8 uV/mV. Before the loop was slowed it was -19.3 to -32.8.
- 100 uV holds at every end for steps up to 10 mV (62.7 uV at worst, 100 ns edges ending at 9.7
  us); 30 mV misses from 5 us on with 100 ns edges and from 7 us with 2 us edges, and 0.6 V leaves
  up to 4.5 mV.
- A slower loop corrects less of what it took in before the phase ends, so steps that end earlier in
  phase B now leave more than before: 0.6 V with 100 ns edges ending at 3, 5 and 7 us leaves 2.0,
  2.6 and 3.3 mV (2.0, 4.1 and 8.5 mV before). The change from A to B costs 1.4 mV for 0.6 V in
  100 ns and 72 uV in 2 us, the change from B to A 12 uV and 1.7 mV; steps inside phase A leave at
  most 22 uV. These larger steps are what the guard of the next step is for.

The run before, on commit 5afd88b (the design before the slower loop, 46.6 minutes on two cores,
92.4 CPU minutes), is in this file's history.

### What was not run

No mismatch samples, no common mode but 0 V, no other noise gain, no network of 1 MOhm, and no step
just under a guard's threshold, as there is no guard yet. The wider set and the end within the last
microsecond were run at tt only, on the deck's first version with two steps a run (the wider set
with a 20 ns time step); the rows' runs reproduce their figures within 0.4%.

## Phase-B time constant

In phase B the nulling loop integrates the main loop's tracking error onto CB, and whatever it
integrates in the last microsecond before sb opens is held into the next phase. The residual of an
in-range output step, of each vss edge (ground square, ground bounce) and of what is left of a
kick at each phase start all go with the loop's time constant tau_B = CB / (gm_N B_M): the first
two as 1/tau_B, the kick as kick / (e^(T/tau_B) - 1). The outputs were held at their holds' levels
first (see Nulling output steered per hold: at most 5.0 mV from the hold at each closing, at every
corner, holds bench), so the kick no longer pulls the other way, and tau_B was raised through CB,
which leaves the kick's input-referred charge as it is.

Choice: CB 11.80 pF a plate (from 4 pF), drawn as stacked MIMs (see Drawn core), and Cc 4.5 pF
(from 7 pF) in the main amplifier, with long cycles while the loops acquire. The model bench fits
tau_B of 7.7 to 8.4 us at tt, 6.6 to 7.3 at ss_cold, 11.0 to 11.5 at ss_hot and 8.6 to 9.1 at
ff_hot over the injected sweep (2.1 to 3.9 us before). The three terms at the chosen value, from the
whole run of .ci/run on commit 4fb2c6f (core extracted):

| Term | Figure | Before |
|---|---|---|
| step residual, 10 mV with 100 ns edges ending in the last us of phase B (row step_residual) | 5.62 uV/mV at tt, 6.22 at ss_cold, 5.41 at ss_hot, 5.76 at ff_hot | 22.2 to 26.9 uV/mV |
| ground square, rising and falling edge (row ground_square) | 57.0 and 83.6 uV at tt, 66.8 and 92.3 at ss_cold, 64.1 and 94.6 at ss_hot, 53.4 and 83.8 at ff_hot | 242.8 to 284.4 uV |
| ground bounce, +40 and -40 mV (row ground_bounce) | 17.6 and 33.8 uV at tt, 11.9 and 37.7 at ss_cold, 14.5 and 34.1 at ss_hot, 21.2 and 27.5 at ff_hot | 88.9 uV worst |
| kick at each phase-B start (model bench fits) | 40 to 49 uV on CB's difference at tt, ss_cold and ss_hot, 61 to 67 uV at ff_hot; through B_M (0.23 to 0.26) 9 to 15 uV at the input, and held over e^(T/tau_B) - 1 (2.2 to 3.6) 3 to 7 uV | 9.5 to 17 fC a phase B |

The cost: settling after enable, area and main-loop margin. With plain cycles CB 11.80 pF took
15.2 cycles to settle at ss_hot (limit 16), and the offset bench's last four cycles still carried
the tail: 28.3 uV at ss_hot against 22.2 before (offset bench, core extracted, Cc 5 pF, the outputs
as they were). So while the loops acquire the sequencer runs long cycles, A and three periods of B,
which give the phase-B loop three quarters of the time: 10.2 cycles and 21.9 uV at ss_hot, and
16.1 uV with the gate-steered outputs. CB 16 pF a plate would have settled in 18.2 cycles with
plain cycles (schematic, ss_hot), so it was not taken. The core grew from 20,348 to 22,890 um^2
(one more row of MIM, stacked, where unstacked units would have needed three); Cc 4.5 pF takes
2,230 um^2 of MIM in the main amplifier where 7 pF took 3,480. The main loop's margin falls from
77.5 to about 69 deg at ff_hot (ac bench) and its unity-gain bandwidth rises to about 3 MHz; the
nulling loop's phase-B crossover falls near 20 kHz, with more margin.

Ground bounce (review V5). The bounce row rose from 60.9 uV (before the wells had filters) to 88.9
uV with the filtered wells. Its path is wn's junction to the substrate (68 fF extracted): a vss
bounce moves wn, and through the 1 pF bootstrap sn and the nulling pair, around each opening.
On the schematic with 68 fF from wn to vss added, the +40 mV case at ss_hot went from 19.2 to 57.6
uV; the same on wm changed nothing (19.5 uV), and a larger bootstrap did not help (2 pF 59.8 uV,
3 pF 60.2 uV), since sn follows wn through any bootstrap. Two changes bring it down: the
gate-steered outputs, which no longer carry the disturbance of the gap into their holds (47.9 uV
at ss_hot with the core extracted, against 88.3), and 0.2 pF from wn to vdd (see Input pairs'
wells). The whole run's figures are in the README.

### Failures

#### Long cycles up to ready
The first version ran long cycles until ready rose. ready then fell inside a long phase B, which
ran on one or two periods past it, so the ripple bench's last four cycles reached back into the
acquisition (its measure stopped: ready is low in a phase B window, ground square at ss_cold).
Fix: long cycles only when a cycle starts more than three edges before ready
is due.

#### Long cycles ended by the count alone
Ending the long pattern when the count reached 12, whatever the cycle, left a cycle of three
periods: the pattern printed from the RTL had phase B at the edge where ready rises, where plain
cycles have A, so the step and windup benches, which place their events by period, would find B
where they expect A (neither was run with it). Fix: the choice is made at each cycle's
start, so every cycle is two or four periods.

## Open

- vref_aux noise: the noise bench of `make sheet` gives 23 to 35 uV rms above 50 kHz (core
  extracted, CB 11.8 pF a plate; 39 to 43 uV rms with 4 pF) and the datasheet's sampled-noise
  estimate of 22 to 27 uV rms of offset a cycle; an estimate, since transients carry no device
  noise (Datasheet benches, Noise).
- MA gain falls 25% at +-150 mV of correction at tt (39% at ss_cold), which slows the loop at large
  corrections but stays monotonic.
- The nulling amplifier's gain falls to 70.7 dB at ff_hot at 200 mV from vref_aux (single
  output; with the steered output it is 83.4 dB at 150 mV above vref_aux at ff_hot, schematic;
  the gate-steered branches' loop gain over that range is under Nulling output steered per hold,
  Output range).
- Phase B winds CB while the main amplifier slews. With 100 ns edges on the level source, the
  error across the inputs reaches 0.48 V while out slews through its linear range, and phase B
  writes about 140 mV onto cb_p before out leaves the range (tt): -32.9 mV of offset in the next
  phase. The latch keeps ready low until this has decayed, so overload_recovery is met. A fast step
  that stays inside the linear range does the same with ready high: an exploratory run at tt with
  out stepped by 0.6 V in 100 ns inside a phase B left -954 uV and then -235 uV in the next two
  phases. The rows step and step_residual now judge it (see In-range output steps). With the
  phase-B loop slowed, step_residual is met (5.41 to 6.22 uV/mV) and step stands in
  signoff/pending (2987 to 4854 uV for 0.6 V steps, whole run of 4fb2c6f) until the guard. The
  datasheet states it under Integration.
- The overload thresholds were run at the four corners without mismatch samples.
- ground_square is met with 5.4 uV to spare at ss_hot (94.6 uV, see Ground square): a vss edge
  moves out with the nfet output stage, and phase B integrates the main loop's recovery. The ripple
  bench runs no mismatch samples, so how mismatch moves that margin is not known.
- The output glitch at the phase changes grew with the source-switched output branches (noise
  gain 2: 0.63 to 0.70 mV p-p against 0.35 to 0.42 mV, `make sheet`, core extracted): an off
  branch's charge came back through its hold's plus plate in the first 100 ns of its phase, and
  turning a branch cascode on kicked vbnc and vbpc for some 50 ns. With the gate-steered branches
  glitch_gain2 gave 0.536 mV at tt against 0.690 mV (`signoff sim`, core extracted, Cc 7 pF); with
  Cc 4.5 pF `make sheet` gives 0.61 to 0.69 mV at noise gain 2 and 0.20 to 0.28 mV at noise gain 10
  (datasheet, Output glitch).
- An off nulling output now floats within a few mV of its hold (see Nulling output steered per
  hold), so a hold's open switch sees little across it; with the source-switched branches it was
  some 150 mV, and the model bench's droop over a 10 us hold was a few uV, partly the output's move
  coupled through the open switch and partly leakage. Over a stopped clock the off output keeps
  drifting with its junction leakage (about 8 pA at ff_hot); the clock watchdog of a later step
  bounds that time.
- After a long state R or a long overload latch, the off output nout_b rests far from CB, where its
  tops' and junctions' leakage balance (up to +718 mV from vref_aux at ss_hot with the
  source-switched branches, model bench; -0.93 V at ff_hot with the gate-steered ones, from the
  operating point of state R), so the first phase B after it puts about 20 mV on CB (5 mV at the
  input), which decays with tau_B inside the long cycles before ready.
- vref_aux has no follower, so there is no reference-buffer loop whose margin a bench could show.

## Drawn core

The drawn core is the cell `core` of layout/core.py, run by `make layout` (part of `make all`),
which writes build/gds/core.gds. The script draws every shape from the kit's layers; the kit's
KLayout device generators are not used. It holds plain functions for one row of fingers (`row`),
taps, a common-centroid pair (`pair`), a sink array (`sinks`), a MIM unit and a MIM column array
(`mim`, `mim_array`), a stacked MIM unit and its column array (`stacked`, `stacked_array`), a chain
of res_high_po_0p35 strips (`resistor`), the transmission gate (`tgate`), a hold pair with its four
switches (`hold`) and the core itself. The cell is 109.5 x 209.0 um, 22,890 um^2 (core.area_um2 of
the analog configuration), of which the MIM is 11,724 um^2 of capm, with 6,041 um^2 of capm2 stacked
over CB's. wn's 0.2 pF MIM to vdd (see Input pairs' wells) took free room in the filter strip, so
the outline did not grow. It was 109.5 x 185.8 um (20,348 um^2) with CB at 4 pF a plate, and 109.5 x
145.2 um (15,897 um^2) before the wells' filters were added under the sinks. CB of 11.80 pF a plate
of unstacked 1 pF units would have taken six rows of 23.2 um, three more than the stacked units.
doc/core_layout.png is drawn from the GDS by layout/picture.py (`make picture`).

![drawn core](core_layout.png)

### Floorplan

| Part | Place | Content |
|---|---|---|
| CA | top | columns D A B B A D of two 22.21 um units (ca_p on A, ca_n on B, D dummies on vdd), plate tracks in a vdd ring, switches xsa_p, xsa_n, xsra_n, xsra_p under the columns |
| CB | under CA, mirrored | columns D A B B A D of three stacked units (a 22.21 um m3_1 under a 21.465 x 22.21 um m3_2 on one met4 plate; cb_p on A, cb_n on B, D 3.15 um dummies on vdd), a vdd line on met4 between the two B columns, vdd on the met3 plate under and the met5 plate over the columns; plate tracks, vdd ring and switches xsb_p, xsb_n, xsrb_n, xsrb_p as CA's; both switch rows share one vss rail |
| nulling input switches | under CB, left | xsb and xsz side by side, hold sides (ng) joined on met4 to N1's gate line |
| N1/N2 | under CB, middle | 2x2 cross (AB over BA) of w=2 l=8 fingers, an end dummy on each row end, drawn mirrored so that its lines face the switches; its own well, wn |
| M1/M2 | under CB, right | ABBAABBA of w=4 l=0.8 fingers with an end dummy at each end; its own well, wm, 1.4 um from wn |
| channel | under the pairs | one met4 track a net (inn, fn_n, fn_p, sn, fm_p, fm_n, sm, gp, vbn, vss), joining the pairs to the sinks and leaving at the right edge |
| sinks | under the channel | two rows of 16 w=1 l=2 fingers: fm_p end unit, ABBAAB, fn_p end unit, over fm_n end unit, BAABBA, fn_n end unit |
| well filters | bottom | from the left: wn's resistor (30 strips of 33.33 um), wn's MIM (22.21 um) with wn's MIM to vdd (xwell_split_n, 9.85 um) under it, wm's resistor, wm's MIM; a met2 vdd rail under both resistors and wn's MIM to vdd |

Every port is labelled on a drawn metal of the top cell at an edge, where the block that uses it
lies:

| Edge | Ports | Layer |
|---|---|---|
| left | sa, sa_b, sra, sra_b, sb, sb_b, srb, srb_b, sz, sz_b, inp | met2 |
| left | nout_a, nout_b (either side of the shared vss rail) | met4 |
| left | vss (the shared switch rail), vdd (CA's bottom plate) | met1, met3 |
| right | vref_aux | met2 |
| right | ca_p, ca_n, cb_p, cb_n | met4 |
| right | inn, fn_n, fn_p, sn, fm_p, fm_n, sm, gp, vbn | met4 |

Each pair's well is tapped to its own net: wn leaves the nulling pair's top tap down a met3 line in
the 1.4 um gap between the wells, wm leaves the main pair's top tap down a met3 line right of that
pair's lines, and each runs on met4 along the bottom of the filter strip to its resistor's far end
and its MIM's top plate. sn and sm drop from their channel tracks on met3 onto their MIM's bottom
plate. wn's MIM to vdd sits on the strap that joins wn's filter MIM to the well's met4 line, so the
strap is its top plate; its met3 plate lies 1.2 um from sn's plate (capm.2b), each capm 1.34 um
from the other MIM's met3 (capm.11), and runs down under the well's line onto the vdd rail. vdd
reaches the resistors' rail on a met3 line from the switches' vdd rail, which is the only part of
the old vdd rail left under CB. The substrate taps of the sinks and of the two nulling input
switches reach the shared vss rail through a met3 line down the left edge, and sb and sb_b come down
beside it from CB's buses.

### Checks

`signoff run signoff/telzero_core.toml` ends SIGNOFF PASS: Magic's and KLayout's DRC find no
error, netgen matches the extraction uniquely (with CB's cap_mim_m3_2 units), and the planted layout
fault is caught. With CB stacked the whole run takes 47 s with `-j 2` (1.3 CPU minutes). `signoff
extract signoff/telzero_core.toml core` takes 1.6 s and `make layout` 0.2 s. With wn's MIM to vdd
added the run ends SIGNOFF PASS again (119 devices and 29 ports match). The
configuration's one row, the open-loop DC gain with the extracted core, from that run (the same to
0.1 dB as with CB at 4 pF, and unchanged by wn's MIM to vdd):

| Corner | vcm 0 | vcm 0.3 V | vcm 0.6 V |
|---|---|---|---|
| tt | 103.7 dB | 104.4 dB | 104.7 dB |
| ss_cold | 105.4 dB | 105.7 dB | 105.9 dB |
| ss_hot | 100.2 dB | 103.4 dB | 104.0 dB |
| ff_hot | 94.6 dB | 101.3 dB | 102.2 dB |

The schematic gives 96.9 dB at ff_hot and vcm 0. A schematic with M1/M2 and N1/N2 written as
the drawn fingers (8 of w=4, 4 of w=2) gives the same 94.6 dB and 1.86 MHz as the extraction
(`signoff sim` of the ac bench on a configuration kept outside the project), so the kit's model
bin for the narrower fingers accounts for the difference, not the wiring.

With CB at 11.80 pF a plate, `signoff sim signoff/telzero.toml BENCH --corner C --samples 0 -j 1`
(core extracted, the other blocks schematics), against the same runs of the core drawn with CB at
4 pF:

| Bench, corner | Figure | CB 4 pF | CB 11.80 pF |
|---|---|---|---|
| offset, tt | vos_max, 20 mV injected in both signs | 14.76 uV | 15.08 uV |
| offset, tt | settling after enable | 6.20 cycles | 12.20 cycles |
| offset, ss_hot | vos_max | 22.25 uV | 28.09 uV |
| offset, ss_hot | settling after enable | 6.21 cycles | 15.21 cycles |
| offset, ss_cold | vos_max, settling | | 18.91 uV, 11.21 cycles |
| offset, ff_hot | vos_max, settling | | 13.48 uV, 12.20 cycles |
| ac, tt | DC gain, worst vcm | 103.71 dB | 103.71 dB |
| ac, tt | unity-gain bandwidth, worst | 2.006 MHz | 2.035 MHz |
| ac, tt | phase margin, worst | 80.11 deg | 80.51 deg |
| ac, tt | PSRR at 10 kHz, 100 kHz, worst | 67.89, 63.81 dB | 67.89, 66.36 dB |

The settling after enable doubles with tau_B, and at ss_hot it stands 0.8 cycles inside its 16. The
bench's final value is the mean of the last four cycles of each enabled span (26 and 28 cycles), and
at ss_hot those cycles still move by 1 to 2 uV a cycle (phase B 28.1, 24.7, 23.3 uV in the
negative span, against 22.2 uV steady with CB at 4 pF), so part of its 28.09 uV is the tail of the
settling; at tt they move by under 0.5 uV a cycle. The mismatch samples, the whole circuit and the
ripple and ground-square rows were not run with CB at 11.80 pF.

### Schematic for LVS

design/core.spice changed only where the layout needs it: each CA plate is four repeated units
of w=22.21 l=22.21 (top plate first, bottom plates on vdd), each CB plate six such cap_mim_m3_1
units and six cap_mim_m3_2 units of w=21.465 l=22.21 (top plate first, here vdd on met5, the plate
on the bottom), the dummies that LVS keeps are listed
(two w=4 l=0.8 on sm and four w=2 l=8 on sn, gates and bodies on vdd; four sink dummies w=1 l=2
whose drains are the row-end units' drains, gates and sources on vss), and the estimated load
cw_ng is gone. `signoff sim signoff/telzero.toml` at tt, schematic before and after:

| Figure | Before | After |
|---|---|---|
| ac: DC gain, worst vcm | 103.83 dB | 103.83 dB |
| ac: unity-gain bandwidth, worst | 2.0199 MHz | 2.0200 MHz |
| ac: phase margin, worst | 80.093 deg | 80.088 deg |
| ac: PSRR at 10 kHz, worst | 63.668 dB | 63.668 dB |
| ac: PSRR at 100 kHz, worst | 44.418 dB | 44.414 dB |
| nulling: phase margin, worst | 72.194 deg | 72.192 deg |
| offset (no samples): vos_max | 26.613 uV | 26.619 uV |
| offset: raw offset, settling | -27.976 uV, 5.2041 cycles | -27.976 uV, 5.2041 cycles |

### Extracted core against schematic

signoff/telzero.toml gives core its own [[cell]] with the GDS and `parasitics = "c"`, so every
bench of the models configuration simulates the extracted core; the other blocks stay schematics.
`signoff sim signoff/telzero.toml BENCH --corner tt` (one thread, no mismatch samples), against
the same with `--schematic`:

| Bench | Figure | Schematic | Extracted | Run time |
|---|---|---|---|---|
| ac | DC gain, worst vcm | 103.83 dB | 103.71 dB | 14 s |
| ac | unity-gain bandwidth, worst | 2.020 MHz | 2.007 MHz | |
| ac | phase margin, worst | 80.09 deg | 79.93 deg | |
| ac | PSRR at 10 kHz, worst | 63.67 dB | 65.26 dB | |
| ac | PSRR at 100 kHz, worst | 44.41 dB | 44.87 dB | |
| nulling | phase margin, worst | 72.19 deg | 72.32 deg | 22 s |
| nulling | phase-A loop gain and crossover, vcm 0 | 73.48 dB, 100.1 kHz | 73.29 dB, 98.6 kHz | |
| offset | vos_max, 20 mV injected in both signs | 26.6 uV | 39.8 uV | 45 s |
| offset | raw offset, settling | -27.98 uV, 5.20 cycles | -28.34 uV, 5.20 cycles | |
| function | vos_max over the three plateaus | 3.5 uV | 8.9 uV | 50 s |
| function | supply current, ready, gap | 90.93 uA, 17, 38.9 ns | 90.94 uA, 17, 39.0 ns | |
| windup | vos with ready high, high rail 3 us inside phase B | 2.7 uV | 8.1 uV | 38 s |
| windup | cycles to ready, switch delay | 18.4, 173 ns | 18.4, 174 ns | |
| overload | thresholds, delay, current | 71.3/102.1/86.0/128.1 mV, 26.5 ns, 1.13 uA | the same | 20 s |

The overload bench holds only the bias block and the detector, so the core does not enter it.
The offset grows by 13 uV at tt, in phase B. Half the difference between the two injected signs, the
part that follows the correction held on CB, rises from 23.2 to 32.7 uV (1.41 times): charge sharing
with nout, whose capacitance grows from 13.1 to 17.7 fF with the core's wiring (1.35 times). The
common half moves from -3.4 to +7.1 uV, mostly from the nulling input node ng, whose wiring couples
0.43 fF to sz and sb against 0.31 and 0.33 fF to their complements (see Failures). The figures at
the other corners are in the README, from one whole run.

### Plate matching and the nulling outputs

From build/extracted/core.spice (`signoff extract signoff/telzero_core.toml core`), the wiring
capacitance of each plate, besides its MIM to vdd (4 pF on CA, 11.80 pF on CB) and the switch
devices, which are the same for both plates of a pair by construction:

| Plate | to vdd | to vss | to phase control, complement | to reset control, complement | to its nulling output, vref_aux | to the other plate |
|---|---|---|---|---|---|---|
| ca_p | 34.13 fF | 6.79 fF | 0.398, 0.306 fF | 0.536, 0.273 fF | 0.347, 0.343 fF | 11.69 fF |
| ca_n | 33.94 fF | 7.00 fF | 0.392, 0.272 fF | 0.568, 0.327 fF | 0, 0.641 fF | 11.69 fF |
| cb_p | 502.69 fF | 5.73 fF | 0.401, 0.306 fF | 0.546, 0.273 fF | 0.352, 0.344 fF | 19.41 fF |
| cb_n | 502.19 fF | 6.00 fF | 0.394, 0.272 fF | 0.581, 0.327 fF | 0, 0.642 fF | 19.41 fF |

The pair mismatch of the coupling to vdd is 0.19 fF on CA, 0.005% of its 4 pF, and 0.50 fF on CB,
0.004% of its 11.80 pF; to vss 0.21 fF on CA and 0.27 fF on CB (0.005% and 0.002%); to each switch
control at most 0.06 fF. All lie at least a hundred times inside the 0.5% of the budget. The unequal coupling
to the phase control and its complement leaves 0.05 fC across a pair when its switches open, about
13 uV on CA and 4 uV on CB. The plus plate sees 0.35 fF of its nulling output, which the other plate
sees as vref_aux.

CB's 502 fF to vdd is mostly Magic's overlap across the stacked plates: 255 fF of the plate's met4
over the met3 plate (through capm, 0.084 fF/um^2) and 218 fF that the met5 plate adds (through
capm2). In silicon capm and capm2 lie between and carry the field, so the extracted CB, 12.30 pF a
plate, is about 4% above the drawn one, and the benches see a slightly slower phase-B loop than
silicon would. CB's columns meet the other plate along their whole height, so the plates couple by
19.4 fF where CA's straps couple by 11.7 fF. CB's edge over the amplifier row meets the nulling
input ng (cb_p 0.355 fF, cb_n 0.142 fF) and the wells' lines (wn 0.156 and 0.518 fF, wm 0.165 and
0.061 fF); the differences, 0.21 fF to ng and 0.36 fF to wn, are 2e-5 and 3e-5 of CB, so 20 mV
on ng leaves 0.4 uV across CB.

Each nulling output's wiring in the core is 4.1 fF: 1.4 to 1.5 fF to vss, 0.35 fF to its plus
plate, about 0.6 fF to the controls whose buses it passes, and 1.7 fF to the other output, since
both leave on met4 1.2 um apart. With each output at 114 fF (0.1 pF of MIM in the nulling
amplifier) that coupling carries 1.5% of one output's move onto the other while it floats; the
model bench's figures include it, and no hold sees more than a few uV of it.

### Open items of the drawn core

- The raw offset sigma of 20 samples reads 4.93 mV with the redrawn core (5.10 mV before the
  redraw, 4.25 mV on the first schematic). A sigma from 20 samples is uncertain by about 16%, and
  the draws fall on other devices once the netlist changes, so the runs do not separate the
  fingers' model bin from sampling.
- The plus plates see 0.35 fF of their nulling output through their phase switch (the switch's own
  terminals and the wiring inside the tgate), which the minus plates see as vref_aux. It is not
  balanced.
- ng still couples 0.1 fF more to each control than to its complement, inside the tgate and at the
  crossings.
- The two nulling outputs couple by 1.7 fF where they leave side by side (see above).

### Planted layout fault

tests/faults/cb_reset_switch_on_sb.patch wires the reset switch under CB's last column (a cb_p
unit) to sb in place of srb, a slip in the switch list of one hold pair. It is a [[fault]] of
signoff/telzero_core.toml with `build = "make layout"` and `fails = "lvs"`; the run reports it
caught by the LVS match (in the layout sb has one more nfet gate and cb_p two fewer switch
terminals).

### What LVS needs

Each answer below comes from a `signoff run --only lvs` of a trial cell against a schematic
changed in one point.

| Case | Result |
|---|---|
| MIM units in parallel | merged by summed area, within 1%; the schematic repeats the unit (4 instances of w=22.21 l=22.21 a plate), or gives it m=4 |
| one 4 pF MIM (44.57 um) against 4 units | passes only because the two areas differ by 0.68%, under the 1% tolerance; smaller units would fail |
| MIM with mult=4 | fails: only m multiplies |
| MIM with its terminals swapped | fails: the top plate (capm, met4) comes first |
| dummy with every terminal on one net (sinks on vss, MIM dummies on vdd) | dropped on both sides; listing it in the schematic or not both pass |
| dummy with its gate tied off and source and drain on a net (pair dummies on sm) | kept: fails unless the schematic lists it (one w=8 or two w=4 both pass, as parallel devices merge) |
| tgate hold-side dummies (drain tied to source, gate on a control) | kept: fail unless listed, as design/tgate.spice does |
| ad, as, pd, ps | not compared (odd or missing values pass); the extracted netlist carries Magic's own |
| fingers | merged into one device of summed width; widths must agree within 1% |
| well and substrate | an n-well with no tap leaves the pfet bodies on a net of their own; with no substrate tap the nfet bodies fall on untied_substrate; a second ground label on another substrate tap is reported as shorted to vss |
| port labels | every port needs a label on a drawn metal of the top cell; labels inside a subcell or on a metal that is not drawn under them leave the port unlabelled |

The trial cells behind this table were removed from the script once the core was drawn. The
stacked CB needed nothing more: Magic extracts each capm2 on met4 as sky130_fd_pr__cap_mim_m3_2
with its capm2 plate (met5, here vdd) first, and before the schematic listed them netgen reported
one merged device a plate (2 in the layout, parallel ones as one) with the shorted dummies dropped.

### Choices

- The MIM unit is 22.21 x 22.21 um, 1 pF with the kit's 0.15 um edge growth, four to a plate in
  ABBA columns of two rows, so each pair is common-centroid in both directions. The dummy columns
  are 4 um wide, with their top plates tied to the vdd bottom plate, so LVS drops them.
- CA's top plate is a 2 um met4 strap down each column on via3. Magic counts met4 over capm as
  coupling to the met3 plate beneath, which the capm shields in silicon: a full met4 plate added
  190 fF to vdd on each plate (4.8% of the hold), the strap 34 fF.
- CB is about three times CA (see Ground square: a three times slower phase-B loop) in one more
  row than CA, as stacked units: a 22.21 um cap_mim_m3_1 (1 pF) and over it, on the same
  met4, a cap_mim_m3_2 of 21.465 x 22.21 um (0.967 pF), six units a plate in ABBA columns of three
  rows, 11.80 pF a plate. The plate net lies on met4, between vdd on the met3 plate under it and vdd
  on a met5 plate over it, and each plate's columns, tracks and switches are drawn as the other's.
- In the stacked unit the m3_1's via3 contacts run in one strip 0.14 um inside capm's left edge,
  and capm2 starts 0.14 um past the cuts: the kit's Magic rules keep via3 0.08 um from capm2 on
  Magic's contact, which is the cut and 0.06 um, and neither deck checks it for a via3 on capm (a
  trial draw with 0.06 um raised no error of that kind in either). capm2 ends 0.265 um inside
  capm's right edge, so that the next column's met4, 0.065 um around its own strip, lies 1.34 um
  from it (cap2m.11 in Magic's rules; the KLayout deck's cap2m.2b wants the met4 bottom plates 1.2
  um apart, which this gives). Each column's met4 covers its strips and capm2 with 0.14 um to
  spare, and a column of via4 down each capm2 meets the met5 plate, which is tied to vdd through
  the dummies.
- CB's dummy columns are stacked units 3.15 um wide, their met4 tied outwards to the met3 plate by
  via3 and to the met5 plate by via4, so both of their devices are shorted and LVS drops them. A
  vdd line on met4, 0.5 um wide and tied to the met3 plate by via3 along its length, lies 1.2 um
  from each of the two middle columns (see Failures); the 1.7 um that it adds to the middle gap
  comes from the dummies, 0.85 um narrower than CA's, so CB is as wide as CA.
- The plate tracks sit in a met3 ring on vdd, 1.2 um from it on their outer sides, so each track
  sees vdd on one side and the other track on the other.
- The tgate is point-symmetric: substrate tap, nfet dummy, nfet switch, pfet switch, pfet dummy,
  well tap. ctl meets both of its gates on one met2 rail above and ctl_b on one below, b leaves up
  and a down, so rows of tgates share control buses without crossings.
- Each pair's A gates meet a rail above the row and B's one below; the drain rails over the fingers
  run source, drain A, source, drain B, source, so each drain rail lies between two source rails.

- nout runs only between its two switches, which face each other across the vss rail, and leaves
  on met4 at the left edge. Its buses first ran the width of both switch rows to a port on the
  right, beside vref_aux and the reset controls: 40 fF of wiring.
- The nulling input switches' controls reach them on met2 under ng's met4, so ng meets a control
  as weakly as its complement (see Failures).
- The sinks' end units take the row ends: fm_p and fm_n at the left end of one row each, fn_p and
  fn_n at the right, so each pair's odd units share a column and differ only by a row.
- The nulling pair is drawn mirrored, so that its gate line ng faces the two switches and stays
  short; ng's extracted wiring is 30 fF, most of it the gate bars over the well, against about
  0.5 pF of N1's gate.

### Failures

- Implant notch: a half-size dummy beside its switch left a 0.02 um gap in nsdm and psdm (nsdm.1,
  psdm.1). Fix: one implant box over each half of the tgate.
- via2 pads on rails at 0.40 um pitch broke met2 spacing. Fix: rails at 0.42 um and the via2's
  met2 pad along the rail.
- An end dummy's gate bar beside a neighbour's bar on the same side broke npc and met1 spacing and
  shorted vbn to vss in the sink array. Fix: each end dummy takes the side away from its neighbour.
- In the two-row cross the dummies' gates missed the tap between the rows and floated. Fix: a tap
  above every row at a fixed pitch.
- vss island: the substrate taps of the sinks and of the nulling input switches joined the shared
  vss rail only through the substrate, which signoff's LVS reports. Cause: the met3 line down the
  left edge started at the switches' rail, not at the shared one. Fix: the line starts at y = 0.
- Implant spacing between the pairs' top taps (nsdm.1, 0.35 um): the two wells abut, the taps did
  not. Fix: nsdm across the gap.
- nout at 40 fF: the first core routed nout along both switch rows to the right edge, beside
  vref_aux and the reset controls, 39.7 fF of wiring where the schematic's whole nout is 11.7 fF.
  It was found in the extraction before the offset bench ran on it. Fix: nout joined beside its
  two switches and taken out at the nearest edge, 4.6 fF.
- Offset from ng's coupling to the switch controls: ng's b stubs crossed the sz and sb wires on
  met3 over met2, 0.55 and 0.49 fF against 0.31 and 0.32 fF to sz_b and sb_b. ng floats in the
  gap between phases, so the difference kicks it, the open nulling output follows, and nout shares
  the error with CB at the start of phase B. With nout already short, removing ng's capacitors to
  the four controls from the extracted netlist cut the offset at tt from 44.7 to 36.2 uV, removing
  nout's from 44.7 to 35.8 uV (the injection-dependent half back to 24.1 uV), and removing all
  wiring gave 27.0 uV. Fix: ng on met4 just over the switches with the controls on met2 under
  it, 0.43 against 0.31 and 0.33 fF: 39.8 uV. The rest of the difference lies in the tgate and
  the crossings, and is not balanced.
- The ac deck did not include the overload detector, so a configuration that lists only core
  could not simulate it (unknown subckt xr.xdetect). Fix: the deck includes design/overload.spice.
- The sm drop onto wm's MIM missed its track: the sm track starts at the main pair's sm line, right
  of the drop, so LVS found the MIM's bottom plate on a net of its own (port sm lacking one
  cap_mim_m3_1 bottom plate). Fix: each source's drop extends its track on met4 to itself.
- The res_high_po strips were first checked alone in a trial cell (DRC and LVS through signoff):
  the kit's head is 2.08 um of poly past the body with a 0.19 x 2.0 um contact, psdm 0.11 um and
  rpm 0.46 um around the strips, npc 0.095 um around each, at a 0.83 um pitch, and Magic extracts
  each strip at its drawn body length; netgen merges the 30 strips in series.
- via4 off the grid in CB's first draw: the dummies' capm2 put the middle of its via4 column on a
  half grid step, and rounding each edge gave 0.795 um cuts (via4.1_a in KLayout, the contact width
  in Magic). Fix: the middle snapped to the grid before the cuts are placed.
- CB's plates 7.9 fF apart to vdd in its first stacked draw (cb_p 502.64, cb_n 494.78 fF, 0.064% of
  CB; CA's differ by 0.19 fF). Cause: with full met4 plates the two middle columns, both cb_n, faced
  each other at 1.2 um, and Magic gives an edge that faces its own net no coupling, while the outer
  columns' edges, both cb_p, fringe onto vdd. Trials: the dummies moved 3 um out changed it by 0.7
  fF, the amplifier row moved 5 um down or the plate tracks swapped by at most 1 fF. Fix: a vdd line
  between the middle columns, so that each plate has one column edge on vdd: 0.50 fF.
- wn's MIM to vdd first drawn with its met3 plate 0.3 um from sn's plate (met3 spacing) broke
  capm.2b (MIM bottom plates 1.2 um apart), met3.3d and m3.3cd (0.4 um beside a wide plate), and
  capm.11 (capm 1.34 um from unrelated met3) for both MIMs. Fix: the plates 1.2 um apart and the
  new capm 0.3 um inside its plate, 9.85 um square still fitting above the well's met4 line.

## Model of the nulling loop

model/telzero_model.sv is a real-number model of the nulling loop in SystemVerilog. It takes the
four switch controls as the sequencer requests them, the offset injected at the main pair and
out's commanded move, and gives inp - inn at the pins every 5 ns, with each hold, each nulling
output, out and the phase-B guard's flag. Its parameters are
plusargs read at time 0, and a missing one stops the simulation. model/telzero_model_bench.sv
drives it from the sequencer's RTL with the offset bench's clock and enable.

### Equations

With the main loop closed at noise gain G, the pins carry

    Vos = g (Vos_M - Vinj - B_M V_CB),   g = A_M / (A_M + G)

where V_CB and V_CA are the differential voltages of the hold pairs and Vos_M is the main
amplifier's own offset at the pins. The nulling amplifier steers its fold current into one of two
output branches and drives that branch's output, nout_a in phase A and nout_b in phase B, to
A_N (v(ng) - v(inn) + Vos_N - B_N V_CA), with ng on inn in phase A and on inp in phase B. Each
phase settles its hold exponentially toward the value that closes its loop:

    phase A:  V_CA -> A_N Vos_N / (1 + A_N B_N),                                  time constant tau_A
    phase B:  V_CB -> A_N (g (Vos_M - Vinj) + Vos_N - B_N V_CA) / (1 + A_N B_M g),   tau_B

Settled, phase B leaves Vos = (Vos_M - Vinj)/(1 + A_N B_M g) - Vos_N/(1 + A_N B_N) + B_N dV_CA,
and phase A adds -B_M dV_CB from the charge that CB's switches leave. The events of each change are:

| Event | Effect in the model |
|---|---|
| a phase switch opens | its hold steps by q / C (the switch charge, with what the outputs couple through the open switch as the next phase starts); its output's branch turns off and the output moves by V_off, its move over the whole off phase, taken at once; the other branch takes the fold current and its output moves by V_on |
| a hold is held | it drifts at I_leak / C |
| a phase switch closes | its own output shares its charge with its plus plate, V += C_out / (C_out + C) (V_out - V), and the hold takes its phase's kick |
| a phase switch is closed | its output follows its hold |
| the first 500 ns of a phase | inp - inn carries the area of the main loop's glitches at the start of that phase and at the gap that ends its window |

An output meets only its own hold, so it comes to its closing at the level that its hold had at
the end of its previous phase, plus V_off + V_on. The switches open open_ns after their request
falls and close gap_ns after the other phase's have opened. With phi_ra or phi_rb high the hold is
zero. In state R branch a carries the fold current with its switch open, so nout_a rests at the
nulling amplifier's open-loop level, and nout_b rests where its off branch floats.

### Out's steps and the phase-B guard

The bench commands out's move (+step_mv, +step_at_us, +step_edge_us: a ramp each, ending at
step_at_us; lists for several steps), and its table gives out's command, out, the guard's flag and
ready. With no step, command and out stay at 0 and every other column is what it was before: at tt
the model bench's 162 printed figures and its sweep came out bit for bit the same, and so did the
logic bench (model_offset_uv 22.14).

    dout/dt = 2 pi UGB (V_cmd - out) / G,  |dout/dt| <= SR;    the pins carry e = (V_cmd - out) / G on top of Vos
    phase B:  V_CB -> A_N (g (Vos_M - Vinj) + e + Vos_N - B_N V_CA) / (1 + A_N B_M g),  |dV_CB/dt| <= SR_B

SR_B is the nulling amplifier's full current over CB. The guard senses d = (out - inn) - (out - inn as
phi_b rose), with out less G Vos and inn at -Vos, and raises its flag guard_delay_ns after |d| > V_hi
while phase B's switches are closed, or |d| > V_lo once they have been closed for the blank; the
flag goes to the sequencer's guard input. The figures are set at tt (telzero/model.py, LOOP_TT):
UGB 3.10 MHz (ac, whole run of 4fb2c6f), SR 1.69 V/us (out's steepest rise in the step bench at tt,
0.6 V in 100 ns), SR_B 67 mV/us fitted to the 0.6 V step with 100 ns edges ending 0.7 us before
phase B ends (4419 uV at tt in the whole run of 4fb2c6f), and the guard block's own figures at tt
(25 and 33 mV from its operating points, 0.53 us and 17 ns from benches/guard.py). The model bench's sweep
has no step, so these are not fitted at each corner. The model's guard takes its reference as
phi_b rises and judges only while phase B's switches are closed, where the block averages its
reference over 0.6 us and may flag from phi_b's rise.

Unguarded, with the model bench's parameters at tt (signoff sim on bf12c30, core extracted) against
the step sweep at tt (doc/step_sweep.md), +20 mV injected, 100 ns edges unless said; the residual is
the next phase A's change per mV of step:

| Step, end from its phase B's clock edge | Model | Transistors |
|---|---|---|
| 10 mV, 9.5 us | -5.81 uV/mV | -5.6 uV/mV (row step_residual: 5.62) |
| 10 mV, 9.8 us | -5.22 uV/mV | -5.3 uV/mV |
| 10 mV, 2 us edges, 9.8 us | -5.35 uV/mV | -5.2 uV/mV |
| 0.1 V, 9.7 us | 562 uV, -5.68 uV/mV | 570 uV, -5.9 uV/mV |
| 0.3 V, 9.3 us | 1722 uV, -5.76 uV/mV | 1910 uV, -6.5 uV/mV |
| 0.6 V, 9.3 us (fitted) | 4412 uV, -7.36 uV/mV | 4383 uV, -7.5 uV/mV |
| 0.6 V, 5 us | 2594 uV | 2589 uV |
| 0.6 V, 2 us edges, 9.8 us | 3206 uV | 3129 uV |
| 0.6 V, 9.8 us | 3493 uV, -5.83 uV/mV | 2433 uV, -4.1 uV/mV |

The last row is 44% high: a fast large step whose slewing runs across the end of phase B is where
the model does worst, and its cause is not found yet. With the guard's first design figures (5
and 20 mV, 5 ns), steps of 10 mV to 0.6 V ending 5 to 9.3 us into phase B left at most 34 uV in the
model (the guard fires once a step and ready stays high); 0.6 V in 100 ns ending at 9.8 us left
607 uV, the main loop's own settling in the next phase A's window, which the guard cannot remove
and the step bench counts as part of the step. These model runs were not repeated with the block's
figures; the records are (make records).

### Measurement

The model bench (`signoff sim signoff/telzero.toml model`, benches/model.py, measurement code in
telzero/model.py) runs, at each corner, block runs of telzero_amp on the netlist that signoff
supplies (core extracted), and takes every parameter from them:

| Parameter | Block run | Measured as |
|---|---|---|
| A_N, tau_B of the loop | static phase B (phi_b with phi_ra) at each sweep point, nout_b cut, double injection at the cut | A_N from v(nout_b) over v(inp) - v(inn) at 0.01 Hz; 1 / (2 pi f_c) of the loop gain, printed as tau_b_loop_us |
| A_M, B_M | the same state with the main loop and the nulling loop closed only at dc (1e15 H, 1 F) | A_M = -v(out)/v(inn), B_M = v(out)/(A_M V_CB) at 0.01 Hz |
| B_N, Vos_N, tau_A of the loop | static phase A (phi_a with phi_rb), nout_a cut, double injection | A_N B_N = -v(nout_a)/V_CA at 0.01 Hz; B_N with A_N of the 0 mV point; Vos_N from the held V_CA of the operating point; 1 / (2 pi f_c), printed as tau_a_loop_us |
| Vos_M, rest levels | state R, operating point | inp - inn over g; nout_a - vref_aux and nout_b - vref_aux |
| C_out_A, C_out_B, C_A, C_B | every switch open (branch a carries the current, branch b is off); each output and each plus plate driven in turn from a copy of vref_aux | capacitance at 1 MHz |
| q_A, q_B, I_leak, V_off, V_on, tau_A, tau_B, kicks, glitch areas, gap, open_ns | 65 us transient at each sweep point from a static phase B, with phase requests from 1 kOhm sources with 1 ns edges, A and B in turn every 10 us | the last three changes (41, 51, 61 us), once the holds have reached their steady pattern |

An output's V_off is its level at the end of the other phase, 5 ns before that phase's request
falls, less its level at the end of its own phase; V_on is its level 1 ns before its own switch
starts to close, less its level at the end of the other phase.

Each hold's settling in its phase is fitted with one exponential by least squares (scipy's
curve_fit, 500 points evenly in time) from 3 us after its switch closes, when the main loop has
recovered from the switch edges and the output branch has given back the charge that moved inside
it (at ff_hot CB stays flat for about 1.5 us after its closing, and a fit from 2 us still left 2.4
uV rms), to the end of the phase. Where the fitted time constant is known
to 5 % and lies within a factor 1.5 of the crossover's, it is the model's tau_A or tau_B. Elsewhere
the hold moves too little after the recovery to show its time constant, and the crossover's is
kept, with the level and step fitted to it by linear least squares. tau_a_fitted and tau_b_fitted
say which was used. A fit that leaves more than 2 uV rms on the hold (0.5 uV at the input) stops
the bench. The fit extrapolated back to the closing, less the hold's level before the change and
its output's share, is the kick.

scipy is used for that fit alone in the model's measurement. The crossover stays a linear
interpolation in log frequency and log gain (a root finder on the same interpolant finds the same
point), the window means, glitch areas and droops stay trapezoid integrals and end-point
differences on ngspice's piecewise-linear table (the trapezoid cancels the simulator's
step-to-step ringing, and the model needs the droop's end level, not a slope), and an off
output's relaxation is taken as its measured move, since it is no single exponential (see
Choices).

The glitch areas are the part of inp - inn that the model's hold does not explain, integrated over
the first 3 us of each phase and over each gap; in phase B the model's hold is the fitted
settling. Each is referred to a settled stretch, the mean of inp - inn and of the hold over the
microsecond before the end of a phase (or of the run). In phase A the simulator rings at inp from
time step to time step by some 12 uV, which a single instant would read and the mean cancels.

The transistor sweep is the offset bench's circuit with the sequencer through d_cosim and en high
throughout: one run steps the injection -20, -10, 0 mV and the other +20, +10 mV, each step held
180 us (260 us for the first), and each gives its last four auto-zero cycles by the offset bench's
phase windows. The model runs each sweep point from enable for 260 us with that point's parameters
and is measured by the same code. residual_error_uv is the largest |model - transistors| over the
ten points and phases.

What the agreement shows. The phase-change run is telzero_amp, the whole analog circuit, with its
phases switched from sources in place of the sequencer, started from a static phase B and measured
after three cycles. The kicks, the outputs' moves, the switch charges and the glitch areas that it
gives are the same events that the transistor sweep contains, taken at the same operating point.
The agreement therefore shows that the model turns those events, the loops' settling and each
output's share into the same window means from enable onward; it does not show that the model
predicts the kicks from capacitances alone. The share and the kick largely cancel: CB falls by
the share within 20 ns of the closing and comes most of the way back within 100 ns.

### Parameters and agreement

`signoff sim signoff/telzero.toml model --corner tt,ss_cold,ss_hot,ff_hot` on the design of this
release (commit bfbc816's model bench), model against transistors with the core extracted. Values
at 0 mV, at -20 and +20 mV in brackets where they vary:

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| B_M | 0.247 (0.227, 0.232) | 0.264 (0.236, 0.240) | 0.242 (0.228, 0.233) | 0.240 (0.226, 0.232) |
| B_N | 0.389 | 0.397 | 0.418 | 0.397 |
| A_N, dB | 87.1 (87.2, 86.9) | 87.5 (88.3, 85.4) | 86.8 (87.1, 86.0) | 84.4 (84.0, 84.5) |
| A_M, dB | 103.7 | 105.4 | 100.2 | 94.6 |
| tau_A, us | 2.21 (2.26, 2.17) | 1.47 (1.62, 1.43) | 2.04 (2.30, 1.92) | 1.83 (1.83, 1.83) |
| tau_B, us | 2.89 (3.12, 3.10) | 2.10 (2.38, 2.31) | 3.44 (3.72, 3.54) | 3.89 (4.48, 3.70) |
| C_A, C_B, pF | 4.12, 4.06 | 4.62, 4.56 | 4.61, 4.56 | 3.64, 3.59 |
| C_out_A, C_out_B, fF | 115, 115 | 151, 158 | 132, 132 | 102, 104 |
| Vos_M at the pins, Vos_N, uV | -28.3, -7.9 | -133.3, -7.6 | -2.4, 3.8 | 187.1, -15.1 |
| q_A, aC | 20 (20, 20) | 27 (27, 27) | 13 (13, 12) | -7 (-7, -7) |
| q_B, aC | 15 (9, 20) | 24 (26, 24) | 7 (5, 8) | -31 (-32, -29) |
| CA leak while held, fA | -2650 (-2650, -2650) | -1130 (-1136, -1122) | -1967 (-1972, -1936) | -3614 (-3615, -3614) |
| CB leak while held, fA | -2636 (-3626, -1646) | -1116 (-2792, 786) | -1972 (-3746, 169) | -3624 (-4632, -2632) |
| nout_a V_off, V_on, mV | -154.9, +64.5 | -93.9, +67.9 | -145.8, +92.3 | -212.0, +52.7 |
| nout_b V_off, V_on, mV | -154.5, +66.2 | -93.7, +67.7 | -145.6, +92.5 | -211.4, +54.5 |
| nout_a, nout_b in state R, mV | -174, +5 | -140, +288 | +63, -657 | -256, +222 |
| kick onto CA at a phase-A start, uV | +2406 (+2409, +2454) | +648 (+679, +677) | +1334 (+1376, +1342) | +4346 (+4353, +4349) |
| kick onto CB at a phase-B start, uV | +2273 (+2244, +2266) | +573 (+739, +324) | +1246 (+1415, +1050) | +4319 (+4280, +4345) |
| glitch areas, A window and B window, uV us | 32.9, -22.1 | 25.2, -33.8 | 32.4, -34.5 | 35.9, 3.3 |
| gap, ns | 38.7 | 57.1 | 61.7 | 28.5 |

The fitted time constants are the model's at every point, except tau_A at ff_hot, where the fit
does not show the loop's and the crossover's is kept. An output's kick at its phase start is large
(2.3 to 2.4 mV at tt) because its share is large and of the other sign: the output comes to its
closing some 90 mV under its hold (V_off + V_on), so with 115 fF against 4.1 pF the share alone
would move the hold by about -2.5 mV; the branch's charge comes back through the hold within about
1.5 us, and what is left of the two is the hold's net move, -0.1 to -0.3 mV at a phase-B start.
An off output sits some 90 to 210 mV under its hold through the other phase, and the open switch
leaks and couples toward it: both holds move by 5 to 13 uV over a 10 us hold, 1.1 to 3.6 pA of
equivalent current, where the single output, which sat near vref_aux in the other phase, left CB
at 0 mV under 0.05 uV.

Final offsets, transistors / model, uV:

| Injected | tt A | tt B | ss_cold A | ss_cold B | ss_hot A | ss_hot B | ff_hot A | ff_hot B |
|---|---|---|---|---|---|---|---|---|
| -20 mV | 8.6 / 9.2 | 14.8 / 14.9 | 7.8 / 8.0 | 18.8 / 18.5 | 11.2 / 11.9 | 22.3 / 21.2 | 9.9 / 12.6 | 11.1 / 13.0 |
| -10 mV | 6.2 / 6.6 | 12.5 / 12.2 | 5.7 / 5.6 | 17.2 / 15.7 | 8.8 / 8.9 | 20.2 / 19.4 | 6.8 / 8.6 | 8.0 / 9.3 |
| 0 | 3.9 / 4.3 | 10.3 / 10.1 | 3.6 / 3.5 | 15.1 / 14.5 | 6.2 / 6.4 | 17.9 / 17.4 | 3.9 / 5.2 | 5.0 / 6.0 |
| +10 mV | 1.8 / 2.1 | 8.1 / 7.7 | 1.2 / 1.3 | 11.6 / 12.4 | 3.2 / 3.7 | 14.2 / 15.0 | 1.0 / 1.9 | 1.9 / 2.9 |
| +20 mV | -0.2 / 0.2 | 5.9 / 5.4 | -1.3 / -1.8 | 7.9 / 7.6 | -0.3 / 0.0 | 9.2 / 8.9 | -2.0 / -1.4 | -1.1 / -0.2 |
| residual_error_uv | 0.61 | | 1.51 | | 1.02 | | 2.73 | |

The transistor figures at +-20 mV equal the offset bench's (at tt 8.6, 14.8, -0.2 and 5.9 uV). The
specification's 20 uV is met at every corner. One corner takes about 5.5 minutes of wall time on
two threads when the four corners run side by side.

### Long records from the model

`make records` (or `python3 benches/model.py records FOLDER` on a model run's folder) reads
model_params.txt and writes, from the model alone, model_settling.csv (the phase A and phase B
means of each of the 50 auto-zero cycles after enable with 20 mV injected) and model_drift.csv
(the offset every 10 us for 1 ms after the clock stops 1 us into a phase A, so CB is held).
The drift takes CB's droop over a 10 us hold; over a longer stop the off output keeps moving, and
the leakage toward it with it, which the model does not follow.

### Choices

- One model run a sweep point, with that point's parameters, in place of one run with parameters
  that vary with the correction: B_M, A_N, tau_B, the switch charges, the droop, the outputs'
  moves and the kicks all move with the correction on CB (B_M falls 6 to 11 % at +-20 mV), and a
  point's parameters come from block runs at that point's operating point.
- An off output's move is taken at once as its switch opens. The output relaxes through the other
  phase with no one time constant (a single exponential fitted from 0.3 us gives 2.2 us, from 1 us
  3.0 us, and misses its level at the end of the phase by 0.3 to 0.7 mV, 7 to 17 uV on the hold
  through its share). Only its level at its next closing reaches its hold, and the move measured
  to the end of the other phase gives that level exactly.
- The holds' time constants are the fitted ones where the fit shows them, in place of the
  crossover's 1 / (2 pi f_c): the kick is the fit's value at the closing, and a model that settles
  with another time constant than the one extrapolated would misplace the kick's area. The two
  agree within 7 % where both are known.
- The glitch of the gap that ends a window is put into the pulse at that window's start, so that
  the window's mean holds it whatever the sampling of the table (10 ns against a gap of 28 to
  61 ns). Its place in time does not change the mean.
- The phase-change run is measured after three cycles. Its first phase A starts from a hold reset
  in the operating point and has not reached its steady pattern; the second ends within a few uV
  of the third.

### Failures

- A model with gains, time constants, switch charge and nout's share alone missed at ss_hot:
  31.5 uV (`signoff sim ... model --corner ss_hot`, model against extracted), 6.0 uV at tt, with the
  single nulling output. Cause: the switch edges kick inp and inn through the feedback network, the
  main loop recovers within a microsecond, and the nulling amplifier integrates that error onto CB
  at each phase-B start. Fix: the kick onto CB and the glitch areas, measured in the phase-change
  run at each sweep point.
- Measured at the first changes of a 24 us phase-change run, the kicks gave 10.9 uV at ss_hot and
  6.7 uV at tt. Cause: the holds had not reached their steady pattern. Fix: the run is 64 us (now 65 us) and its
  last three changes are measured.
- `ac lin 2` writes one point in ngspice 45, which the table reader refuses. Fix: `ac dec 2`.
- With the nulling output split in two, the bench still cut nout, which no longer exists: its
  injection sources sat on new floating nets and no operating point was found (stopped). Fix: the
  cut names nout_a or nout_b, and the bench refuses one that does not match the null_amp instance
  once.
- Every operating point with an off branch printed "Warning: Dynamic gmin stepping failed" before
  true gmin stepping found it, and the bench counted it as a failed run. Fix: a warning that one
  stepping method failed passes; an operating point that none finds is still an error.
- The glitch references were single instants: the simulator's ringing at inp in phase A made the
  phase-A start glitch -26.5 uV us at -20 mV against +1 to +2 at the other points, and
  residual_error_uv 1.9 uV at tt. Fix: means over the microsecond before the instant, 1.0 uV.
- At ff_hot the fit of CB in phase B found no time constant (5 ms, known to a factor of 44) and
  stopped the bench: the output's share and the kick cancel to 10 uV and the hold moves 2 to 9 uV
  after the recovery. Fix: the crossover's time constant where the fit does not show the loop's.
- In the first whole run with the shared long device under the nulling cascodes, the bench stopped
  at ff_hot: CA in phase A left 2.22 uV rms off its fit from 1 us, and, once that was mended, CB in
  phase B 4.39 uV. Cause: at ff_hot the off branch gives its charge back through the fold node for
  about 1.5 us after its closing, and the hold settles as from there. Fix: the fit and the glitch
  areas' first window start 3 us after the closing (2 us still left 2.05 uV rms on CB), and the
  phase-change run ends at 65 us, so that its last phase start keeps its 3 us; 0.61 to 2.73 uV.

### Planted fault

tests/faults/swapped_ma_gates.patch swaps the gates of MA (cb_p onto the device at M2's folding
node). B_M changes sign, phase B has positive feedback and the nulling output latches to a rail.
It is a [[fault]] aimed at nulling_phase_margin: the nulling bench on the patched copy gives a
phase-B loop gain with a negative sign at noise gains 1 and 10 and a margin of -180 deg at all
three common modes. The model bench on the same copy stops with no figure, because the phase-B
loop gain at nout_b in its block runs has positive dc feedback, so model_agreement fails too.

## Sequencer bench and flow

The sequencer has two command benches with no corners, so their rows stand at tt. `logic`
(benches/logic) runs the self-checking sequencer bench around the real-number model and the reset
test in Icarus. `flow` (flow/run) takes rtl/sequencer.sv through the stock OpenROAD flow and times
the routed design. Both exit non-zero when a compile, a run or a flow step fails or a figure is
missing.

### Sequencer bench
benches/sequencer_tb.sv drives rtl/sequencer.sv from a 100 kHz clock and connects its requests to
the model of the nulling loop (model/telzero_model.sv). The model gets nominal parameters on the
command line, because this bench judges the logic: B_M 0.25, B_N 0.39, A_N 80 dB, A_M 100 dB, noise
gain 2, loop time constants of 1.8 us (phase A) and 2.7 us (phase B), 4 pF holds, 12 fF on nout,
0.1 fC injected on each hold, 16 fA of leakage, 5 mV raw offset in each amplifier, a 40 ns gap, a
kick of 40 uV onto CB at each phase-B start, 10 pV s of main-loop glitch at each switch edge and
20 mV injected in each sign. They come from the architecture's budgets and the typical figures
above. Each miss of a check counts as one failure, and the bench prints the total as failures.

| Check | How the bench judges it |
|---|---|
| requests never overlap | 1 ps after any output changes, at most one of phase A, phase B and the reset requests is high, phi_ra equals phi_rb, and no output is unknown |
| R at once | 1 ps after en falls, phi_ra and phi_rb are high and phi_a, phi_b and ready are low |
| phase A first | when R ends, phase A is requested at the same edge, and phase B never rises before a phase A since R |
| whole periods | a request rises and falls at rising clock edges, phase A lasts whole periods and phase B exactly one; a request cut short by en or the flag is exempt |
| ready | ready rises exactly at the 16th rising edge after the one that samples en high, and at no other time |
| overload latch | 1 ps after the flag rises, phase B and ready are low; phase B never rises while the latch is set |
| latch clear and restart | the latch clears at the first rising edge a whole auto-zero cycle (20 us) or more after the flag falls; ready rises at the 16th edge after that one, and phase B rises again within two edges of it |
| model offset | the mean of vos over each phase window that ready spans (from one request rising to the next, sampled every 100 ns) is within 100 uV |
| coverage | ready rises as often as it is due, at least 80 phase windows are judged, and a run that reaches 6 ms of simulated time counts a failure |

The bench keeps its own reference of when ready and the latch are due, from en, the flag and the
clock alone, and never reads the sequencer's internal registers. Its cases are en rising between
edges; a flag of 2 us inside phase A and inside phase B, of 4 us across the edge from A to B, and of
150 us; a flag during the count; en low for 3 us inside phase A and inside phase B; en falling
exactly at the edge from A to B and at the edge from B to A; en rising 1 ps before and 1 ps after an
edge; en high between two edges, and across one edge only, while in R. A request that rises and
falls in one time step is ignored: zero-delay RTL gives such a pulse when en falls exactly at a
clock edge, and the cells' asynchronous clear dominates there.

`signoff sim signoff/telzero.toml logic --corner tt` (RTL and model): 0 failures, 12 ready rises,
100 phase windows with ready high, worst window mean 34.1 uV (model, nominal parameters). The
bench simulates 3.5 ms in about 4 s. The offset is judged as a window mean, as in the transistor
benches, because the model's instantaneous vos carries the glitches at the switch edges and the
charge that nout brings into CB+ at each phase-B start: its peak with ready high was 109.0 uV in
the same case, sampled every 5 ns. Slips planted in
scratch copies of the RTL (not kept) gave: ready compared with 14 in place of 15, 12 failures; the
latch cleared one edge early, 5; phase B not held by the latch, 12; phase B cleared by en alone,
29; the count not restarted by the latch, 5; phase A held through phase B, 587. The model with
B_M at 0.0025 gave 100.

### Planted logic fault
tests/faults/ready_one_edge_early.patch compares the ready count with 14 in place of 15, so ready
rises one clock period early, the off-by-one of a count that starts at the sampling edge. The
[[fault]] entry ready_one_edge_early expects spec:logic_bench to fail. `signoff run
signoff/telzero.toml --only spec,faults` caught it with 12 failures at tt.

### Reset test
benches/reset_tb.sv holds en low from 1 ns (an edge, which the RTL's clear needs in Icarus) with clk
and overload at x, and counts the outputs that are x or z 100 ns later. The logic bench runs it on
the RTL and on the netlist of the stock flow's synthesis step, which it makes afresh in its own
folder with flow/config.mk (1_2_yosys.v, about 2 s), with the kit's cell models (primitives.v and
sky130_fd_sc_hd.v, FUNCTIONAL with unit delay). It reads no file of the flow bench, because benches
share no results. unknown_outputs is the sum of both counts: 0 and 0 in the run above. The routed
netlist (6_final.v) of the flow bench's run gave 0 with the same bench, run once outside CI. A
scratch copy of the RTL whose phase A request kept its value in reset gave 1.

### Stock flow
flow/run calls the ORFS Makefile at $FLOW_HOME with flow/config.mk, writes everything under
build/flow/, and then times the routed design in a new OpenROAD session for each corner
(flow/figures.tcl): that corner's Liberty alone, the committed SDC, the flow's OpenRCX parasitics
(6_final.spef) and a propagated clock. slack_slow_ns and slack_fast_ns are the worse of the worst
setup and the worst hold slack at each corner. violations is the number of entries in the
detailed router's DRC report plus the nets that check_antennas reports.

| Setting | Value | Reason |
|---|---|---|
| platform | sky130hd, sky130_fd_sc_hd | the kit's cells |
| synthesis | Yosys with read_slang | the SystemVerilog as written |
| die | 70 x 70 um, core 58.9 x 59.8 um, place density 0.35 | one power strap pitch (27 um) each way; 37 instances after synthesis, 23% utilisation at the end |
| CORNERS | slow fast | |
| SLOW_LIB_FILES | ss_100C_1v60 | below the supply's 1.71 V; the kit has no Liberty at 125 C |
| FAST_LIB_FILES | ff_n40C_1v95 | above the supply's 1.89 V, cold |
| HOLD_SLACK_MARGIN | 0.2 ns | with 0.1 ns the fast hold slack ended at 0.097 ns after routing |
| SETUP_SLACK_MARGIN | 0.1 ns | |
| derate | 5%, early and late, on cells and nets | set in the SDC, so every step and the final timing see it |
| clock | 10 us, 0.25 ns uncertainty, 0.15 ns transition | the 100 kHz auto-zero clock |
| en, overload, guard | set_max_delay 5 ns -ignore_clock_latency from each, set_false_path -hold | asynchronous inputs that reach asynchronous set and clear pins (and was_cut's input through phi_b, read a period later); the synchronisers and the arming registers take their release |
| outputs | within 5 ns of the rising edge (output delay 9995 ns), 20 fF | the drivers' break-before-make gate needs the requests early in a period, not at a set instant |

`signoff sim signoff/telzero.toml flow --corner tt` (routed, with OpenRCX parasitics): no DRC
entry and no antenna violation. The stock flow's KLayout DRC of the same GDS (`make drc` of ORFS,
run once outside CI) found nothing either. At the slow corner the worst setup slack is 2.48 ns (the reset
request to the phi_rb pin, against the 5 ns output budget) and the worst hold slack 1.29 ns, so
slack_slow_ns is 1.29 ns; the asynchronous inputs keep 3.84 ns of their 5 ns bound (en to the set
pin of caught). At the fast corner they are 3.99 ns (the same output path) and 0.24 ns (the latch's
synchroniser to phase B), so slack_fast_ns is 0.24 ns. The routed design has 60 cells, 14
of them flip-flops, 13 delay gates from hold repair and 3 clock buffers. The stock flow takes 82 s
of wall time on one core (52 s in its steps), and the whole bench about 100 s. The routed layout
of that run (70 x 70 um) is in doc/sequencer_layout.png, drawn by `make sequencer-picture`. The
logic bench takes about 10 s, so both add under 2 minutes to CI.

### Routed netlist in the whole circuit
The routed netlist (6_final.v) was compiled with the kit's cell models (FUNCTIONAL, unit delay of
1 ns a cell) into the file that the d_cosim view loads, in a scratch copy of the project, and the
function bench was run once at tt with the core extracted, outside CI. It gave ready_cycles 17,
gap_min_ns 38.958, 87.76 uA and 8.93 uV, against 17, 38.958, 87.76 uA and 8.93 uV with the RTL in
the same copy (vos_max_uv 8.9268 against 8.9293 uV, the unit delays moving the requests by a few
nanoseconds). rtl/sequencer.spice was not changed for it.

With the long cycles while acquiring (a two-bit slot and a long-cycle flop in place of the flop
that marked the first period: 16 flip-flops, 50 cells after synthesis), the whole run of .ci/run on
commit 4fb2c6f gives 1.24 ns of worst slack at the slow corner and 0.22 ns at the fast one, with no
routing or antenna violation; doc/sequencer_layout.png is drawn from that run's GDS.

### Failures

- Icarus 13 returns 1 for $isunknown of a concatenation whose bits are all known, so the first
  bench counted every output change as unknown (305 failures). Fix: the reduction XOR of the
  outputs compared with 1'bx.
- The check that phase B resumes after the latch clears ran in the same time step as the count of
  phase B rises, 1 ps after the edge, and missed twice in the first run. Fix: it waits a further
  1 ps.

## Datasheet benches

Four benches give figures that the datasheet quotes and no row judges: glitch_gain2 and
glitch_gain10 (the whole circuit with the sequencer in a loop at noise gains 2 and 10, 0 V common
mode, 10 pF), noise (.noise of telzero_amp in state R and in a static phase B) and swing (the
closed-loop error against out in state R). `signoff run` leaves out a bench that no row uses, so
`make sheet` runs them at every corner into build/signoff/telzero.sheet, and `make plots` reads
that folder and the whole run's. The figures below come from `signoff sim signoff/telzero.toml
BENCH --corner CORNER`, one bench at one corner at a time, with the core extracted and the other
blocks schematics. Run time a corner: 39 to 47 s for each glitch bench, 8 to 11 s for noise, 10 to
13 s for swing, about 2.4 CPU minutes a corner for the four.

### Output glitch

Peak to peak of out from 0.1 us before the old phase's switches open to 3 us after the new
phase's close, the largest of the last three changes of each kind, ready high (from 195 us):

| Corner | Noise gain 2, A to B | Noise gain 2, B to A | Noise gain 10, A to B | Noise gain 10, B to A |
|---|---|---|---|---|
| tt | 0.423 mV | 0.388 mV | 0.242 mV | 0.101 mV |
| ss_cold | 0.425 mV | 0.367 mV | 0.323 mV | 0.102 mV |
| ss_hot | 0.362 mV | 0.352 mV | 0.206 mV | 0.089 mV |
| ff_hot | 0.368 mV | 0.377 mV | 0.128 mV | 0.107 mV |

At noise gain 2 the glitch lasts about 0.6 us and the three windows of 1, 3 and 5 us after the
change gave the same figure at tt. At noise gain 10 it is slower (closed-loop bandwidth about
200 kHz) and reaches its full peak to peak 2 us after the change, so the window is 3 us. The
review of the first circuit expected about five times the gain-2 glitch at noise gain 10. That
holds for a glitch referred to the input, but the gain-10 network here is the nulling bench's
(100.6 kOhm over 11.2 kOhm), so inn sees 10 kOhm against 50 kOhm at noise gain 2, and the switches'
charge moves inn five times less. The figure therefore follows the impedance at inn: a scratch
copy of the gain-10 deck with nine units over one (905 kOhm over 100.6 kOhm, inn at 90 kOhm) gave
0.855 mV A to B and 0.755 mV B to A at tt (`signoff sim` of a configuration kept outside the
project, 45 s).

### Noise

.noise from 0.1 Hz to 100 MHz, loop broken as in the ac bench (the feedback network's noise stays
off inn), input noise referred by the open-loop gain, 1 kOhm source resistance at inp included:

| Corner | State R, 1 kHz | State R, 10 kHz | State R, 0.1 Hz to 10 kHz | Static phase B, 1 kHz | Static phase B, 10 kHz | Static phase B, 0.1 Hz to 10 kHz | vref_aux, 10 kHz | vref_aux above 50 kHz | kT/C of 4 pF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 455 nV/rtHz | 175 nV/rtHz | 40.1 uV | 1.87 uV/rtHz | 722 nV/rtHz | 164 uV | 1.05 uV/rtHz | 40.6 uV | 32.2 uV |
| ss_cold | 456 nV/rtHz | 175 nV/rtHz | 40.2 uV | 1.73 uV/rtHz | 664 nV/rtHz | 151 uV | 1.14 uV/rtHz | 38.8 uV | 28.4 uV |
| ss_hot | 461 nV/rtHz | 179 nV/rtHz | 40.6 uV | 2.10 uV/rtHz | 809 nV/rtHz | 184 uV | 1.04 uV/rtHz | 38.8 uV | 37.1 uV |
| ff_hot | 471 nV/rtHz | 183 nV/rtHz | 41.5 uV | 2.06 uV/rtHz | 801 nV/rtHz | 180 uV | 0.96 uV/rtHz | 43.1 uV | 37.1 uV |

vref_aux is given in static phase B, where its noise above 50 kHz is 13 to 16% higher than in
state R (35.6 uV at tt). An earlier estimate of 60 uV above 50 kHz came from a phase-A run on the
schematic during design. Sampled noise,
an estimate: sqrt(2) kT/C on each hold pair through B_N (0.39) and B_M (0.25), both taken at tt,
and vref_aux above 50 kHz on the minus plates through the same, added in power: 28.3 uV rms a
cycle at tt, 25.9 at ss_cold, 30.2 at ss_hot and 31.4 at ff_hot. On a mean of four cycles, as the
offset's final value is taken, these two terms give about half that, 13 to 16 uV rms. Held for a
20 us cycle, the same sequence has a low-frequency density of about 0.16 to 0.20 uV/rtHz. The
estimate counts the holds' kT/C and vref_aux only: the amplifiers' own noise, which in each phase
the loop integrates onto the hold that it is updating and which that hold keeps when its switch
opens, is not included, so these figures are a lower bound of the sampled offset noise.

### Output swing

The level ramp in state R at noise gain 2, 0.1 mV/us over the last 0.3 V before each rail. The
edge is where the closed-loop input error departs for good by more than 100 uV from its value with
out at mid-supply. The last two columns give that departure at the stated range's edges.

| Corner | Low edge, above vss | High edge, under vdd | Error at mid-supply | Departure at 0.15 V | Departure at vdd - 0.2 V |
|---|---|---|---|---|---|
| tt | 42.8 mV | 36.2 mV | -28.3 uV | -18.9 uV | +14.9 uV |
| ss_cold | 32.1 mV | 28.0 mV | -133.3 uV | -15.1 uV | +12.8 uV |
| ss_hot | 72.4 mV | 46.8 mV | -2.4 uV | -33.2 uV | +20.5 uV |
| ff_hot | 91.3 mV | 76.4 mV | +187.0 uV | -49.5 uV | +33.2 uV |

The error at mid-supply is the raw offset of state R. About 8 uV of each departure is the ramp's
own dynamic error. When the overload flag trips (near 70 mV and 85 mV under vdd at tt), out is
kicked by about 1.4 mV and the error by up to 2 mV for about a microsecond, and the error then
steps by a few microvolts: the sense device that trips starts to load out.

### Plots

`make plots` (telzero/plots.py) draws the datasheet's plots from a whole run's folder
(build/signoff/telzero) and from `make sheet`'s (build/signoff/telzero.sheet), each laid out as
spec/BENCH/RUN, and from `make records`' folder for the model's long records. The plots now in doc/
were drawn from the whole run of .ci/run on commit ab357ce (a clean clone), from `make sheet`, and
from the model's records with that run's model parameters at tt. The first cut of the plots came
from `signoff sim` runs of ac, offset (no samples), function and windup, whose figures equalled the
whole run's. `make plots` fails plainly when model_sweep.csv or a record is missing; the readers are
tested on case files of their own in tests/cases/.

### Choices

- Two glitch benches, one a noise gain, since one deck cannot hold two sequencers (see Failures).
  Each is 265 us long, with the table written from 150 us and a 20 ns step limit for the peaks.
- The noise band is 0.1 Hz to 10 kHz, the band of the battery-current and regulation loops that
  the block serves. vref_aux is integrated above 50 kHz, which the nulling loops do not track.
- The swing criterion is 100 uV of closed-loop error, the offset's own limit: inside the swing the
  output stage adds less error than the auto-zero is allowed to leave.

### Failures

- A deck with both noise gains, two telzero instances side by side, left the second sequencer's
  d_cosim with no inputs or outputs ("This VVP simulation has already run and can not be
  reused"). Cause: d_cosim loads one Icarus simulation a process. Fix: one deck a noise gain.
- The swing bench as a dc sweep of the level source took 7 min 40 s at tt. Cause: every point
  needed gmin stepping (about 700 iterations, 0.5 s a point), with or without a larger itl2. Fix: a
  transient ramp of the level source, 12 s.
- A 1 mV/us ramp left 72 to 80 uV of dynamic error at tt (the error is the slope over 2 pi times
  the unity-gain frequency), close to the 100 uV criterion, and more at ss_hot. Fix: 0.1 mV/us over
  the last 0.3 V before each rail, 1 mV/us before that, and the edge taken on the slow part only.
- The first swing figures were the overload flag's thresholds (71.8 mV at tt, 68.8 mV at ff_hot).
  Cause: the flag's trip kicks the error past 100 uV for a microsecond, and its ringing crosses
  back inside. Fix: the ramp resampled on a 2 us grid and the edge taken where the departure lasts
  five samples.
- A bench that no row uses is not run by `signoff run` ("not run, as no row uses them", found with
  a probe configuration outside the project). Fix: `make sheet` runs the four benches at every
  corner, outside CI.

## Phase-B guard
The guard (design/guard.spice, ports vdd vss vbn vbp out inn phi_b sb flag) senses
d = (out - inn) less its reference, and raises flag while phi_b is high and |d| passes V_hi inside
the blank (timed from phi_b, it ends 0.42 to 0.70 us after sb closes) or V_lo after it. The sequencer
takes the flag only with ready high and phi_b high; a flag opens phase B's switches for the rest
of that phase, and a flag in the phase B after a cut one sets the overload latch (Guard input,
under the sequencer).

### What it senses, and its threshold
Phase B integrates the main loop's tracking error, whose area up to any instant is out's move so
far over 2 pi UGB, so out's displacement since phase B began measures what reaches CB. The guard
senses out - inn rather than out alone: inn carries the error before out moves, so a fast step is
seen within a few ns, and out - inn is the same against the block's vss and against the outside
ground, where a single-ended sense of out took the 20 mV ground square as a 20 mV step.

The threshold is fixed by two figures. A step just under it, ending in the last microsecond of
phase B, is not cut and leaves the unguarded residual, 5.4 to 6.2 uV per mV (row step_residual),
on top of the offset of 7 to 15 uV: V_lo must stay under about 13.7 mV. The supply and ground
cases must not trip it: out - inn, referred to the end of phase A, moved by up to 9.0 mV (ss_hot),
9.7 mV (ff_hot) and 9.6 mV (ss_cold) under the 20 mV ground square, 8.1 mV under the supply square,
and by 15 to 18 mV for the first 150 ns and 3 to 5 ns before the clock edge under the 40 mV ground
bounce (ripple bench with an ideal sense, core extracted). The block was built for V_lo of 12.3 to
13.7 mV over the corners and V_hi, for the blank that holds the bounce's first 150 ns, of 27 to
29 mV. Its offset spread (Open, below) then cut every phase B in 2 of the 20 offset samples of the
whole run of bd3d4e3 (samples 4 and 9, four guard events each; offset_mismatch 106.2 uV at sample
4), so the threshold currents were doubled: V_lo is 24 to 26 mV and V_hi 32 to 34 mV over the
corners (operating points of the block, d stepped 2 mV apart), and a step of 13 to 25 mV that ends
in the last microsecond of phase B is not cut and leaves the unguarded 5.4 to 6.2 uV per mV. That
part stands in signoff/pending (guard-threshold) until the comparator stores its offset. A behavioural guard of
5 mV (20 mV in a 0.2 us blank) and 5 ns first gave under 30 uV after 0.6 V steps at tt, but would
have cut every phase B under the ground square.

The reference is out - inn averaged over the end of phase A: each plate reaches the reset level
through 2 MOhm, 0.6 us with its 300 fF. Sampled through a plain switch 15 ns after phi_b rose, the
reference took the ground bounce's level at that instant (it lasts from 15 ns before to 15 ns after
the clock edge), and d kept some 15 mV after the blank: at ff_hot the guard cut the phases B from
175.8 and 195.8 us, 0.81 us after sb closed, and ready fell (ground bounce -40 mV); the ground square
did the same at 3.04 us into phase B. With the averaged reference neither case flags (ff_hot,
ground_bounce 26.1 uV, ground_square 59.2 uV, no guard event). The cost is that a step ending less
than about 1 us before phase B starts is still partly in the reference's lag, so that phase B may be
cut: a cut phase B only skips one update.

### Circuit
inn drives the gate of a pfet follower (w=4 l=0.5, 2 uA, its well on its source), so no switch
touches inn: the block adds 2.4 fF to inn (2 fF of it the wire estimate). out and the follower's
output each drive a 300 fF MIM plate (bottom plate on the driven side) whose top plate, a or b,
reaches a diode level (0.75 V at tt) through 2 MOhm and a transmission gate while phi_b is low;
the gates open 15 ns after phi_b rises, past the spike that the phase change puts on inn. Two
nfet_01v8_lvt pairs (w=8 l=2, 1.9 uA tail each) read a - b, one for each sign; a and b keep about
0.6 of d against the pairs' gates. Each pair's loads are an lvt pfet diode (w=1 l=2) and two vbp
units in series (0.5 uA), so the diode keeps 0.45 uA. The lvt devices keep the tail at 0.26 V and
the diodes' nodes at 0.87 V at ss_cold. The threshold is built in as a current: a long nfet
(w=1 l=17) sinks from the far side's diode, so the near side must carry that much more before its
diode current passes the other; during the blank a w=1 l=16 sink adds to it, steered to vdd after
the blank and never stopped. In weak inversion the threshold is 2 n Vt atanh(I_off / I_tail), a
ratio of bias currents. Each side's output is rail to rail: the near diode's current, mirrored by
an lvt pfet, is sourced into the output against the far diode's, mirrored twice, so the output
rests low by the built-in offset and rises once d passes the threshold; an inverter
turns it into a logic level. The blank is 0.4 pF run down through 1 MOhm once phi_b rises, its
inverter tripping 0.42 to 0.70 us after sb closes over the corners. flag is the OR of the two
sides ANDed with phi_b, so it falls 0.5 to 0.9 ns after phi_b; it may rise between phi_b and sb
closing, so a step already under way as phase B starts is cut before its switches close. The block's bias lines are local copies
of vbn and vbp through 330 kOhm and 0.5 pF, so the steered sinks' gate charge stays off the
shared lines.

### Block figures
The table is the block with 12.5 mV and 27 mV thresholds (xp_lo w=1 l=17, xp_hi l=16), the last
version that benches/guard.py ran at every corner; the committed block differs only in those two
currents (l=8 and l=20), and its thresholds come from operating points.

benches/guard.sp runs fourteen guards side by side, each with a bias block of its own, on PWL
sources: slow ramps of d (0.01 mV/ns after the blank, 0.1 mV/ns inside it) for the thresholds, ramps
of 3 and 0.15 mV/ns from out and from inn for the delays (from the crossing of the slow ramp's
threshold), a 20 mV step before sb for the blank, 14 mV spikes of 5 ns on inn at phi_b's rise and
just before sb's, 20 mV p-p squares with 20 ns edges on vdd and on vss (out and inn held against
the outside ground), inn on 0.7 pF and 0.5 MOhm for the kick, and an .ac run for inn's capacitance.
`python3 benches/guard.py CORNER FOLDER` writes the deck for the corner, runs it and prints the
figures (kit corners with their res/cap files, schematic). It is a plain deck outside
signoff/telzero.toml, run while designing; CI does not run it. sb still drives the deck's timing
(the blank is measured from it) though the block no longer takes it.

| Corner | V_lo + / - | V_hi + / - | blank from sb | delay at 3 mV/ns + / - | at 0.15 mV/ns + / - | current A / B | kick on inn |
|---|---|---|---|---|---|---|---|
| tt | 12.5 / 12.7 mV | 27.1 / 27.3 mV | 0.53 us | 17.2 / 18.6 ns | 31.1 / 32.4 ns | 10.1 / 9.7 uA | 0.025 mV, 0.017 fC |
| ss_cold | 12.3 / 12.5 mV | 27.4 / 27.5 mV | 0.70 us | 16.3 / 17.6 ns | 29.7 / 31.0 ns | 10.3 / 9.9 uA | 0.018 mV, 0.012 fC |
| ss_hot | 12.8 / 13.0 mV | 27.9 / 28.0 mV | 0.70 us | 19.5 / 21.3 ns | 36.2 / 37.8 ns | 9.8 / 9.5 uA | 0.018 mV, 0.013 fC |
| ff_hot | 13.5 / 13.7 mV | 28.6 / 28.8 mV | 0.42 us | 19.9 / 21.4 ns | 36.8 / 38.4 ns | 11.7 / 12.5 uA | 0.028 mV, 0.020 fC |

These are the block as committed but with its flag still gated by sb, the last version the bench
ran at every corner; gating by phi_b instead changes only when the flag may rise, not the
thresholds, delays or current. V_hi figures carry 1 to 2 mV of their ramp's delay. No case flags on the spikes, on either square or
in the kick case at any corner.

### In the whole circuit
With the committed 25 mV threshold, single runs: 0.6 V steps 89.4 uV at ss_hot and 26.1 uV at
ss_cold, 10 mV steps 53.2 uV at ss_cold. Earlier, single runs while designing (core extracted, the other blocks schematic), worst counted
phase offset for 0.6 V steps with 100 ns edges: 29.3 uV at tt and 80.0 uV at ss_hot with the first
threshold circuit (whose timer moved the offset by 2 to 7 uV, below); 87.1 uV at ss_hot and 93.1 uV
at ss_cold as committed but with the flag gated by sb, where the worst at ss_cold was the step across
the change from A to B, cut only once sb had closed; gated by phi_b, 87.1 uV at ss_hot (the step
ending 0.7 us before phase B ends) and 26.0 uV at ss_cold, the step across the change leaving
17.8 uV. Unguarded they were 4419 uV (tt) and 4854 uV (ss_hot). The figures of every corner are
those of the whole run in the README.

A window that opens while out still slews after its step is counted as part of the step: out takes
0.5 to 0.8 us to settle within 1 mV after a 0.6 V edge (the main loop slews at about 1.7 V/us at
tt), and the window that opens 0.2 us after a step's end holds 0.6 mV of its tracking error whatever
the guard does. The step bench gives that window's figure as slewing_max_uv (628 uV at tt), not
judged; a step lasts at most 1 us after its edge, so a lasting offset is never taken for a slew.

### CI time
The guard makes every transient slower (the offset bench at tt took 53 s with it against 37 s with
a stub, alone on the machine), and the step row gained a second step size: .ci/run took 32 min 35 s
on 5e9a20e (about 245 CPU minutes) against 20 min 11 s before. The ripple rows now run the worse
sign of each case (the locked sine's peak, the falling supply and ground squares, the bounce down)
and the step row 100 ns edges only, the other combinations having given less at every corner in
that run (each row's description gives their figures): 26 min 29 s on bd3d4e3 and 26 min 0 s on
a585bd9, still over the 25 minutes aimed at, and 24 min 25 s on 9cb1ecc. On a slower machine a later
run (5707a44, the same circuits and benches) took 38 min 34 s, over the specification's 30-minute
aim; there the offset bench at tt took 118 s alone against 53 s.

### Open
- CI time, above.
- Mismatch: ten samples of the block at tt (mc_mm_switch on, operating point with d = 0) spread
  pa - pb by 11 mV and nb - na by 8.4 mV (one sigma), 3 to 3.7 mV of d against the nominal 12.5 mV.
  In the whole run of 5e9a20e one of the 20 offset samples (sample 18) had a side whose threshold
  fell under the steady d: it flagged in every phase B at the blank's end, two cuts in a row dropped
  ready, and the sample read 43.3 uV, the worst of the 20.
  The ripple cases leave about 3 mV between their largest d and V_lo, and a step just under the
  highest V_lo leaves about 100 uV, so neither margin holds over mismatch. The diodes and mirrors
  (w=1 l=2) and the pairs (w=8 l=2) take about equal shares; the way out is a comparator whose
  offset is stored while phi_b is low, not larger devices. No whole-circuit run has mismatch
  samples of the guard.
- Delay: 16 to 21 ns at 3 mV/ns, mostly the output mirrors slewing their outputs with the diodes'
  0.45 uA. It sets the 80 uV of the ss_hot step figure.

### Failures
- Blank timer on vbp: its four pfet units in series collapsed at sb's rise and kicked vbp, which
  moved the follower's current and so inf and b: 13 mV of d for one guard, and flags on the quiet
  cases. Fix: the timer runs down from vbn, whose steps only move both sides of each pair alike.
- High-threshold sink switched off at the blank's end: its l=11 gate charge kicked vbn, and vbp
  through the bias block, so inf moved 5 mV and recovered over 0.5 us; at tt the spike case flagged
  for 15 ns and at ss_hot the vss-square case as well. Fix: the sink is steered to vdd, never
  stopped.
- Reset gate falling slowly from phi_b (starved inverter alone): the switches passed through a
  high resistance while the spike on inn came and went, and kept 4.5 mV of it. Fix: a starved delay
  of about 15 ns, then two inverters, so the switches are fully on until they open at once.
- A pfet switch for the high-threshold sink: with pb at 0.65 V its gate drive was under the pfet's
  threshold and the blank threshold barely rose. Fix: an nfet switch on the inverted timer.
- Cross-coupled pfets across the first stage's diodes (half their size) doubled the gain but
  halved the load's transconductance, and the first stage lagged 3 ns more: slower at both ramp
  rates. Removed.
- A skewed output inverter (weak pfet) to catch the second stage near its high rest took as long
  again in its own rise. Fix then: the second stage's output rested low and a strong-nfet inverter
  caught its rise (both since replaced, below).
- Thresholds of 5 and 20 mV, the first cut's: out - inn moves by up to 9.7 mV under the 20 mV
  ground square and 8.1 mV under the supply square, so every phase B would have been cut. Fix: 12.5
  and 27 mV, under the 13.7 mV that the step residual allows.
- ss_cold never flagged: the regular pfet diodes needed 1.17 V at 1.71 V and -40 C, so pa and pb
  sat at 0.54 V and neither stage's tail had headroom. Fix: lvt pairs and lvt diodes.
- With the lvt diodes pa rose to 1.53 V at ff_hot, the nfet second stage's tail to 0.76 V and its
  output's rest to 0.83 V, at its inverter's threshold: every case flagged and the block drew
  137 uA. Fix: each side's output is the difference of the two diode currents, mirrored, which
  swings rail to rail whatever the diodes' level.
- Reference through a plain switch: it took the ground bounce's level at the sampling instant
  (above). Fix: 2 MOhm in series with each reset switch.
- An nfet alone as the reset switch: after a 0.6 V step up a plate sits some 0.4 V above its level,
  and at ss_cold the nfet no longer turned on, so the plates kept the step through phase A and the
  next phase B was cut at once as well: two cuts in a row, ready fell (step bench, ss_cold, the whole
  run of 5e9a20e, at 215.06 us with 100 ns edges and at 375.59 us with 2 us edges). Fix: a
  transmission gate, the pfet driven from the delay chain's inverted output.
- Blank timed by four vbn units in series discharging 90 fF: their gates took charge from vbn each
  time the timer was released, and the offset moved by 2 to 7 uV (offset bench at tt, the guard in
  against a stub: 0.52 / 3.49 / 7.00 / 8.08 uV against 7.34 / 5.03 / 11.74 / 10.05 uV in the four
  windows; with only the stack's gates on an ideal copy of vbn, 7.48 / 5.45 / 11.88 / 10.48 uV). A
  330 kOhm and 0.5 pF copy of vbn did not stop it, since the charge still reached the line. The
  model, which has no such path, read 10.5 to 14.3 uV against the transistors (row model_agreement).
  Fix: 0.4 pF and 1 MOhm, switched by phi_b.
- Larger pairs (w=8 l=4), diodes and mirrors (w=4 l=4), long load sources (w=8 l=8) and twice the
  currents: the spread from ten samples fell only from 3 to 3.7 mV to 2.3 to 3.3 mV of d, and the
  slower block raised the step row to 89.8 uV at ss_hot and 92.8 uV at ss_cold. Not taken.
- Output mirrors twice the diodes' width, for a faster output: the step row did not move (88.6 uV at
  ss_hot, 93.1 uV at ss_cold), and the unequal mirrors moved V_lo to 7.6 mV at ff_hot and 17.8 mV at
  tt. Not taken.
