`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic en,
    input  logic overload,
    input  logic guard,
    output logic phi_a,
    output logic phi_b,
    output logic phi_ra,
    output logic phi_rb,
    output logic ready
);

    logic       en_meta;
    logic       run;
    logic       reset_req;
    logic [1:0] slot;
    logic [1:0] next_slot;
    logic       acquiring;
    logic       long_cycle;
    logic       overload_meta;
    logic       overload_sync;
    logic       caught;
    logic       held;
    logic       flagged;
    logic       stop;
    logic [3:0] count;
    logic       ready_next;
    logic       b_next;
    logic       drop_b;
    logic       armed;
    logic       armed_twice;
    logic       was_cut;
    logic       cut;
    logic       trip;

    // en low or the flag, or the guard's flag in a second phase B cut in a row
    assign flagged = !en || overload;
    assign trip = guard && armed_twice;
    assign stop = flagged || trip;

    // en synchroniser
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            en_meta <= 1'b0;
            run     <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            run     <= en_meta;
        end

    // overload latch
    // caught is set by the flag at once, so no pulse between edges is missed, and falls at the
    // first edge after it; the synchroniser carries it two edges further, so the latch clears on
    // the third rising edge that finds the flag low, 20 to 30 us after it fell.
    always_ff @(posedge clk or posedge stop)
        if (stop)
            caught <= 1'b1;
        else
            caught <= 1'b0;

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            overload_meta <= 1'b0;
            overload_sync <= 1'b0;
        end else begin
            overload_meta <= caught && en_meta;
            overload_sync <= overload_meta;
        end

    assign held = (caught && en_meta) || overload_meta || overload_sync;

    // phase requests. slot is the period of the cycle that starts at an edge: slot 0 is A, the
    // others B. A cycle is A and one B period, but a cycle that starts over the first twelve edges
    // of the count to ready is A and three B periods (long), so that CB's slow loop acquires in
    // three quarters of the time. Every cycle is two or four periods long, so A and B keep their
    // periods' parity and ready rises where it did with plain cycles. A always comes first after
    // en, and A also takes B's periods while the latch is set.
    assign acquiring = !ready && count < 4'd12;
    assign next_slot = !run ? 2'd0 : (slot >= (long_cycle ? 2'd3 : 2'd1)) ? 2'd0 : slot + 2'd1;

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            reset_req  <= 1'b1;
            slot       <= 2'd3;
            long_cycle <= 1'b1;
            phi_a      <= 1'b0;
        end else begin
            reset_req  <= !run;
            slot       <= run ? next_slot : 2'd3;
            if (next_slot == 2'd0)
                long_cycle <= run && acquiring;
            phi_a      <= run && (next_slot == 2'd0 || held);
        end

    // phase-b guard
    // armed for each phase B that starts with ready high, armed_twice when the last phase B was cut
    // too: registers, so that the guard's flag alone times a cut and no edge glitches one. was_cut
    // marks a period that ends armed with phi_b low, a cut phase B, and holds it over phase A for the
    // edge that arms the next phase B.
    assign b_next = run && next_slot != 2'd0 && !held;
    assign ready_next = ready || (en_meta && !held && count == 4'd15);
    assign cut = guard && armed;

    always_ff @(posedge clk or posedge flagged)
        if (flagged) begin
            armed       <= 1'b0;
            armed_twice <= 1'b0;
        end else begin
            armed       <= b_next && ready_next;
            armed_twice <= b_next && ready_next && was_cut;
        end

    always_ff @(posedge clk or negedge en)
        if (!en)
            was_cut <= 1'b0;
        else
            was_cut <= armed && !phi_b;

    // phase b drops at once with a flag or a cut and starts again only with a period
    assign drop_b = stop || cut;

    always_ff @(posedge clk or posedge drop_b)
        if (drop_b)
            phi_b <= 1'b0;
        else
            phi_b <= b_next;

    assign phi_ra = reset_req;
    assign phi_rb = reset_req;

    // ready at the 16th rising edge after the one that samples en high, or after the one that
    // clears the latch; the flag drops it at once
    always_ff @(posedge clk or posedge stop)
        if (stop) begin
            count <= 4'd0;
            ready <= 1'b0;
        end else if (en_meta && !held && !ready) begin
            count <= count + 4'd1;
            ready <= (count == 4'd15);
        end

endmodule
