`timescale 1ns/1ps

module telzero_model (
    input  logic phi_a, phi_b, phi_ra, phi_rb,  // switch controls as the sequencer requests them
    input  real  vinj,                          // offset injected at the main pair, V
    input  real  command,                       // out's commanded move from its level at the start, V
    output real  vos,                           // inp - inn at the pins, V, at this instant
    output logic switch_a,                      // phase a switches closed
    output logic switch_b,                      // phase b switches closed
    output real  held_a,                        // ca_p - ca_n, V
    output real  held_b,                        // cb_p - cb_n, V
    output real  nulling_a,                     // nout_a - vref_aux, V
    output real  nulling_b,                     // nout_b - vref_aux, V
    output real  out,                           // out's move from its level at the start, V
    output logic guard                          // phase b's guard flag
);

    // time step and the length of the glitch pulse at a phase start, ns
    localparam real STEP = 5.0;
    localparam real GLITCH = 500.0;

    // gains
    real b_m, b_n, a_n, a_m, noise_gain;
    // loop time constants, ns
    real tau_a, tau_b;
    // holds and nulling outputs, F and C; leakage, A
    real c_a, c_b, c_out_a, c_out_b, q_a, q_b, leak_a, leak_b;
    // systematic offsets, V
    real vos_m, vos_n;
    // each output's move while off, as it is handed the current again, and in state r, V
    real off_a, off_b, on_a, on_b, rest_a, rest_b;
    // switch timing, ns
    real gap, open_delay;
    // kicks onto the holds at their phase starts, V; the main loop's glitches at the switch edges, V s
    real kick_a, kick_b, start_a, start_b, gap_a, gap_b;

    // main loop: unity-gain bandwidth, Hz; closed-loop time constant, ns; slew rates, V/ns
    real ugb, tau_m, slew, slew_b;
    // guard: thresholds, V; blank and delay, ns
    real guard_lo, guard_hi, guard_blank, guard_delay;

    real main_share;
    real target;
    real track, moved, sensed, sensed_at_b;
    realtime b_closed;
    logic tripped;
    realtime a_rise, a_fall, b_rise, b_fall, ra_fall, rb_fall;
    realtime a_opened, b_opened, glitch_end;
    real glitch;

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "telzero_model: +%s is missing", name);
        return value;
    endfunction

    // request edges
    initial begin
        a_rise = -1e12; a_fall = -1e12; b_rise = -1e12; b_fall = -1e12;
        ra_fall = -1e12; rb_fall = -1e12;
    end
    always @(posedge phi_a) a_rise = $realtime;
    always @(negedge phi_a) a_fall = $realtime;
    always @(posedge phi_b) b_rise = $realtime;
    always @(negedge phi_b) b_fall = $realtime;
    always @(negedge phi_ra) ra_fall = $realtime;
    always @(negedge phi_rb) rb_fall = $realtime;

    // an output shares its charge with the plus plate that its switch closes onto
    function automatic real shared(input real hold, input real hold_c, input real out, input real out_c);
        return hold + out_c / (out_c + hold_c) * (out - hold);
    endfunction

    function automatic real settle(input real value, input real goal, input real tau);
        return goal + (value - goal) * $exp(-STEP / tau);
    endfunction

    function automatic real bounded(input real value, input real from, input real rate);
        if (value > from + rate * STEP)
            return from + rate * STEP;
        if (value < from - rate * STEP)
            return from - rate * STEP;
        return value;
    endfunction

    function automatic logic beyond(input real value, input real limit);
        return value > limit || value < -limit;
    endfunction

    // guard: out - inn's move since phi_b rose, judged while phase b's switches are closed
    always @(posedge phi_b) sensed_at_b = sensed;
    always @(tripped) guard <= #(guard_delay) tripped;

    initial begin
        b_m = need("b_m");
        b_n = need("b_n");
        a_n = need("a_n");
        a_m = need("a_m");
        noise_gain = need("noise_gain");
        tau_a = need("tau_a_us") * 1e3;
        tau_b = need("tau_b_us") * 1e3;
        c_a = need("c_a_pf") * 1e-12;
        c_b = need("c_b_pf") * 1e-12;
        c_out_a = need("c_out_a_ff") * 1e-15;
        c_out_b = need("c_out_b_ff") * 1e-15;
        q_a = need("q_a_fc") * 1e-15;
        q_b = need("q_b_fc") * 1e-15;
        leak_a = need("leak_a_fa") * 1e-15;
        leak_b = need("leak_b_fa") * 1e-15;
        vos_m = need("vos_m_uv") * 1e-6;
        vos_n = need("vos_n_uv") * 1e-6;
        off_a = need("off_a_mv") * 1e-3;
        off_b = need("off_b_mv") * 1e-3;
        on_a = need("on_a_mv") * 1e-3;
        on_b = need("on_b_mv") * 1e-3;
        rest_a = need("rest_a_mv") * 1e-3;
        rest_b = need("rest_b_mv") * 1e-3;
        gap = need("gap_ns");
        open_delay = need("open_ns");
        kick_a = need("kick_a_uv") * 1e-6;
        kick_b = need("kick_b_uv") * 1e-6;
        start_a = need("start_a_pvs") * 1e-12;
        start_b = need("start_b_pvs") * 1e-12;
        gap_a = need("gap_a_pvs") * 1e-12;
        gap_b = need("gap_b_pvs") * 1e-12;
        ugb = need("ugb_mhz") * 1e6;
        slew = need("slew_v_us") * 1e-3;
        slew_b = need("slew_b_mv_us") * 1e-6;
        guard_lo = need("guard_lo_mv") * 1e-3;
        guard_hi = need("guard_hi_mv") * 1e-3;
        guard_blank = need("guard_blank_us") * 1e3;
        guard_delay = need("guard_delay_ns");
        if (tau_a <= 0 || tau_b <= 0 || c_a <= 0 || c_b <= 0 || c_out_a < 0 || c_out_b < 0 || a_n <= 0 || a_m <= 0)
            $fatal(1, "telzero_model: a time constant, capacitance or gain is not positive");
        if (ugb <= 0 || slew <= 0 || slew_b <= 0 || guard_lo <= 0 || guard_hi < guard_lo || guard_blank < 0
                || guard_delay < 0)
            $fatal(1, "telzero_model: a bandwidth, slew rate or guard setting is out of range");

        // closed main loop at the bench's noise gain
        main_share = a_m / (a_m + noise_gain);
        tau_m = noise_gain / (2.0 * 3.14159265358979 * ugb) * 1e9;

        held_a = 0.0;
        held_b = 0.0;
        nulling_a = rest_a;
        nulling_b = rest_b;
        switch_a = 1'b0;
        switch_b = 1'b0;
        a_opened = -1e12;
        b_opened = -1e12;
        glitch = 0.0;
        glitch_end = 0;
        out = 0.0;
        track = 0.0;
        b_closed = -1e12;
        tripped = 1'b0;
        guard = 1'b0;
        vos = main_share * (vos_m - vinj);
        sensed = out - noise_gain * vos + vos;
        sensed_at_b = sensed;

        forever begin
            #(STEP);

            // main loop: out follows its command as an integrator of ugb closed at noise_gain,
            // slew limited; the pins carry its tracking error
            out = bounded(settle(out, command, tau_m), out, slew);
            track = (command - out) / noise_gain;

            // break before make. An opening turns its output's branch off and hands the current to
            // the other branch. The off output's move over its off phase is taken at once, since
            // only its level at its next closing reaches its hold.
            if (switch_a && !phi_a && $realtime >= a_fall + open_delay) begin
                switch_a = 1'b0;
                a_opened = $realtime;
                held_a = held_a + q_a / c_a;
                nulling_a = nulling_a + off_a;
                nulling_b = nulling_b + on_b;
            end
            if (switch_b && !phi_b && $realtime >= b_fall + open_delay) begin
                switch_b = 1'b0;
                b_opened = $realtime;
                held_b = held_b + q_b / c_b;
                nulling_b = nulling_b + off_b;
                nulling_a = nulling_a + on_a;
            end
            if (!switch_a && phi_a && !switch_b && $realtime >= a_rise + open_delay
                    && $realtime >= b_opened + gap) begin
                switch_a = 1'b1;
                held_a = shared(held_a, c_a, nulling_a, c_out_a) + kick_a;
                // the gap that ends this phase's window has its glitch here, so the window keeps it
                glitch = (start_a + gap_a) / (GLITCH * 1e-9);
                glitch_end = $realtime + GLITCH;
            end
            if (!switch_b && phi_b && !switch_a && $realtime >= b_rise + open_delay
                    && $realtime >= a_opened + gap) begin
                switch_b = 1'b1;
                b_closed = $realtime;
                held_b = shared(held_b, c_b, nulling_b, c_out_b) + kick_b;
                glitch = (start_b + gap_b) / (GLITCH * 1e-9);
                glitch_end = $realtime + GLITCH;
            end

            // reset switches tie both plates to vref_aux
            if (phi_ra || $realtime < ra_fall + open_delay)
                held_a = 0.0;
            if (phi_rb || $realtime < rb_fall + open_delay)
                held_b = 0.0;

            // phase a: the nulling amplifier zeroes itself onto ca
            if (switch_a) begin
                target = a_n * vos_n / (1.0 + a_n * b_n);
                held_a = settle(held_a, target, tau_a);
                nulling_a = held_a;
            end else if (!phi_ra)
                held_a = held_a + leak_a / c_a * STEP * 1e-9;

            // phase b: the nulling amplifier corrects the main amplifier onto cb and integrates the
            // tracking error too, at most at its full current into cb
            if (switch_b) begin
                target = a_n * (main_share * (vos_m - vinj) + track + vos_n - b_n * held_a)
                       / (1.0 + a_n * b_m * main_share);
                held_b = bounded(settle(held_b, target, tau_b), held_b, slew_b);
                nulling_b = held_b;
            end else if (!phi_rb)
                held_b = held_b + leak_b / c_b * STEP * 1e-9;

            // in state r branch a carries the current with its switch open, and branch b is off
            if (!switch_a && !switch_b && phi_ra && phi_rb) begin
                nulling_a = rest_a;
                nulling_b = rest_b;
            end

            vos = main_share * (vos_m - vinj - b_m * held_b) + ($realtime < glitch_end ? glitch : 0.0) + track;

            // out - inn with inp at 0 V: out less noise_gain times the offset, inn at -vos
            sensed = out - noise_gain * (vos - track) + vos;
            moved = sensed - sensed_at_b;
            tripped = switch_b && (beyond(moved, guard_hi)
                                   || ($realtime >= b_closed + guard_blank && beyond(moved, guard_lo)));
        end
    end

endmodule
