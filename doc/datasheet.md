# telzero datasheet

telzero is an auto-zeroed precision error amplifier for the battery-current and regulation loops of
a power-management chip on SKY130. It holds its input offset under 100 uV after auto-zero, with no
trim, over process, 1.71 to 1.89 V and -40 to 125 C, with input common mode from 0 to 0.6 V. A main
amplifier (PMOS-input folded cascode with a Miller-compensated class-A nfet output stage) stays in
the signal path at all times, so the output is valid throughout. A nulling amplifier alternately
zeroes its own offset (phase A) and corrects the main amplifier through its auxiliary input pair
(phase B), and the corrections are held on MIM capacitor pairs: 4 pF a plate for the nulling
amplifier's own correction (CA) and 11.8 pF a plate for the main amplifier's (CB), which makes the
phase-B loop slow enough that an in-range output step or a ground edge moves the held correction
little. The nulling amplifier drives each hold from an output branch of its own, steered at its
cascodes' gates, and each input pair sits in a well that is held at vdd and bootstrapped to the
pair's common source, so supply edges stay out of the inputs. A sequencer
on sky130_fd_sc_hd makes the phases from a 100 kHz clock and raises ready once the offset has
settled.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, may be shared with switching logic |
| inp, inn | input | differential input, common mode 0 to 0.6 V; the offset rows are met with inp driven through 1 kOhm, as in every bench, and a 1 MOhm source at inp fails the offset row (see Integration) |
| out | output | single-ended, drives 10 pF and the feedback network; linear from 0.15 V to vdd - 0.2 V |
| iref | input | 2 uA sunk from the chip's reference into a diode-connected nfet |
| clk | input | 100 kHz auto-zero clock, 1.8 V CMOS levels |
| en | input | asynchronous enable, active high |
| ready | output | high once the offset is within its final value (see Clock, en and ready) |

Power-up rule: en must be low while vdd or iref is absent, and may rise only once both have settled
(30 us after iref). vref_aux, decoupled to vdd by about 9 pF, is then still settling from where vdd's
ramp pulled it, and the loops follow it, so after an enable that closely follows power-up the offset
settles more slowly than the settling figure below, which holds with vdd and iref applied well before
en; the power-up row (en 30 us after vdd and iref) finds the offset within its limit once ready is
high. While en is low the corrections are held at zero and the amplifier shows the raw offset of
its main pair.

## Operation

One auto-zero cycle takes two clock periods (20 us). In the first period (phase A) the nulling
amplifier's inputs are shorted and it nulls its own offset onto CA through its auxiliary pair. In
the second (phase B) its non-inverting input moves to inp, and its output drives CB, which steers
the main amplifier's auxiliary pair until inp - inn is nulled. The drivers leave a break-before-make
gap of 28 to 62 ns between the phases, and in that gap they hand the nulling amplifier's fold
current from the output branch of the hold that has just opened to the branch of the hold that is
about to close; an off branch keeps its hold's level within 5 mV. The first phase after en rises is
always A. While the loops acquire after en (or after an overload), each cycle that starts more than
three clock edges before ready is due is long: phase A and then three periods of phase B, so the
slow phase-B loop settles in about 10 clock periods when vdd and iref were applied well before en
(see the power-up rule); the cycles from four edges before ready on are the plain two-period cycles.

The residual offset is set by the loop gains, by the charge that the switches and each nulling
output leave on their hold at each phase change, and by what the supply does at the instant that a
hold's switches open. Offset in this datasheet is the mean of inp - inn at the pins over each phase window
(from its switches closing to the other phase's closing, so the update glitches count), the larger
of the two phases, averaged over the last four auto-zero cycles of a run.

## Results

Every row of the specification and every row of the project's own is listed below. The figures come
from the last whole run: .ci/run on a clean clone of commit a585bd9 (`make signoff`, `signoff run`
on signoff/telzero.toml and signoff/telzero_core.toml), whose spec/values.csv they are taken from.
In that run the drawn core (both input pairs with their wells' filters, the folding sinks, the
switches and the hold capacitors) is extracted from its layout (capacitance only) and the other
blocks are schematics with junction areas and estimated wire loads, which is why signoff's own
table labels such a run schematic. Typical is tt at 1.8 V and 27 C. The worst figure is taken over
tt, ss at 1.71 V and -40 C (ss_cold), ss at 1.71 V and 125 C (ss_hot) and ff at 1.89 V and 125 C
(ff_hot), with the resistor and capacitor corners that go with them, at common mode 0, 0.3 and
0.6 V where the bench sweeps it.

| Row | Limit | Typical | Worst (where) | Run, netlist | Status |
|---|---|---|---|---|---|
| offset after auto-zero, 20 mV injected in both signs | at most 100 uV | 11.9 uV | 15.3 uV (ss_hot) | whole run, core extracted | met |
| offset after auto-zero, 20 mismatch samples at typical | at most 100 uV | | 28.8 uV (sample 15) | whole run, core extracted | met |
| offset at typical (stretch) | at most 30 uV | 11.9 uV | | whole run, core extracted | met |
| raw offset of the main pair, sigma of 20 samples (reported) | none | 6.35 mV | | whole run, core extracted | reported |
| offset within 100 uV of its final value after enable, vdd and iref applied well before en | at most 16 cycles | 10.2 | 10.2 (ss_hot) | whole run, core extracted | met |
| whole circuit, offset after ready, common mode 0, 0.3, 0.6 V | at most 100 uV | 9.5 uV | 12.1 uV (ss_cold) | whole run, core extracted | met |
| supply current, whole cycles after ready | at most 180 uA | 98.3 uA | | whole run, core extracted | met |
| open-loop DC gain, common mode 0 to 0.6 V | at least 75 dB | 103.7 dB | 94.6 dB (ff_hot, 0 V) | whole run, core extracted | met |
| unity-gain bandwidth into 10 pF | at least 1 MHz | 3.10 MHz | 2.54 MHz (ss_hot, 0 V) | whole run, core extracted | met |
| phase margin, worse of state R and phase B | at least 55 deg | 72.3 deg | 69.3 deg (ff_hot, 0.3 V) | whole run, core extracted | met |
| PSRR from vdd at 10 kHz | at least 40 dB | 67.9 dB | 64.3 dB (ss_cold, 0.6 V) | whole run, core extracted | met |
| PSRR from vdd at 100 kHz (stretch) | at least 30 dB | 67.6 dB | 64.0 dB (ss_cold, 0.6 V) | whole run, core extracted | met |
| nulling loop phase margin, phase A and phase B at noise gains 1 and 10 | at least 55 deg | 86.1 deg | 85.5 deg (ss_cold, 0.6 V) | whole run, core extracted | met |
| DC gain with the drawn core alone extracted (signoff/telzero_core.toml) | at least 75 dB | 103.7 dB | 94.6 dB (ff_hot, 0 V) | whole run, core extracted | met |
| model residual offset against the transistors, largest over -20 to +20 mV injected and both phases | at most 20 uV | 1.06 uV | 2.04 uV (ss_hot) | whole run, model against transistors with the core extracted | met |
| self-checking sequencer bench around the model | 0 failures | 0 | | whole run, RTL and model in Icarus | met |
| outputs unknown after reset in Icarus | 0 outputs | 0 | | whole run, RTL and synthesised gates in Icarus | met |
| routing, DRC and antenna violations of the routed sequencer | 0 | 0 | | whole run, stock flow | met |
| setup and hold slack at the slow corner, 5% derate | at least 0 ns | 1.13 ns | | whole run, routed sequencer with extracted parasitics | met |
| setup and hold slack at the fast corner, 5% derate | at least 0 ns | 0.21 ns | | whole run, routed sequencer with extracted parasitics | met |
| offset after power-up, en 30 us after vdd and iref (own row) | at most 100 uV | 8.9 uV | 11.8 uV (ss_cold) | whole run, core extracted | met |
| overload flag, bottom edge, entering and leaving (own rows) | 40 to 150 mV | 71.2, 102.1 mV | 68.2 mV (ff_hot), 118.8 mV (ss_hot) | whole run, schematic (no core in the bench) | met |
| overload flag, top edge under vdd, entering and leaving (own rows) | 50 to 200 mV | 86.0, 128.1 mV | 80.5 mV (ff_hot), 142.2 mV (ss_cold) | whole run, schematic (no core in the bench) | met |
| overload flag with iref removed (own row) | at least 90% of vdd | 100% | 100% | whole run, schematic (no core in the bench) | met |
| offset with ready high after out was driven to either rail for 3 us inside phase B, 3 us across the edge from A to B, or 300 us (own row) | at most 100 uV | 8.9 uV | 11.8 uV (ss_cold) | whole run, core extracted | met |
| offset with ready high, 20 mV p-p at 2 MHz on vdd locked to the clock, peak at the openings (own row) | at most 100 uV | 33.6 uV | 46.9 uV (ss_hot) | whole run, core extracted | met |
| offset with ready high, 500 kHz square of 20 mV p-p on vdd, a falling edge ending at each opening (own row) | at most 100 uV | 28.3 uV | 39.6 uV (ss_hot) | whole run, core extracted | met |
| offset with ready high, 20 mV p-p at 1.9371 MHz on vdd, not locked (own row) | at most 100 uV | 9.1 uV | 12.1 uV (ss_cold) | whole run, core extracted | met |
| offset with ready high, vss pulsed 40 mV down for 30 ns at each opening (own row) | at most 100 uV | 33.6 uV | 36.5 uV (ss_cold) | whole run, core extracted | met |
| offset with ready high, 500 kHz square of 20 mV p-p on vss, a falling edge ending at each opening (own row) | at most 100 uV | 83.5 uV | 94.6 uV (ss_hot) | whole run, core extracted | met |
| each nulling output against its hold when its switch closes (own row) | at most 10 mV | 1.41 mV | 4.94 mV (ff_hot) | whole run, core extracted | met |
| change of the next phase A's offset per mV of a 10 mV output step with 100 ns edges ending in the last microsecond of phase B (own row) | at most 8 uV/mV | 5.62 uV/mV | 6.22 uV/mV (ss_cold) | whole run, core extracted | met |
| offset with ready high in every phase window clear of a step, out stepped 0.6 V or 10 mV with 100 ns edges ending 0.7 or 0.2 us before phase B ends and across each phase change, guarded (own row) | at most 100 uV | 46.7 uV | 89.3 uV (ss_hot, 0.6 V) | whole run, core extracted | met |
| phase-B guard events with ready high: the offset bench's steady runs and each supply and ground case (own rows) | 0 | 0 | 0 | whole run, core extracted | met |

The supply current row is judged at typical only.

Every row is met. signoff/pending holds the two amplifiers not drawn yet and the part of the
guard's threshold that is not met (see Integration). The same run caught all four planted faults: swapped NA
drains and swapped MA gates (nulling_phase_margin), ready one edge early (logic_bench) and the CB
reset switch on sb (LVS of the drawn core).

## Curves

The plots are drawn by `make plots` (telzero/plots.py). Those below come from the whole run named
above (.ci/run on commit a585bd9), the swing and glitch plots from `make sheet` on the design before
the guard (not rerun: the guard adds 300 fF to out and 2.4 fF to inn), and the model's long
records from `make records` with the model bench's parameters at tt of the same whole run. Each
title names its run and says what it shows: transistors with the core extracted and the other
blocks schematic, or the model.

![residual offset against injected offset at each corner, transistors (points) and the real-number model (lines), each phase](offset_model.png)

![open-loop gain and phase in state R and static phase B at each corner, 0 V common mode](open_loop.png)

![PSRR from vdd in state R and static phase B at each corner, 0 V common mode](psrr.png)

![offset of each phase window after en rises, tt, 20 mV injected in each sign, vdd and iref applied from the start of the run](settling.png)

![output swing: closed-loop input error against out at each corner](swing.png)

![supply current at each corner, whole circuit after ready](supply_current.png)

![overload recovery: out driven to vdd for 3 us inside phase B at tt](overload.png)

The glitch plot is under Output glitch at the phase changes, and the model's long records under
Real-number model.

## Real-number model

model/telzero_model.sv is a real-number SystemVerilog model of the nulling loop: the residual of the
two loops' gains, each phase settling as an exponential with its loop's time constant, the charge
that each switch leaves on its hold, hold leakage, and the charge that each nulling output brings
back to its own hold at its phase start, measured over the same phase windows as the transistors. The model
bench takes every parameter from block runs of the analog circuit at the same corner, with the core
extracted, and compares the model with a transistor sweep of -20 to +20 mV injected (design notes,
Model of the nulling loop, which also say what the agreement does and does not show).

| Corner | Largest difference, model against transistors | Transistors at -20 mV, phase A / B | Transistors at +20 mV, phase A / B |
|---|---|---|---|
| tt | 0.86 uV | 11.7 / 9.9 uV | 7.3 / 5.0 uV |
| ss_cold | 1.22 uV | 11.5 / 13.0 uV | 7.0 / 7.4 uV |
| ss_hot | 2.07 uV | 15.5 / 14.5 uV | 7.1 / 4.7 uV |
| ff_hot | 0.98 uV | 12.3 / 8.9 uV | 6.6 / 2.7 uV |

The model is the record for what is too long for CI. From the model alone, with the parameters of
tt from the whole run of a585bd9 (`make records`): after enable with 20 mV injected the offset
settles within the first long cycles and stays there over 50 cycles. With the clock stopped in
phase A (CB held) the model's offset drifts by -18.8 uV over 1 ms: the off output no longer moves
by 150 mV while it waits, so what is left is the holds' leakage as the model bench fits it. No
transistor run of a stopped clock was made with this design, and the clock watchdog of a later step
bounds the time that ready can stay high without clock edges. These curves come from the model,
not from transistors.

![the model's settling over 50 cycles and its drift with the clock stopped, model only](model_records.png)

The same records hold out stepped with ready high (design notes, Out's steps and the phase-B guard):
0.3 V up in 100 ns ending 0.7 us before phase B ends, then 22.5 mV down, just under the guard's lower
threshold, four cycles later, each with the guard's figures at tt (25 and 33 mV, 17 ns) and without
the guard. The guard cuts the first step's phase B and the model's offset stays within 98 uV after
it, against 1667 uV without; the 22.5 mV step is not cut and moves the next phase A by 131 uV, the
part of the guard's threshold that is open (signoff/pending). The model judges its guard only once
phase B's switches have closed and is not fitted to steps at each corner, so it reads more than the
transistors' step row. These curves come from the model, not from transistors.

![out stepped 0.3 V and 22.5 mV with ready high, the model with the phase-B guard and without](model_step.png)

## Output glitch at the phase changes

The main path is never switched, but each phase change moves out by a fraction of a millivolt:
charge from the nulling input switches reaches inn through the feedback network, and at each phase
start the output branch that takes the fold current turns on, its cascode tops' gates kicking the
local copies of the cascode bias lines, and the main loop, now about 3 MHz, answers faster. The glitch benches (glitch_gain2 and
glitch_gain10, `make sheet`) run the whole circuit with the sequencer in a loop at 0 V common mode,
out at mid-supply and 10 pF, and measure out from 0.1 us before a phase's switches open to 3 us
after the next phase's close, over the last three changes of each kind, ready high. The figure is
the largest peak to peak of the three.

| Corner | Noise gain 2, A to B | Noise gain 2, B to A | Noise gain 10, A to B | Noise gain 10, B to A |
|---|---|---|---|---|
| tt | 0.69 mV | 0.62 mV | 0.23 mV | 0.14 mV |
| ss_cold | 0.69 mV | 0.65 mV | 0.28 mV | 0.14 mV |
| ss_hot | 0.61 mV | 0.58 mV | 0.20 mV | 0.13 mV |
| ff_hot | 0.64 mV | 0.53 mV | 0.20 mV | 0.12 mV |

![out around the last phase changes of the glitch runs at tt, noise gains 2 and 10](glitch.png)

These are schematic figures with the core extracted, from `make sheet` on the design before the
phase-B guard (gate-steered outputs, CB 11.8 pF a plate, Cc 4.5 pF), not rerun since: the guard
adds 300 fF to out and 2.4 fF to inn. At noise gain 2 the A-to-B glitch is
as it was with the source-switched branches (0.63 to 0.70 mV) and the B-to-A one larger (0.38 to
0.58 mV before); at noise gain 10 the A-to-B glitch halved (0.40 to 0.57 mV before). With 7 pF and
the gate-steered outputs glitch_gain2 gave 0.54 mV A to B at tt (`signoff sim`, core extracted), so
the smaller Miller capacitor accounts for part of the noise-gain-2 figure; the two were not
separated further. Referred to the input through the noise gain, the gain-2 glitch is about 0.35 mV
for under a microsecond in each 10 us phase, and it counts in the offset rows, which are met.

The gain-10 network is the nulling bench's (100.6 kOhm over 11.2 kOhm), so inn sees 10 kOhm against
50 kOhm at noise gain 2 (100.6 kOhm over 100.6 kOhm), and the glitch follows the impedance at inn
more than the noise gain. A feedback network of higher impedance gives a larger glitch: at noise
gain 10 with 905 kOhm over 100.6 kOhm (inn sees 90 kOhm) a run at tt gave 0.86 mV A to B and 0.75 mV
B to A. A network of 1.1 MOhm at noise gain 2 still left the offset within its row (design notes,
section Kickback into a high-impedance feedback network).

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of
this clocked amplifier is an estimate. The noise bench (`make sheet`) runs .noise on telzero_amp
with static controls, in state R (the main amplifier alone, corrections held at zero) and in a
static phase B (the nulling path closed continuously, as it never is in operation), with the loop
broken as in the ac bench so that the feedback network's noise stays off inn. Input noise is
referred by the open-loop gain and includes the 1 kOhm source resistance at inp (4.1 nV/rtHz).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| input noise, state R, 1 kHz | 455 nV/rtHz | 456 nV/rtHz | 461 nV/rtHz | 471 nV/rtHz |
| input noise, state R, 10 kHz | 175 nV/rtHz | 175 nV/rtHz | 179 nV/rtHz | 183 nV/rtHz |
| input noise, state R, 0.1 Hz to 10 kHz | 40.1 uV rms | 40.2 uV rms | 40.6 uV rms | 41.5 uV rms |
| input noise, static phase B, 10 kHz | 640 nV/rtHz | 604 nV/rtHz | 677 nV/rtHz | 688 nV/rtHz |
| input noise, static phase B, 0.1 Hz to 10 kHz | 156 uV rms | 144 uV rms | 174 uV rms | 169 uV rms |
| vref_aux, 10 kHz, state R / static phase B | 0.77 / 0.93 uV/rtHz | 0.81 / 0.99 uV/rtHz | 0.71 / 0.89 uV/rtHz | 0.74 / 0.87 uV/rtHz |
| vref_aux, above 50 kHz, state R / static phase B | 26.1 / 32.1 uV rms | 23.3 / 29.7 uV rms | 26.7 / 31.5 uV rms | 28.6 / 34.6 uV rms |
| kT/C of one 4 pF plate (CA) | 32.2 uV rms | 28.4 uV rms | 37.1 uV rms | 37.1 uV rms |

These are schematic figures with the core extracted, from the noise bench of `make sheet` on the
design before the phase-B guard, not rerun since (CB 11.8 pF a plate); the bands are integrated over ln f by Simpson's rule.
vref_aux's noise above 50 kHz fell from 38.6 to 43.0 uV rms with CB at 4 pF: the reset and
minus-plate switches load vref_aux with CB's minus plate, now 11.8 pF.

State R is the main amplifier's own noise, flicker noise of the input pair dominating below 100 kHz.
In operation the nulling loop removes the main amplifier's noise below its crossover (about 20 kHz
in phase B, 74 to 104 kHz in phase A)
as it removes its offset, and replaces it by what the holds sample. The static phase B figure keeps
the nulling amplifier's flicker noise, which its own auto-zero in phase A removes in operation, so
it overstates the noise below the clock rate.

Sampled noise of the holds' kT/C and vref_aux only, an estimate: each hold plate takes kT/C when its
switch opens (32 uV rms on CA's 4 pF at 27 C, 37 uV at 125 C, and sqrt(4/11.8) of that on CB's
11.8 pF), so a pair holds sqrt(2) kT/C differentially, which reaches the input through B_N (0.39)
for CA and B_M (0.25) for CB. vref_aux's noise above 50 kHz (the static phase B figure, the larger)
is sampled on the minus plates in the same way. Added in power, with B_N and B_M taken at tt, these two terms give the table below. It leaves
out the amplifiers' own noise, which in each phase the loop integrates onto the hold that it is
updating and which that hold keeps when its switch opens, so its figures are a lower bound of the
sampled offset noise, not the sampled offset noise itself.

| Estimate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| holds, sqrt(2) kT/C through B_N and B_M | 18.9 uV rms | 16.7 uV rms | 21.8 uV rms | 21.8 uV rms |
| vref_aux above 50 kHz through B_N and B_M | 14.8 uV rms | 13.8 uV rms | 14.6 uV rms | 16.0 uV rms |
| holds' kT/C and vref_aux together, each auto-zero cycle (a lower bound) | 24.1 uV rms | 21.6 uV rms | 26.2 uV rms | 27.1 uV rms |
| holds' kT/C and vref_aux together, on a mean of four cycles (as the offset rows are measured; a lower bound) | 12.0 uV rms | 10.8 uV rms | 13.1 uV rms | 13.5 uV rms |

Held for a 20 us cycle, these two terms alone give a density of about 0.14 to 0.17 uV/rtHz at low
frequency; the amplifiers' own sampled noise comes on top. These estimates are not simulated:
transients carry no device noise, so the offset rows contain none of it.

## Output swing

The swing bench (`make sheet`) ramps the feedback network's level source in state R at noise gain 2
and 0 V common mode, with 10 pF on out, at 0.1 mV/us over the last 0.3 V before each rail (1 mV/us
from mid-supply to there), and takes the out level at which the closed-loop input error departs for
good by more than 100 uV from its value with out at mid-supply. The ramp itself adds about 8 uV of
dynamic error. The overload flag's trip kicks the error for a few microseconds, which is left out.

| Corner | Linear to, above vss | Linear to, under vdd | Error departure at 0.15 V | Error departure at vdd - 0.2 V |
|---|---|---|---|---|
| tt | 38 mV | 34 mV | -15.9 uV | +12.2 uV |
| ss_cold | 28 mV | 26 mV | -12.3 uV | +10.1 uV |
| ss_hot | 65 mV | 44 mV | -28.6 uV | +17.0 uV |
| ff_hot | 87 mV | 72 mV | -45.5 uV | +30.1 uV |

These are schematic figures with the core extracted, from the swing bench of `make sheet`. The
saturated levels are 9 to 21 mV above vss and 20 to 36 mV under vdd.

The stated linear range, 0.15 V to vdd - 0.2 V, therefore holds with 63 to 122 mV to spare at the
bottom and 128 to 174 mV at the top (swing bench of `make sheet` on the design before the phase-B guard, not rerun since). The overload detector flags out at 68 to 82 mV above vss and 80
to 98 mV under vdd (its own rows), outside the stated range.

## Layout

The drawn core holds both input pairs in wells of their own, both folding sink arrays, the ten
auto-zero switches with their dummies, both hold capacitor pairs, laid out common-centroid, and
under them each well's 1 MOhm resistor and 1 pF bootstrap capacitor, and 0.2 pF from the nulling
pair's well to vdd. CB's plates are stacked MIMs (cap_mim_m3_1 under cap_mim_m3_2), each plate on
met4 between vdd on met3 and met5. It is 109.5 x 209.0 um, 22,890 um^2, of which capm is 11,724
um^2 with 6,041 um^2 of capm2 over CB. The Miller capacitor, the bias block, the amplifiers'
own devices, the drivers and the overload detector are schematics and are not drawn.

![drawn core, from build/gds/core.gds by layout/picture.py](core_layout.png)

The sequencer goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd (flow/run): 60 cells after synthesis,
19 of them flip-flops, on a 70 x 70 um die, routed with no DRC or antenna violation, and timed with
a 5% derate at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, the kit
having none at 125 C: 1.13 ns and 0.21 ns of worst slack from flow/run with the guard input.

![routed sequencer, from the stock flow's GDS by layout/picture.py](sequencer_layout.png)

## Integration

Supply shared with logic. vdd may carry the ripple of switching logic. PSRR from vdd is above 60 dB
to 100 kHz, and ripple locked to the clock, which a static PSRR cannot show, is covered by the
ripple rows: a 2 MHz sine of 20 mV p-p with its peak or trough at the switch openings, an unlocked
sine, a 500 kHz square of 20 mV p-p with an edge ending exactly at a switch opening, and 40 mV of
ground bounce for 30 ns at each opening all stay under 47 uV (the worst, 46.9 uV, is the locked sine at ss_hot; whole run of a585bd9, core
extracted; CI runs the worse sign of each case, the other having given less at every corner in the whole run of 5e9a20e). Each input pair's well is
held at vdd through 1 MOhm and follows its own pair's common source through 1 pF, so a vdd edge no
longer reaches inn through the wells; the wells lag vdd's ramp at power-up by at most 0.2 V, which
the power-up rule under Pins covers.

Ground shared with logic. A 500 kHz square of 20 mV p-p on the block's vss, an edge ending at each
switch opening, gives 83.5 to 94.6 uV over the four corners with a falling edge at the openings (own row, met; whole run of a585bd9,
core extracted). A vss edge moves out with the nfet output stage, the main loop needs an input error
of about dV / (2 pi GBW) to put out back, and phase B integrates that error onto CB; the edge that
falls at the opening is held into the next phase A. The slow phase-B loop (CB 11.8 pF a plate) and
the 3 MHz main loop keep that under the row's 100 uV, but a ground that steps by more than 20 mV
locked to the rising clock edge would still show. Single pulses of 40 mV for 30 ns at the openings
give 11.9 to 37.7 uV (ground-bounce row).

Feedback network and its impedance. out drives 10 pF and the feedback network, for which the benches
use kit high-resistance poly (about 100 kOhm a unit). Noise gains from 1 to 10 are supported, and
the nulling loop keeps at least 70 deg of margin over them. For 0 V common mode (low-side shunts)
the network returns to a level below ground, so that out sits inside its linear range. The glitch
and the coupling of supply edges into inn grow with the impedance at inn. A 1.1 MOhm network at
noise gain 2 left the offset at 13.8 uV, the worst of tt, ss_hot and ff_hot. The source at inp
matters too: the offset rows are met with inp driven through 1 kOhm, as in every bench. In phase B
the nulling amplifier's non-inverting input is switched onto inp, the switch's charge settles on
inp through the source impedance, and phase B integrates the error that it leaves, so the offset
grows with that impedance; a source of 1 MOhm at inp (a regulation loop's divider or an RC filter)
fails the offset row. Drive inp from a low impedance, as a low-side shunt does.

Output range and overload. out is linear from 0.15 V to vdd - 0.2 V. The output stage is class A (an
nfet sinking against a 45 uA pfet load), so out does not reach vss while sinking. When out leaves
its range (the loop is out of regulation, or saturated), the overload detector's flag rises 26 to
30 ns after out passes its threshold and drops phase B's switches and ready at once, so the held
correction is kept. The sequencer clears its overload latch on the third rising clock edge that
finds the flag low, phase B resumes at the next phase start, and ready returns 16 rising edges
later. An overload of a few microseconds inside one phase is caught as surely as a long one.

Fast steps inside the range. While out slews, the main amplifier's inputs carry a real error, and
in phase B the nulling amplifier integrates it onto CB: a step that ends in the last microsecond of
phase B is held into the next phase A at 5.4 to 6.2 uV of offset per mV of step over the corners
(step_residual, 10 mV with 100 ns edges, unguarded). The phase-B guard watches out - inn against its
average over the end of phase A and, once it has moved 24 to 26 mV (32 to 34 mV in the first 0.4 to
0.7 us of phase B), opens phase B's switches for the rest of that phase; ready stays high unless two
phases B in a row are cut. With the guard a 0.6 V step with 100 ns edges leaves at most 89.3 uV in
the phases after it (ss_hot; 4854 uV unguarded), and a 10 mV step, which the guard lets through, at
most 53.2 uV. A step between 13 and 25 mV that ends in the last microsecond of phase B is not cut and
can leave up to about 170 uV for a few auto-zero cycles; the guard's threshold is set there by its
comparator's offset spread, not by the residual, and that part is open (signoff/pending). The
window that opens while out still slews after a step (0.5 to 0.8 us after a 0.6 V edge) holds the
step's own tracking error, up to about 2 mV, and is not counted as offset. doc/step_sweep.md gives
the step bench's wider sweep at tt on the design before the guard, the unguarded residual.

Clock, en and ready. clk is a 100 kHz square at 1.8 V levels, and the switches open within about
5 ns of its rising edge. en is sampled through two flip-flops. ready rises at the 16th rising edge
after en is sampled high (170 us after en), falls at once with en and on an overload, and is high
only while the offset is within its final value. While the loops acquire, the sequencer runs long
cycles (phase A and three periods of phase B); with vdd and iref applied well before en, the offset
settles within 10.2 clock periods of enable at every corner, before ready. After an enable that
closely follows power-up it settles more slowly (see the power-up rule).

Power-down. Every bias current in the block is mirrored from iref, so removing iref (with en low)
turns off every bias current, and the overload flag then holds high, the safe level. The drivers'
logic and the sequencer stay on vdd and leak, so the supply current does not fall under 1 nA and
rises steeply with temperature; no bench of the project measures it. Restore iref, wait 30 us, then
raise en.
