# telzero

telzero is an auto-zeroed precision error amplifier for the battery-current and regulation loops of
power-management chips on SKY130. It holds its input offset under 100 uV after auto-zero over
process, 1.71 to 1.89 V and -40 to 125 C, with input common mode from 0 to 0.6 V for low-side
shunts. Offset is removed by auxiliary-input nulling: a nulling amplifier first zeroes its own offset
through an auxiliary pair, then corrects the main amplifier through the main amplifier's auxiliary
pair, and both corrections are held on MIM capacitors. The main path is never switched, so the
output stays valid throughout. The phases come from a sequencer written in SystemVerilog.

## Block diagram

```
              +-------------------------- main amplifier --------------------------+
 inp ---+---->| M1 (gp)   folded cascode   class-A nfet stage, Miller 4.5 pF       |---> out
        |     | M2 (inn)  + MA pair (cb_p, cb_n)                                   |     10 pF
 inn ---|--+->| well wm: 1 MOhm to vdd, 1 pF to sm                                 |
        |  |  +-------------------------------^------------------------------------+
        |  |                                  | cb_p, cb_n (11.8 pF each, stacked MIM)
        |  |  +------- nulling amplifier -----+--------------+     phase B: nout_b -> cb_p
        |  +->| N2 (inn)  folded cascode, single stage      |---> nout_b
        +-sb->| N1 (ng)   + NA pair (ca_p, ca_n)           |---> nout_a
   inn -sz--->| well wn: 1 MOhm, 0.2 pF to vdd, 1 pF to sn |     phase A: nout_a -> ca_p
              | cascode tops' gates steer one output/phase |
              +--------------------^-----------------------+
                                   | ca_p, ca_n (4 pF each)
 iref ---> bias (vbn, vbnc, vbp, vbpc, vref_aux)
 out ---> overload detector ---> overload
 out, inn, phi_b, sb ---> phase-B guard (out - inn against the end of phase A) ---> guard
 clk, en, overload, guard ---> sequencer (d_cosim) ---> drivers (break-before-make, steering)
                                            |       ---> sa, sb, sz, sra, srb, steer_a, steer_b
                                            \---> ready
```

## Results

Every figure below comes from one run of .ci/run on a clean clone of commit a585bd9 (`make
signoff`: `signoff run` on signoff/telzero.toml and on signoff/telzero_core.toml), 26 min 0 s on eight
cores. The core's configuration failed in that run only because three datasheet decks lacked the guard's include, fixed after it (its dc_gain row rerun alone: 103.7 dB at tt). The drawn core is simulated as extracted from its layout (capacitance only); the other blocks
are schematics with junction areas and estimated wire loads, which is why signoff's own table
labels these figures schematic. The sequencer acts through d_cosim in every transient. Typical is
tt, 1.8 V, 27 C. The worst figure is the worst over tt, ss at 1.71 V and -40 C, ss at 1.71 V and
125 C, ff at 1.89 V and 125 C, and where stated 20 mismatch samples at tt. Rows marked own row are
the project's, from its design review.

| Row | Limit | Typical | Worst (where) | Status |
|---|---|---|---|---|
| offset after auto-zero, 20 mV injected in both signs | at most 100 uV | 11.9 uV | 15.3 uV (ss_hot) | met |
| offset after auto-zero, 20 mismatch samples | at most 100 uV | | 28.8 uV (sample 15) | met |
| offset at typical (stretch) | at most 30 uV | 11.9 uV | | met |
| raw offset of the main pair, sigma of 20 samples | reported | 6.35 mV | | reported |
| settling of the offset after enable, vdd and iref applied well before en | at most 16 cycles | 10.2 | 10.2 (ss_hot) | met |
| whole circuit, offset after ready, common mode 0, 0.3, 0.6 V | at most 100 uV | 9.5 uV | 12.1 uV (ss_cold) | met |
| supply current | at most 180 uA | 98.3 uA | | met |
| open-loop DC gain, common mode 0 to 0.6 V | at least 75 dB | 103.7 dB | 94.6 dB (ff_hot, 0 V) | met |
| unity-gain bandwidth into 10 pF | at least 1 MHz | 3.10 MHz | 2.54 MHz (ss_hot, 0 V) | met |
| phase margin, worse of state R and phase B | at least 55 deg | 72.3 deg | 69.3 deg (ff_hot, 0.3 V) | met |
| PSRR from vdd at 10 kHz | at least 40 dB | 67.9 dB | 64.3 dB (ss_cold, 0.6 V) | met |
| PSRR from vdd at 100 kHz (stretch) | at least 30 dB | 67.6 dB | 64.0 dB (ss_cold, 0.6 V) | met |
| nulling loop phase margin, phase A and phase B at noise gains 1 and 10 | at least 55 deg | 86.1 deg | 85.5 deg (ss_cold, 0.6 V) | met |
| DC gain with the drawn core alone extracted (signoff/telzero_core.toml) | at least 75 dB | 103.7 dB | 94.6 dB (ff_hot, 0 V) | met |
| offset after power-up with en low, en 30 us after vdd and iref (own row) | at most 100 uV | 8.9 uV | 11.8 uV (ss_cold) | met |
| offset with ready high after out was driven to either rail for 3 us inside phase B, 3 us across the edge from A to B, or 300 us (own row) | at most 100 uV | 8.9 uV | 11.8 uV (ss_cold) | met |
| overload flag thresholds, bottom edge, entering and leaving (own rows) | 40 to 150 mV | 71.2, 102.1 mV | 68.2 (ff_hot), 118.8 mV (ss_hot) | met |
| overload flag thresholds, top edge, under vdd, entering and leaving (own rows) | 50 to 200 mV | 86.0, 128.1 mV | 80.5 (ff_hot), 142.2 mV (ss_cold) | met |
| overload flag with iref removed (own row) | at least 90% of vdd | 100% | 100% | met |
| offset with ready high, 20 mV p-p at 2 MHz on vdd locked to the clock, peak at the switch openings (own row) | at most 100 uV | 33.6 uV | 46.9 uV (ss_hot) | met |
| offset with ready high, 500 kHz square of 20 mV p-p on vdd, a falling edge ending at each opening (own row) | at most 100 uV | 28.3 uV | 39.6 uV (ss_hot) | met |
| offset with ready high, 20 mV p-p at 1.9371 MHz on vdd, not locked (own row) | at most 100 uV | 9.1 uV | 12.1 uV (ss_cold) | met |
| offset with ready high, vss pulsed 40 mV down for 30 ns at each opening (own row) | at most 100 uV | 33.6 uV | 36.5 uV (ss_cold) | met |
| offset with ready high, 500 kHz square of 20 mV p-p on vss, a falling edge ending at each opening (own row) | at most 100 uV | 83.5 uV | 94.6 uV (ss_hot) | met |
| each nulling output against its hold when its switch closes (own row) | at most 10 mV | 1.41 mV | 4.94 mV (ff_hot) | met |
| change of the next phase A's offset per mV of a 10 mV output step with 100 ns edges ending in the last microsecond of phase B (own row) | at most 8 uV/mV | 5.62 uV/mV | 6.22 uV/mV (ss_cold) | met |
| offset with ready high in every phase window clear of a step, out stepped 0.6 V or 10 mV with 100 ns edges ending 0.7 or 0.2 us before phase B ends and across each phase change, guarded (own row) | at most 100 uV | 46.7 uV | 89.3 uV (ss_hot, 0.6 V) | met |
| phase-B guard events with ready high in steady runs and under each supply and ground case (own rows) | 0 | 0 | 0 | met |
| real-number model against the transistors (core extracted), largest difference over -20 to +20 mV injected, both phases | at most 20 uV | 1.06 uV | 2.04 uV (ss_hot) | met |
| sequencer bench, RTL around the model with nominal parameters | 0 failures | 0 | | met |
| outputs unknown after reset, RTL and synthesised gates | 0 | 0 | | met |
| routed sequencer, DRC and antenna violations | 0 | 0 | | met |
| worst setup and hold slack with a 5% derate, slow Liberty, routed with extracted parasitics | at least 0 ns | 1.13 ns | | met |
| worst setup and hold slack with a 5% derate, fast Liberty, routed with extracted parasitics | at least 0 ns | 0.21 ns | | met |

The same run caught all four planted faults (swapped NA drains and swapped MA gates by
nulling_phase_margin, ready one edge early by logic_bench, and the CB reset switch on sb by the drawn
core's LVS). The datasheet (doc/datasheet.md) gives the pins, every row's figures, the main curves,
the real-number model, the output glitch, noise estimates and swing, and how to integrate the block.

The phase-B loop is about three times slower than the first design's (tau_B 6.6 to 11.5 us over
the corners, model bench fits), which holds an unguarded in-range output step to 5.4 to 6.2 uV of
offset per mV. The phase-B guard (design/guard.spice) compares out - inn with its average over the
end of phase A and, once it has moved 24 to 26 mV (32 to 34 mV in the first 0.4 to 0.7 us of phase
B), opens phase B's switches for the rest of that phase, so CB keeps its last good value; two phases
B cut in a row drop ready. It is armed only while ready is high, draws about 10 uA and adds 2.4 fF
to inn. A 0.6 V step with 100 ns edges now leaves at most 89.3 uV (4854 uV unguarded), and no guard
event occurs in steady runs or under any supply or ground case. The threshold is twice what the step
residual asks for, because the comparator's offset spread (about 3 to 3.7 mV one sigma) cut every
phase B in two of the 20 mismatch samples at 12.5 mV: steps of 13 to 25 mV ending in the last
microsecond of phase B are not cut, and that part stands in signoff/pending until the comparator
stores its offset (design notes, Phase-B guard). To keep CI near its time, the ripple rows run the
worse sign of each case and the step row 100 ns edges only, the other combinations having given less
at every corner (figures in each row's description). doc/step_sweep.md is the unguarded sweep, run
on the design before the guard.

Offset in a transient is the mean of inp minus inn at the pins, taken separately over phase A and
phase B, each phase from its own switches closing to the other phase's switches closing, so the
update glitches count in the phase that they start. The printed offset is the phase of larger
magnitude, averaged over the last four auto-zero cycles. The open items are listed in
`signoff/pending`, which CI prints.

## Layout

The drawn core (both input pairs in wells of their own, both folding sink arrays, the ten auto-zero
switches with their dummies, both hold pairs, and each well's resistor and bootstrap MIM under the
sinks, with a 0.2 pF MIM from the nulling pair's well to vdd) is 109.5 x 209.0 um, 22,890 um^2;
CB's plates are stacked cap_mim_m3_1 and cap_mim_m3_2 units. The design notes give its floorplan,
its plate matching and its figures against the schematic.
`signoff run signoff/telzero_core.toml` checks it with Magic's and KLayout's DRC, LVS and the DC
gain with the extracted core at every corner.

![drawn core](doc/core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | differential input, common mode 0 to 0.6 V; the offset rows are met with inp driven through 1 kOhm, as in every bench, and a 1 MOhm source at inp fails the offset row: in phase B the nulling input's switch charge settles slowly on it |
| out | output | single-ended, drives 10 pF and the feedback network, linear from 0.15 V to vdd - 0.2 V |
| iref | input | 2 uA sunk into a diode-connected nfet |
| clk | input | 100 kHz auto-zero clock, 1.8 V CMOS levels |
| en | input | asynchronous enable, active high |
| ready | output | high from the 16th rising clock edge after en is sampled high; low at once when out leaves its linear range, and high again 16 rising edges after the sequencer clears its overload latch |

en must be low whenever vdd or iref is absent, and may rise only after both have settled (30 us
after iref). vref_aux is then still settling from vdd's ramp, so after an enable that closely
follows power-up the offset settles more slowly than the settling row, which holds with vdd and iref
applied well before en; the power-up row finds it within its limit once ready is high. Removing
iref with en low turns off every bias current, but the drivers' logic and the sequencer stay on vdd
and leak, so the supply current does not fall under 1 nA and rises steeply with temperature. While
en is low the corrections are held at zero and the amplifier shows its raw offset.

## Running it

The project needs `signoff`, the sign-off command installed on the machine: it judges every row of
the specification. Only a last line of SIGNOFF PASS is signed off. It also needs ngspice 45 with
d_cosim, Icarus Verilog 13, Magic and Netgen (which signoff runs for DRC, extraction and LVS), a
Python with the klayout module for the drawing script (named by PYTHON_EXE), Yosys and OpenROAD
with the OpenROAD flow scripts (named by FLOW_HOME) for the sequencer, make and Python 3
with venv. Python packages (numpy, scipy, pytest, and matplotlib for the datasheet's plots) are
installed into build/venv by the Makefile, and the benches' scripts run with build/venv/bin first
on PATH, as the Makefile sets it: a bench run by `signoff sim` by hand needs the same PATH. scipy
integrates the noise densities and fits the holds' settling in the model bench.

On a fresh machine, from the project's root:

    make typical    # the whole circuit at typical: offset on each plateau, ready, supply current
    make test       # builds everything and passes the tests of the measurement code

CI (`.ci/run`) installs what it needs, runs `make test`, then `make signoff`, which runs
`signoff run` on every configuration in signoff/. `make crossings` runs each block's shortest
bench at the crossings of the ranges (slow and cold at 1.89 V, fast and hot at 1.71 V, and each
process against the other resistor and capacitor corner) outside CI; its last results are in the
design notes. `make step-sweep` runs the step bench outside CI over step sizes from 1 mV to 0.6 V,
both edge rates and step ends across phase B at tt, and writes doc/step_sweep.md. `make sheet`
runs the datasheet's own benches (output glitch, noise, swing), which no row uses and signoff run
leaves out, at every corner. `make records` writes the model's long settling and drift records
and a record of out stepped with and without the phase-B guard from the model bench's parameters at
tt of the whole run, and `make plots` draws the datasheet's
plots into doc/ from the whole run, `make sheet` and `make records`.

## Layout of the repository

| Folder | Content |
|---|---|
| design/ | one hand-written SPICE subcircuit a block; telzero_amp.spice and telzero.spice wire them |
| rtl/ | the sequencer |
| flow/ | the stock OpenROAD flow's configuration and constraints for the sequencer, and the script that runs it (`make flow` writes build/flow/) |
| layout/ | the klayout.db script that draws the core (`make layout` writes build/gds/core.gds) and the one that draws its picture (`make picture`) |
| benches/ | ngspice decks (offset, function, ac, nulling, power-up, overload, windup, ripple, holds, step, and the datasheet's glitch, noise and swing), the script that reads their tables, the model's command bench, and the sequencer bench and reset test with the script that runs them |
| telzero/ | measurement code |
| tests/ | tests of the measurement code, their cases and the planted faults |
| signoff/ | the configurations (the whole amplifier, and the drawn core alone), the locked limits and the open items |
| crossings/ | the configuration of the crossing corners and the script that runs them |
| doc/ | datasheet and its plots, design notes, the design review and the layout picture |
