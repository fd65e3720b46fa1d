`timescale 1ns/1ps

module telzero_model_bench;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic overload = 1'b0;
    logic phi_a, phi_b, phi_ra, phi_rb, ready;
    logic switch_a, switch_b, guard;
    real  vinj, vos, held_a, held_b, nulling_a, nulling_b, out;
    real  command = 0.0;

    real enable_us, stop_us, clock_stop_us, sample_ns, injected_mv;
    string path;
    integer file;

    // out's steps: a ramp each, of step_mv, ending at step_at_us after an edge of step_edge_us
    real step_mv[$], step_at_us[$], step_edge_us[$];

    sequencer sequencer (.clk, .en, .overload, .guard, .phi_a, .phi_b, .phi_ra, .phi_rb, .ready);
    telzero_model model (.phi_a, .phi_b, .phi_ra, .phi_rb, .vinj, .command, .vos, .switch_a, .switch_b,
                         .held_a, .held_b, .nulling_a, .nulling_b, .out, .guard);

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "telzero_model_bench: +%s is missing", name);
        return value;
    endfunction

    // a comma-separated list of numbers into parsed, empty when the plusarg is absent
    real parsed[$];

    task automatic numbers(input string name);
        string text;
        real value;
        int start;
        parsed = {};
        if (!$value$plusargs({name, "=%s"}, text))
            return;
        start = 0;
        for (int place = 0; place <= text.len(); place++)
            if (place == text.len() || text[place] == ",") begin
                if ($sscanf(text.substr(start, place - 1), "%f", value) != 1)
                    $fatal(1, "telzero_model_bench: +%s=%s is not a list of numbers", name, text);
                parsed.push_back(value);
                start = place + 1;
            end
    endtask

    function automatic real commanded(input real moment);
        real level, share;
        level = 0.0;
        foreach (step_mv[k]) begin
            share = step_edge_us[k] > 0 ? (moment - (step_at_us[k] - step_edge_us[k]) * 1e3) / (step_edge_us[k] * 1e3)
                                        : (moment >= step_at_us[k] * 1e3 ? 1.0 : 0.0);
            level += step_mv[k] * 1e-3 * (share < 0 ? 0.0 : share > 1 ? 1.0 : share);
        end
        return level;
    endfunction

    initial begin
        injected_mv = need("injected_mv");
        enable_us = need("enable_us");
        stop_us = need("stop_us");
        sample_ns = need("sample_ns");
        // a clock that never stops unless asked
        if (!$value$plusargs("clock_stop_us=%f", clock_stop_us))
            clock_stop_us = 1e9;
        if (!$value$plusargs("table=%s", path))
            $fatal(1, "telzero_model_bench: +table is missing");
        vinj = injected_mv * 1e-3;
        numbers("step_mv");
        step_mv = parsed;
        numbers("step_at_us");
        step_at_us = parsed;
        numbers("step_edge_us");
        step_edge_us = parsed;
        if (step_at_us.size() != step_mv.size() || step_edge_us.size() != step_mv.size())
            $fatal(1, "telzero_model_bench: +step_mv, +step_at_us and +step_edge_us differ in length");
        foreach (step_edge_us[k])
            if (step_edge_us[k] < 0)
                $fatal(1, "telzero_model_bench: a step's edge is negative");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "telzero_model_bench: cannot write %s", path);
        $fdisplay(file, "time vos switch_a switch_b en clk held_a held_b nulling_a nulling_b command out guard ready");
    end

    // out's command, every nanosecond once a step is asked for
    initial begin
        #0.5;
        if (step_mv.size() > 0)
            forever begin
                command = commanded($realtime);
                #1;
            end
    end

    // clock
    initial begin
        #5000;
        while ($realtime < clock_stop_us * 1e3) begin
            clk = 1'b1;
            #5000;
            clk = 1'b0;
            #5000;
        end
    end

    initial begin
        #(enable_us * 1e3);
        en = 1'b1;
    end

    // table
    initial begin
        #1;
        forever begin
            $fdisplay(file, "%.9e %.9e %0d %0d %0d %0d %.9e %.9e %.9e %.9e %.9e %.9e %0d %0d", $realtime * 1e-9, vos,
                      switch_a, switch_b, en, clk, held_a, held_b, nulling_a, nulling_b, command, out, guard === 1'b1,
                      ready === 1'b1);
            if ($realtime >= stop_us * 1e3) begin
                $fclose(file);
                $finish;
            end
            #(sample_ns);
        end
    end

endmodule
