`timescale 1ns/1ps

module sequencer_tb;

    localparam real period = 10000.0;
    localparam real cycle = 2 * period;
    localparam real settle = 0.001;
    localparam real offset_limit = 100e-6;
    localparam real timeout = 6e6;

    logic clk = 1'b0;
    logic en;
    logic overload = 1'b0;
    logic guard = 1'b0;
    logic phi_a, phi_b, phi_ra, phi_rb, ready;
    real  vinj = 20e-3;
    real  vos;

    sequencer dut (.clk, .en, .overload, .guard, .phi_a, .phi_b, .phi_ra, .phi_rb, .ready);

    // model parameters come from the command line, nominal for this bench
    telzero_model model (.phi_a, .phi_b, .phi_ra, .phi_rb, .vinj, .vos);

    always #(period / 2) clk = !clk;

    int failures = 0;
    bit checking = 0;

    task automatic miss(input string what);
        failures++;
        $display("miss at %0.3f us: %s", $realtime / 1000, what);
    endtask

    // clock edges
    int  edge_count = 0;
    real edge_time = -1;

    // expected ready and overload latch
    // ready must rise at edge ready_edge (-1 while none is due); the latch clears at the first
    // rising edge a whole auto-zero cycle after the flag falls, and the count restarts there
    bit  sampled = 0;
    bit  latched = 0;
    real flag_fall = -1;
    int  ready_edge = -1;
    int  clear_edge = -1;
    int  ready_rises = 0;
    int  ready_expected = 0;

    always @(posedge clk) begin
        edge_count++;
        edge_time = $realtime;
        if (en && !sampled) begin
            sampled = 1;
            if (!latched) ready_edge = edge_count + 16;
        end
        if (en && latched && !overload && flag_fall >= 0 && $realtime - flag_fall >= cycle) begin
            latched = 0;
            clear_edge = edge_count;
            ready_edge = edge_count + 16;
        end
        if (edge_count == ready_edge) ready_expected++;
    end

    // expected record of the guard's cuts
    // a guard flag counts while ready and phase B are high and cuts that phase B; cut_record holds
    // whether the last phase B that ran was cut, and a counted flag with it set sets the latch, whose
    // flag then falls with the guard's
    bit  b_open = 0;
    bit  b_cut = 0;
    bit  cut_record = 0;
    bit  guard_cut = 0;
    bit  tripping = 0;

    always @(posedge clk) begin
        if (b_open) cut_record = b_cut;
        b_open = 0;
        guard_cut = 0;
    end

    always @(negedge en) begin
        sampled = 0;
        latched = 0;
        ready_edge = -1;
        clear_edge = -1;
        b_open = 0;
        cut_record = 0;
    end

    always @(posedge en)
        if (overload) begin
            latched = 1;
            flag_fall = -1;
        end

    always @(posedge overload)
        if (en) begin
            latched = 1;
            flag_fall = -1;
            ready_edge = -1;
            clear_edge = -1;
        end

    always @(negedge overload) flag_fall = $realtime;

    // requests never overlap, reset requests move together, nothing unknown
    always @(phi_a, phi_b, phi_ra, phi_rb, ready) begin
        #settle;
        if (checking) begin
            if ((^{phi_a, phi_b, phi_ra, phi_rb, ready}) === 1'bx)
                miss("an output is unknown");
            else if (phi_a + phi_b + (phi_ra | phi_rb) > 1)
                miss($sformatf("requests overlap: a %b b %b ra %b rb %b", phi_a, phi_b, phi_ra, phi_rb));
            else if (phi_ra !== phi_rb)
                miss("phi_ra and phi_rb differ");
        end
    end

    // state R at once when en falls
    always @(negedge en) begin
        #settle;
        if (checking && !(phi_ra && phi_rb && !phi_a && !phi_b && !ready))
            miss("en fell and the sequencer did not enter R at once");
    end

    // latch set at once by the flag
    always @(posedge overload) begin
        #settle;
        if (checking && en && (phi_b || ready))
            miss("overload flag rose and phase B or ready stayed high");
    end

    // phase A first after R, at the edge that ends R
    bit a_since_reset = 0;

    always @(posedge phi_ra) a_since_reset = 0;

    always @(negedge phi_ra) begin
        #settle;
        if (checking && !phi_a) miss("R ended without phase A");
    end

    // every phase a whole clock period, from edge to edge; a phase cut by en or the flag is exempt
    // A request that rises and falls in one time step is an artefact of zero-delay RTL, in which a
    // clock edge and an asynchronous clear at the same instant both schedule the register.
    real a_rise = -1;
    real b_rise = -1;
    int  b_since_clear = 0;

    always @(posedge phi_a) begin
        a_rise = $realtime;
        #settle;
        if (phi_a) begin
            a_since_reset = 1;
            if (checking && a_rise != edge_time) miss("phase A rose between clock edges");
            if (checking && !en) miss("phase A rose with en low");
        end
    end

    always @(negedge phi_a)
        if (checking && en && !overload) begin
            if ($realtime != edge_time) miss("phase A fell between clock edges");
            else if ($realtime - a_rise < period - settle) miss("phase A shorter than a clock period");
        end

    // a cycle that starts (phase A rising) more than three edges before ready is due is long: A
    // and three periods of B; any other is A and one period of B. A phase B after a phase A of
    // more than one period (the latch held it) is only checked to be at most three periods.
    int  a_edge = 0;
    bit  a_long = 0;
    bit  b_checked = 0;
    bit  b_long = 0;

    always @(posedge phi_a) begin
        a_edge = edge_count;
        a_long = ready_edge >= 0 && edge_count < ready_edge - 3 && !ready;
    end

    always @(posedge phi_b) begin
        b_rise = $realtime;
        b_checked = edge_count == a_edge + 1;
        b_long = a_long;
        #settle;
        if (phi_b) begin
            b_open = 1;
            b_cut = 0;
            b_since_clear++;
            if (checking && b_rise != edge_time) miss("phase B rose between clock edges");
            if (checking && !en) miss("phase B rose with en low");
            if (checking && !a_since_reset) miss("phase B before phase A after R");
            if (checking && latched) miss("phase B while the overload latch is set");
        end
    end

    always @(negedge phi_b)
        if (checking && en && !overload && !guard_cut) begin
            if ($realtime != edge_time) miss("phase B fell between clock edges");
            else if ($realtime - b_rise > 3 * period + settle)
                miss("phase B longer than three clock periods");
            else if (b_checked && b_long && ($realtime - b_rise < 3 * period - settle))
                miss("phase B of a long cycle shorter than three clock periods");
            else if (b_checked && !b_long && ($realtime - b_rise > period + settle))
                miss("phase B of a plain cycle longer than one clock period");
        end

    // ready at its edge and at no other
    always @(posedge ready) begin
        ready_rises++;
        if (checking && !(edge_count == ready_edge && $realtime == edge_time))
            miss($sformatf("ready rose at edge %0d, due at %0d", edge_count, ready_edge));
    end

    always @(posedge clk) begin
        #settle;
        if (checking && edge_count == ready_edge && !ready)
            miss($sformatf("ready not high at edge %0d", edge_count));
        if (edge_count == clear_edge) b_since_clear = 0;
        #settle;
        if (checking && en && !latched && clear_edge >= 0 && edge_count == clear_edge + 2 && b_since_clear == 0)
            miss("phase B did not resume after the latch cleared");
    end

    // offset of the model, the mean over each phase window that ready spans: a window runs from
    // one request rising to the next, and vos is sampled every 100 ns
    real window_sum = 0;
    int  window_samples = 0;
    bit  window_ready = 0;
    int  windows = 0;
    real offset_worst = 0;

    task automatic close_window;
        real mean;
        if (window_ready && window_samples > 0) begin
            mean = window_sum / window_samples;
            windows++;
            if (mean > offset_worst) offset_worst = mean;
            if (-mean > offset_worst) offset_worst = -mean;
            if (!(mean <= offset_limit && mean >= -offset_limit))
                miss($sformatf("model offset %g uV over a phase with ready high", mean * 1e6));
        end
        window_sum = 0;
        window_samples = 0;
        window_ready = ready;
    endtask

    always @(posedge phi_a or posedge phi_b)
        if (checking) close_window();

    always #100
        if (checking) begin
            window_sum += vos;
            window_samples++;
            if (!ready) window_ready = 0;
        end

    // stimulus
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic flag(input real length);
        overload = 1'b1;
        #length;
        overload = 1'b0;
    endtask

    task automatic guard_flag(input real length);
        bit counted, second, b_before, ready_before;
        counted = en && ready && phi_b;
        second = counted && cut_record;
        b_before = phi_b;
        ready_before = ready;
        if (counted) begin
            guard_cut = 1;
            b_cut = 1;
        end
        if (second) begin
            latched = 1;
            tripping = 1;
            flag_fall = -1;
            ready_edge = -1;
            clear_edge = -1;
        end
        guard = 1'b1;
        #settle;
        if (checking) begin
            if (counted && phi_b) miss("guard flag counted and phase B stayed high");
            if (!counted && phi_b !== b_before) miss("guard flag ignored and phase B moved");
            if (second && ready) miss("second phase B cut in a row and ready stayed high");
            if (!second && ready !== ready_before) miss("guard flag moved ready");
        end
        #(length - settle);
        guard = 1'b0;
        if (tripping) flag_fall = $realtime;
        tripping = 0;
    endtask

    task automatic expect_phase(input bit a, input bit b, input string what);
        @(posedge clk) #settle;
        if (checking && !(phi_a === a && phi_b === b)) miss(what);
    endtask

    task automatic expect_ready(input bit level, input string what);
        if (checking && ready !== level) miss(what);
    endtask

    task automatic finish;
        if (ready_rises != ready_expected)
            miss($sformatf("ready rose %0d times, %0d were due", ready_rises, ready_expected));
        if (windows < 80) miss($sformatf("only %0d phase windows with ready high", windows));
        $display("ready_rises = %0d", ready_rises);
        $display("windows = %0d", windows);
        $display("model_offset_uv = %0.2f", offset_worst * 1e6);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #timeout;
        miss("bench timed out");
        finish();
    end

    initial begin
        // power-up in R
        #1 en = 1'b0;
        #1 checking = 1;
        edges(3);

        // enable between edges
        #3300 en = 1'b1;
        edges(30);

        // 2 us flag inside phase A, inside phase B, across the edge from A to B, and a long one
        @(posedge phi_a) #3000 flag(2000);
        edges(25);
        @(posedge phi_b) #3000 flag(2000);
        edges(25);
        @(posedge phi_a) #8000 flag(4000);
        edges(25);
        @(posedge phi_b) #1000 flag(150000);
        edges(25);

        // flag during the count restarts it
        #2000 en = 1'b0;
        #4000 en = 1'b1;
        edges(8);
        #4500 flag(2000);
        edges(25);

        // en low inside phase A and inside phase B
        @(posedge phi_a) #3000 en = 1'b0;
        #3000 en = 1'b1;
        edges(25);
        @(posedge phi_b) #3000 en = 1'b0;
        #3000 en = 1'b1;
        edges(25);

        // en falls at the edge from A to B and at the edge from B to A, rises 1 ps either side of an edge
        @(posedge phi_a) @(posedge clk) en = 1'b0;
        #4000 en = 1'b1;
        edges(25);
        @(posedge phi_b) @(posedge clk) en = 1'b0;
        edges(2);
        #(period - settle) en = 1'b1;
        edges(25);
        @(posedge phi_a) #5000 en = 1'b0;
        edges(1);
        #settle en = 1'b1;
        edges(25);

        // guard: ignored in R and before ready, in two phases B in a row, and leaves no record
        #2000 en = 1'b0;
        #1000 guard_flag(2000);
        #1000 en = 1'b1;
        edges(4);
        @(posedge phi_b) #3000 guard_flag(2000);
        @(posedge phi_b) #3000 guard_flag(2000);
        edges(25);
        expect_ready(1, "ready not high after the guard's flags before it");

        // guard: ignored in phase A and with phi_b low just after phase B
        @(posedge phi_a) #3000 guard_flag(2000);
        @(negedge phi_b) #5 guard_flag(20);
        edges(2);

        // one cut: phase B falls at once, A at the next edge, B again at its period, ready stays
        @(posedge phi_b) #3000 guard_flag(2000);
        expect_phase(1, 0, "phase A did not start at the edge after a cut phase B");
        expect_phase(0, 1, "phase B did not run at its period after a cut");
        expect_ready(1, "ready fell after one phase B cut");

        // two cuts separated by a whole phase B: ready stays
        @(posedge phi_b) #4000 guard_flag(300);
        edges(4);
        expect_ready(1, "ready fell after two cuts with a whole phase B between them");

        // two cuts in phases B in a row: the latch at the second, flags ignored while it is set
        @(posedge phi_b) #3000 guard_flag(2000);
        @(posedge phi_b) #6000 guard_flag(1000);
        edges(1);
        #3000 guard_flag(2000);
        edges(1);
        #3000 guard_flag(2000);
        edges(25);
        expect_ready(1, "ready not back after the latch from two cuts");

        // guard flags while the overload latch is set, one with the flag high; the latch falls so
        // that ready rises with a phase B, whose flag counts
        @(posedge phi_a) #3000 fork
            flag(4000);
            #1000 guard_flag(1000);
        join
        #2000 guard_flag(1000);
        edges(1);
        #3000 guard_flag(2000);
        @(posedge ready) #3000 guard_flag(2000);
        if (checking && !guard_cut) miss("ready did not rise with a phase B");
        edges(4);
        expect_ready(1, "ready fell at one cut after the overload latch");

        // in R: en high between two edges, and across one edge only
        #2000 en = 1'b0;
        edges(2);
        #2000 en = 1'b1;
        #3000 en = 1'b0;
        edges(1);
        #5000 en = 1'b1;
        edges(1);
        #3000 en = 1'b0;
        edges(3);

        // other sign of injected offset
        vinj = -20e-3;
        #1700 en = 1'b1;
        edges(30);

        finish();
    end

endmodule
