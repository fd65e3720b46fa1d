`timescale 1ns/1ps

module telzero_model_bench;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic overload = 1'b0;
    logic phi_a, phi_b, phi_ra, phi_rb, ready;
    logic switch_a, switch_b;
    real  vinj, vos, held_a, held_b, nulling_a, nulling_b;

    real enable_us, stop_us, clock_stop_us, sample_ns, injected_mv;
    string path;
    integer file;

    sequencer sequencer (.clk, .en, .overload, .guard(1'b0), .phi_a, .phi_b, .phi_ra, .phi_rb, .ready);
    telzero_model model (.phi_a, .phi_b, .phi_ra, .phi_rb, .vinj, .vos, .switch_a, .switch_b,
                         .held_a, .held_b, .nulling_a, .nulling_b);

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "telzero_model_bench: +%s is missing", name);
        return value;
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
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "telzero_model_bench: cannot write %s", path);
        $fdisplay(file, "time vos switch_a switch_b en clk held_a held_b nulling_a nulling_b");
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
            $fdisplay(file, "%.9e %.9e %0d %0d %0d %0d %.9e %.9e %.9e %.9e", $realtime * 1e-9, vos,
                      switch_a, switch_b, en, clk, held_a, held_b, nulling_a, nulling_b);
            if ($realtime >= stop_us * 1e3) begin
                $fclose(file);
                $finish;
            end
            #(sample_ns);
        end
    end

endmodule
