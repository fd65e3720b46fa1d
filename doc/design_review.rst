Design review
=============

The plan was reviewed before and during the first circuit, each time from the requirements and the
plan alone. The first review's findings (R1 to R8) were fixed in the plan before any circuit
existed. The second review's cases (S1 to S5) were worked against the first circuit. The third
(L1 to L8) was held on the first landed circuit with short transients of its own, and the fourth
(P1 to P5) on the plan for the drawn core, the model and the logic. The fifth (T1 to T7) was held on
the landed specification, the sixth (U1 to U8) on the plan for the guard, the quiet wells,
sleep, the watchdog and the drawn amplifiers, the seventh (V1 to V5) on the quiet wells and the
steered nulling output as landed, and the eighth (W1) on the documents against the circuit. Each
row names the bench or run that covers it, the open item that says it is not covered yet, or the
later step that will cover it. Figures come from `make signoff` with the core extracted where
marked so, and from the schematic otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Unity follower at 0 V common mode: the class-A nfet stage cannot pull out to 0 V while
       sinking its load, so out stops 5 to 25 mV up.
     - serious
     - Benches keep out near vdd/2 with a feedback network to a level source below ground; the
       linear output range is stated in the pin table.
     - function and offset benches at 0 V common mode (every corner); swing bench (``make
       sheet``, core extracted): the closed-loop error stays within 100 uV of its mid-supply value
       down to 32 to 91 mV above vss and up to 28 to 76 mV under vdd (ss_cold to ff_hot), so the
       stated 0.15 V to vdd - 0.2 V holds with margin.
   * - R2
     - A 5 us dead time between phases lets the open-loop nulling amplifier rail and kick CB.
     - serious
     - Each phase takes a whole clock period; the break-before-make gap is tens of ns.
     - gap_min_ns of the function bench: 28 ns (ff_hot) to 62 ns (ss_hot).
   * - R3
     - CA+ wired to the NA device on N1's side latches phase A to a rail.
     - serious
     - Signs fixed: CB+ drives the MA device on M1's node, CA+ the NA device on N2's node.
     - nulling bench, whose margin fails on positive DC feedback; the planted fault
       swapped_na_drains is caught by nulling_phase_margin (-180 deg).
   * - R4
     - Main-loop margin measured only in state R misses the parallel integrator of phase B.
     - serious
     - The ac bench measures state R and a static phase B and prints the worse.
     - ac bench: phase margin 77.3 deg worst, phase B included (core extracted).
   * - R5
     - Nulling margin at closed-loop gain 10, where the main loop's pole falls inside the nulling
       loop.
     - serious
     - The nulling bench breaks the loop at the nulling output in phase A and in phase B at noise
       gains 1 and 10, and prints the lowest.
     - nulling bench: 70.2 deg worst (ss_cold, 0.6 V, core extracted).
   * - R6
     - Input-pair headroom at 0 V (ff, 125 C) and 0.6 V (ss, -40 C).
     - serious
     - Pair wells on vdd; single long-L tails with Vdsat at most 0.2 V.
     - ac and offset benches at every corner and common mode; make crossings (fast and hot at
       1.71 V, slow and cold at 1.89 V, each process against the other resistor and capacitor
       corner) met every row that it ran (design notes, Crossings of the ranges).
   * - R7
     - Auxiliary pairs on pfet_01v8 have no operating point at ss, -40 C.
     - serious
     - All auxiliary pairs on pfet_01v8_lvt; vref_aux from an lvt replica.
     - offset and settle rows at ss_cold: 38.1 uV, 5.2 cycles (core extracted).
   * - R8
     - The residual budget left out the CA error and the phase-change glitch.
     - serious
     - CA = CB = 4 pF; the offset is measured with the glitches counted.
     - offset rows at every corner; the model bench gives each term's parameters, and
       model_agreement is met at every corner (4.86 uV worst, ss_cold).
   * - S1
     - Out saturated while enabled (loop out of regulation): each phase B integrates the input
       error, CB winds up to a rail and MA adds about 50 mV of false offset, with ready high.
     - serious
     - An overload detector on out (window comparator with hysteresis at the edges of the linear
       range) sets the sequencer's overload latch, which drops phase B and ready at once; the latch
       clears a whole auto-zero cycle after out is back, and ready follows 16 edges later.
     - windup bench, row overload_recovery: out driven to each rail for 3 us inside phase B,
       3 us across the edge from A to B and 300 us; 8.1 uV at tt and 9.5 uV worst (ss_cold, core
       extracted) with
       ready high. overload bench, rows overload_low_enter to overload_unbiased.
   * - P1
     - An overload of a few microseconds inside phase B, back before the next edge, escapes a
       synchronised detector, and a detector that only opens sb closes it again mid-phase onto a
       railed nulling output.
     - serious
     - The flag sets the latch asynchronously; only a rising edge clears it, on the third edge
       that finds the flag low, and phase B closes again only at a phase start.
     - windup bench cases 1 and 2 (3 us inside phase B, 3 us across the edge from A to B) at
       every corner (schematic): phase B opens 136 to 257 ns after out leaves its range, and does not close
       again until 34 to 39 us after out is back.
   * - S2
     - A whole-cycle mean hides offsets that differ between phase A and phase B.
     - moderate
     - Offset is measured per phase, each phase window from its own switches closing to the other
       phase's closing (no edge left out, so glitches count), and the larger is printed. The same
       definition serves the offset, function and settling figures.
     - tests of the measurement code; offset bench prints both phases (phase B is the larger,
       26.6 uV against 5.2 uV at tt with +20 mV, schematic).
   * - S3
     - At a 26 kHz crossover the nulling loop leaves 20% of the charge that nout carries between
       CA and CB, about 165 uV.
     - serious
     - Phase A crosses at 79 to 110 kHz and phase B at 45 to 74 kHz with at least 70.5 deg. nout
       carries 17.7 fF with the drawn core extracted (13.1 fF with the schematic core, both from
       one ac run at tt), so the 4 pF holds stay.
     - offset bench with 20 mV injected in both signs, extracted core: 50.3 uV worst (ss_hot),
       38.8 uV (ff_hot) on the schematic; the sign-dependent part in phase B is this charge
       sharing.
   * - S4
     - en left high through power-down or power-up leaves ready high on an unsettled amplifier.
     - moderate
     - Rule stated in the pin table: en low whenever vdd or iref is absent, rising only after both
       have settled.
     - powerup bench, row power_up: vdd and iref ramp from zero with en low, en rises 30 us later;
       8.1 uV at tt and 9.5 uV worst (ss_cold, core extracted) after ready. Removing iref with en high is outside
       the rule and is not simulated.
   * - S5
     - If phi_ra closes the nulling input onto inn in state R, the static phase B bench (phi_b with
       phi_ra) shorts inp to inn and reads a margin too high.
     - serious
     - phi_rb alone (with phase A) closes the nulling input onto inn: the drivers make
       sz = (phase A or phi_rb).
     - nulling bench in static phase B with phi_ra; the sz gate in the drivers block.
   * - L1
     - 20 mV p-p of ripple on vdd locked to the clock, peak at the switch openings, stored as
       offset: the minus plates followed vdd with 0.87 (the follower's capacitor to vss and its
       supply error), the plus plates with 1.00.
     - serious
     - vref_aux is the replica node itself, decoupled to vdd by its gates and MIM; the plates of
       each pair now differ by at most 0.37% (phase A) and 0.72% (phase B, input coupling) from
       vdd between 100 kHz and 50 MHz.
     - ripple bench, rows ripple_locked, ripple_square, ripple_unlocked and ground_bounce at every
       corner, 725 uV at tt before the fix. On the schematic every case met (97.7 uV worst,
       square, ss_hot). With the core extracted ripple_square missed at ss_hot (121.2 uV): the
       remaining term was the input stage's capacitance from vdd into a high-impedance inn, not
       the plates. With each pair's well of its own (T3) every case is met with the core
       extracted, 52.9 uV worst (square, ss_hot).
   * - L2
     - Out saturated for 50 us and back: -54.8 mV of offset with ready high at tt (-61.2 mV at
       ss_hot).
     - serious
     - As S1 and P1: the overload detector and the sequencer's overload latch.
     - windup bench, row overload_recovery, as S1.
   * - L3
     - The vref_aux follower is a feedback amplifier driving switched plates, and no bench showed
       its stability.
     - serious
     - The follower was removed with the fix of L1: vref_aux is the replica node itself, a poly
       resistor, an lvt diode and a cascoded sink, decoupled to vdd by about 9 pF. No feedback
       amplifier is left in the reference path, so there is no loop to break and no margin row.
     - design/bias.spice; vref_aux's settling and noise are covered by the offset, power_up and
       ripple rows.
   * - L4
     - The IP's top level held an ideal source, XSPICE gates and bridges beside its wiring.
     - serious
     - design/telzero.spice instantiates the sequencer by name; the d_cosim adapter (bridges and
       power-up pulse) is the logic's simulation view in rtl/sequencer.spice, included by the
       benches.
     - design/ holds no source or XSPICE element (read); every whole-circuit bench includes the
       adapter from rtl/.
   * - L5
     - Switch kickback into a megohm feedback network lasting into phase B.
     - serious
     - None needed: the function bench with a 1.1 MOhm network, run once with the core extracted,
       gave 11.3 uV at tt, 13.8 uV at ss_hot and 13.5 uV at ff_hot.
     - a run recorded in the design notes (Kickback into a high-impedance feedback network); no
       row.
   * - L6
     - Output glitch at each phase change, about five times larger at noise gain 10.
     - lesser
     - Given in the datasheet from the glitch benches. At noise gain 10 it is smaller, not larger,
       because the gain-10 network shows inn 10 kOhm against 50 kOhm at noise gain 2; with inn at
       90 kOhm a scratch run gave 0.86 mV at tt.
     - glitch_gain2 and glitch_gain10 (``make sheet``, core extracted), last three changes of each
       kind with ready high: 0.36 to 0.42 mV p-p at noise gain 2, 0.13 to 0.32 mV at noise gain 10,
       worst at ss_cold.
   * - L7
     - Sampled noise of the holds is not estimated.
     - lesser
     - Estimated in the datasheet from .noise and kT/C, labelled as an estimate: 26 to 31 uV rms a
       cycle, 13 to 16 uV rms on a four-cycle mean.
     - noise bench (``make sheet``, core extracted): input noise 175 to 183 nV/rtHz at 10 kHz in
       state R, 40 to 42 uV rms from 0.1 Hz to 10 kHz; vref_aux 39 to 43 uV rms above 50 kHz; kT/C
       of 4 pF 28 to 37 uV.
   * - L8
     - Thin correction range at ss_cold with +20 mV injected; MA's mismatch simulated only at tt.
     - lesser
     - Run as a crossing.
     - make crossings: the offset bench at ss_cold over 20 mismatch samples gave 61.6 uV worst
       (settling 6.2 cycles).
   * - P2
     - A model of DC parameters alone cannot reproduce the transistors' phase-window offset: the
       charge that nout carries into CB at each phase-B start decays over 2 to 3.5 us inside the
       window.
     - serious
     - The model settles each phase as an exponential with its loop's time constant (fitted by
       scipy where the fit shows it), shares each nulling output's charge with its own hold, and
       takes the same windows and last-four-cycle means as the transistor measurement; every
       parameter comes from block runs at each sweep point.
     - model bench, row model_agreement: 0.61 uV at tt, 2.73 uV worst (ff_hot), core extracted, with
       the steered nulling output (2.07 and 4.86 uV with the single output). A model of gains,
       time constants, switch charge and nout's share alone missed by 31.5 uV at ss_hot; the kick
       onto CB and the glitch areas, taken from a phase-change run of the analog circuit, closed
       it (design notes, Model of the nulling loop).
   * - P3
     - The residual budget's glitch line of 5 uV was short of the charge-sharing term.
     - lesser
     - Budget now 20 + 10 + 10 + 20 + 30 uV, about 90 uV.
     - offset row: 22.2 uV worst (ss_hot, core extracted; 50.5 uV with the single nulling
       output); the model's tables give each term.
   * - P4
     - A planted fault that only resizes an auxiliary pair or drops a dummy moves the offset by less
       than its margin, and the model follows it.
     - lesser
     - The circuit fault is a slip that a row catches outright: MA's gates swapped, which turns
       B_M's sign and latches phase B.
     - fault swapped_ma_gates, caught by nulling_phase_margin (phase-B loop gain of negative sign,
       -180 deg at tt); the logic fault ready_one_edge_early is caught by logic_bench.
   * - P5
     - The gap between phases is made by the drivers' break-before-make gate, not by the RTL, so a
       bench of the sequencer alone cannot show it.
     - lesser
     - The sequencer's requests are exclusive and change only at rising clock edges; the gap stays
       a figure of the whole circuit.
     - logic bench, row logic_bench: no overlap of the requests over every case of the sequencer
       bench, 0 failures (RTL); gap_min_ns of the function bench, 28 ns (ff_hot) to 62 ns
       (ss_hot, schematic).
   * - T1
     - The stretch row for offset at typical was missed with the core extracted (39.8 uV against
       30 uV) and missing from signoff/pending.
     - serious
     - Listed at once; then met by a nulling output steered into one branch per hold, so no
       high-impedance node carries ca_p's level to cb_p (design notes, Nulling output steered per
       hold). The sign-dependent part fell from 32.7 to about 4 uV.
     - row offset_typical (stretch): 14.8 uV at tt, core extracted; row offset
       22.2 uV worst (ss_hot); row offset_mismatch 44.1 uV worst of 20 samples (sample 7), against
       50.5 and 66.6 uV before. A first version with lone branch cascodes
       gave 78.0 uV worst of 20 samples, a fold-node mismatch term that the shared long device
       removed.
   * - T2
     - An in-range output step corrupts the held correction with ready high (-247 uV at tt for
       0.15 V with 1 us edges).
     - serious
     - The phase-B loop is about three times slower (CB 11.8 pF a plate, Cc 4.5 pF, long cycles
       while acquiring; design notes, Phase-B time constant), and the phase-B guard
       (design/guard.spice) opens phase B's switches once out - inn has moved 12.3 to 13.7 mV since
       the end of phase A (27 to 29 mV in its first 0.5 us); design notes, Phase-B guard.
     - step bench: rows step_residual (unguarded steps under the threshold) and step (0.6 V and
       10 mV steps, 100 ns and 2 us edges, four ends), every corner; figures in the README's
       table from the whole run.
   * - T3
     - The square supply-edge row was not shown out of reach: the pairs' wells on vdd coupled a vdd
       edge into a high-impedance inn (121.2 uV at ss_hot, core extracted).
     - serious
     - Each input pair in a well of its own, held at vdd through 1 MOhm and bootstrapped to its own
       common source through 1 pF; the core redrawn with both filters under the sinks. inn's
       coupling from vdd at 10 MHz fell from 0.57 to 0.066 (tt, schematic).
     - row ripple_square: 39.6 uV at tt, 52.9 uV worst (ss_hot), core extracted. Rows ripple_locked
       33.3 uV, ripple_unlocked 25.3 uV, ground_bounce 88.9 uV (ss_hot, against 60.9 uV before),
       power_up 19.2 uV, worst of the corners (the well lags vdd's 10 us ramp by
       at most 0.20 V).
   * - T4
     - No sleep state: en low leaves about 88 uA flowing.
     - serious
     - Not in this step.
     - the step on sleep and the clock watchdog (pd pin, sleep-current and waking rows).
   * - T5
     - ready stays high with the clock stopped while a hold droops.
     - serious
     - Not in this step. The steered output changes the droop: an off output sits some 150 mV
       from its hold, so the model bench's droop over a 10 us hold is a few uV, partly coupling
       of the output's move through the open switch.
     - the step on sleep and the clock watchdog (watchdog rows).
   * - T6
     - Only the core is drawn.
     - serious
     - Not in this step; the core was redrawn with the wells and the two nulling outputs.
     - the step that draws both amplifiers (signoff/telzero_main_amp.toml and
       signoff/telzero_null_amp.toml, whose locked limits are copied); main-amp-layout and
       null-amp-layout in signoff/pending.
   * - T7
     - The measurement code used numpy alone although the specification names scipy.
     - lesser
     - scipy integrates the noise densities over ln f (Simpson's rule) and fits each hold's
       settling in the model bench (curve_fit); the crossover, window means and droops stay
       interpolations and trapezoid integrals, for the reasons in the design notes.
     - tests: test_sheet_figures (single-pole densities with known integrals, band edges between
       points, a falling sweep) and test_model (the fits); make test.
   * - U1
     - No guard threshold both protects against steps and lets the correction settle; phase B
       integrates the main loop's tracking error.
     - serious
     - The shared charge that a slower phase-B loop could not reduce is gone (T1), the outputs keep
       their holds' levels (V1), and the loop is slower (T2), so the unguarded residual is 5.4 to
       6.2 uV per mV and a threshold of 12.3 to 13.7 mV both protects and lets the correction settle.
       The guard is armed only with ready high and senses out - inn, the tracking error's area, not a
       steered pair.
     - rows step_residual and step (a 10 mV step just under the threshold among its cases); the
       sequencer bench's arming cases.
   * - U2
     - A guard can cut every phase B while ready stays high.
     - serious
     - A 0.5 us blank with a threshold of 27 to 29 mV, a reference averaged over 0.6 us at the end of
       phase A (a plain sample took the ground bounce's level and cut every phase B at ff_hot), and
       two phases B cut in a row set the overload latch, so ready falls and returns only after
       phases B that ran whole.
     - rows guard_events (offset bench, 1.14 MOhm network) and guard_events_ripple_locked,
       _ripple_square, _ripple_unlocked, _ground_bounce and _ground_square, every corner; the
       sequencer bench's two-cuts cases.
   * - U3
     - A well filtered to vss would trade supply edges for ground bounce.
     - serious
     - The wells follow their own pair's common source, not vss: 1 pF to the source against 68 fF
       (wn) and 29 fF (wm) to substrate, extracted. A vss square at the openings was added as its
       own row; it misses with the wells on vdd as without them, because its path is the nfet
       output stage: each vss edge leaves the main loop a recovery area of dV Cc/gm1, which phase
       B integrates and holds at the opening.
     - row ground_square: 83.6 uV at tt, 53.4 to 94.6 uV over the corners (met; 242.8 to 284.4
       before the slower phase-B loop), ground_bounce 37.7 uV worst (ss_cold, met), whole run of
       4fb2c6f, core extracted.
   * - U4
     - The sleep-current row cannot see the logic, whose d_cosim bridges draw nothing.
     - serious
     - Not in this step.
     - the step on sleep and the clock watchdog.
   * - U5
     - Nets between drawn cells would never be simulated.
     - serious
     - Not in this step: nout_a, nout_b, the folding nodes, sm and sn keep their wire estimates in
       the schematic blocks that they leave the core for.
     - the step that draws both amplifiers.
   * - U6
     - pd must set the latch and open the phase switches before the analog side turns off.
     - lesser
     - Not in this step.
     - the step on sleep and the clock watchdog.
   * - U7
     - A watchdog timer of tens of nA meets a short reset switch's leakage at ff_hot.
     - lesser
     - Not in this step.
     - the step on sleep and the clock watchdog.
   * - U8
     - Step, sleep, watchdog and ground-square rows may add 100 to 200 CPU minutes.
     - lesser
     - The ground square adds two ripple runs at each corner; the holds bench one run and the
       step rows three runs at each corner (about 11 CPU minutes for the step rows).
     - CI time of the whole run: 26 min 0 s on 8 cores, .ci/run on a clean clone of commit a585bd9,
       with the ripple rows on the worse sign of each case and the step row on 100 ns edges (20 min
       11 s on 4fb2c6f before the guard, 32 min 35 s on 5e9a20e with every combination); over the
       25 minutes aimed at, open.
   * - V1
     - The steered outputs do not start their phases at their holds' levels (85 to 154 mV), so
       each phase start kicks its hold, which a slower loop would leave in the offset.
     - serious
     - Each branch is the short top of a split cascode whose gate is switched (on at a local copy
       of vbnc or vbpc, off at vss or vdd), so no source floats and an off output keeps its level
       (design notes, Nulling output steered per hold).
     - holds bench, row hold_step: 1.41 mV at tt, 1.45 to 4.94 mV over the corners (90.3 to 160.6
       before); CB's difference moves 0.03 to 0.07 mV in the first microsecond after a closing
       (whole run of 4fb2c6f, core extracted).
   * - V2
     - The ground square's three attempts were not in the landed files.
     - serious
     - Each attempt with its figure in the design notes (Ground square), with the attempts after V1
       and the core picture redrawn.
     - design notes, Ground square; doc/core_layout.png from this layout.
   * - V3
     - The ground square and the kick pull tau_B in opposite directions.
     - serious
     - With V1 done, tau_B raised through CB (11.8 pF a plate) and Cc lowered to 4.5 pF; each term
       at the chosen value in the design notes (Phase-B time constant).
     - step residual 5.41 to 6.22 uV/mV, ground square 53.4 to 94.6 uV, kick 40 to 67 uV on CB's
       difference at a phase-B start (model bench fits), 3 to 7 uV held at the input; settle 10.2
       cycles (whole run of 4fb2c6f).
   * - V4
     - The wells' filters cost about 4,450 um^2; why 1 us, and would a shorter resistor do?
     - lesser
     - 1 us is long against the edges and the square's 1 us half period and short against
       power-up; 250 kOhm holds the square row but gives up 3 to 17 uV of it (design notes, Input
       pairs' wells). Kept.
     - scratch ripple runs on the schematic, recorded in the design notes.
   * - V5
     - The ground-bounce row lost a third of its margin (88.9 uV at ss_hot).
     - serious
     - Its path is wn's junction to the substrate into sn; the gate-steered outputs and 0.2 pF
       from wn to vdd take it out (design notes, Phase-B time constant and Input pairs' wells).
     - row ground_bounce: 33.8 uV at tt, 11.9 to 37.7 uV over the corners (whole run of 4fb2c6f,
       core extracted).
   * - W1
     - Documents overstated settling after power-up, power-down current, sampled noise, and inp's
       source range.
     - lesser
     - Each statement narrowed to what the circuit does (datasheet, README, design notes).
     - no bench; words only.
