`timescale 1ns/1ps

module reset_tb;

    logic clk = 1'bx;
    logic overload = 1'bx;
    logic en;
    wire  phi_a, phi_b, phi_ra, phi_rb, ready;

    sequencer dut (.clk, .en, .overload, .guard(1'b0), .phi_a, .phi_b, .phi_ra, .phi_rb, .ready);

    int unknown;

    // en is driven low only after time zero, so that the RTL's clear sees an edge whatever order
    // the simulator starts its processes in
    initial begin
        #1 en = 1'b0;
        #100;
        unknown = 0;
        if (phi_a !== 1'b0 && phi_a !== 1'b1) unknown++;
        if (phi_b !== 1'b0 && phi_b !== 1'b1) unknown++;
        if (phi_ra !== 1'b0 && phi_ra !== 1'b1) unknown++;
        if (phi_rb !== 1'b0 && phi_rb !== 1'b1) unknown++;
        if (ready !== 1'b0 && ready !== 1'b1) unknown++;
        $display("outputs: phi_a %b phi_b %b phi_ra %b phi_rb %b ready %b", phi_a, phi_b, phi_ra, phi_rb, ready);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
