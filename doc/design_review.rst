Design review
=============

The plan was reviewed twice before and during the first circuit, each time from the requirements
and the plan alone. The first review's findings (R1 to R8) were fixed in the plan before any circuit
existed. The second review's cases (S1 to S5) were worked against the first circuit. Each row names
the bench or run that covers it, or the open item that says it is not covered yet.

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
     - function and offset benches at 0 V common mode (every corner); output-swing curve pending
       with the datasheet.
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
     - ac bench: phase margin 77.3 deg worst, phase B included.
   * - R5
     - Nulling margin at closed-loop gain 10, where the main loop's pole falls inside the nulling
       loop.
     - serious
     - The nulling bench breaks the loop at the nulling output in phase A and in phase B at noise
       gains 1 and 10, and prints the lowest.
     - nulling bench: 70.5 deg worst (ss_cold, 0.6 V).
   * - R6
     - Input-pair headroom at 0 V (ff, 125 C) and 0.6 V (ss, -40 C).
     - serious
     - Pair wells on vdd; single long-L tails with Vdsat at most 0.2 V.
     - ac and offset benches at every corner and common mode; crossing runs (fast and hot at low
       supply, slow and cold) pending.
   * - R7
     - Auxiliary pairs on pfet_01v8 have no operating point at ss, -40 C.
     - serious
     - All auxiliary pairs on pfet_01v8_lvt; vref_aux from an lvt replica.
     - offset and settle rows at ss_cold: 30.8 uV, 5.2 cycles.
   * - R8
     - The residual budget left out the CA error and the phase-change glitch.
     - serious
     - CA = CB = 4 pF; the offset is measured with the glitches counted.
     - offset rows at every corner; the model's agreement row pending with the model.
   * - S1
     - Out saturated while enabled (loop out of regulation): each phase B integrates the input
       error, CB winds up to a rail and MA adds about 50 mV of false offset, with ready high.
     - serious
     - An overload detector on out (window comparator with hysteresis at the edges of the linear
       range) sets the sequencer's overload latch, which drops phase B and ready at once; the latch
       clears a whole auto-zero cycle after out is back, and ready follows 16 edges later.
     - windup bench, row overload_recovery: out driven to each rail for 3 us inside phase B,
       3 us across the edge from A to B and 300 us; 2.7 uV at tt and 9.8 uV worst (ff_hot) with
       ready high. overload bench, rows overload_low_enter to overload_unbiased.
   * - P1
     - An overload of a few microseconds inside phase B, back before the next edge, escapes a
       synchronised detector, and a detector that only opens sb closes it again mid-phase onto a
       railed nulling output.
     - serious
     - The flag sets the latch asynchronously; only a rising edge clears it, on the third edge
       that finds the flag low, and phase B closes again only at a phase start.
     - windup bench cases 1 and 2 (3 us inside phase B, 3 us across the edge from A to B) at
       every corner: phase B opens 136 to 257 ns after out leaves its range, and does not close
       again until 34 to 39 us after out is back.
   * - S2
     - A whole-cycle mean hides offsets that differ between phase A and phase B.
     - moderate
     - Offset is measured per phase, each phase window from its own switches closing to the other
       phase's closing (no edge left out, so glitches count), and the larger is printed. The same
       definition serves the offset, function and settling figures.
     - tests of the measurement code; offset bench prints both phases (phase B is the larger,
       26.6 uV against 5.2 uV at tt with +20 mV).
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
       2.7 uV at tt and 9.8 uV worst (ff_hot) after ready. Removing iref with en high is outside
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
       corner: 72.2 uV at tt and 97.7 uV worst (square, ss_hot), against 725 uV at tt before.
