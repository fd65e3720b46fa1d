`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic en,
    output logic phi_a,
    output logic phi_b,
    output logic phi_ra,
    output logic phi_rb,
    output logic ready
);

    logic       en_meta;
    logic       run;
    logic       reset_req;
    logic [3:0] count;

    // en synchroniser
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            en_meta <= 1'b0;
            run     <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            run     <= en_meta;
        end

    // phase requests; phi_a is also the parity bit, so A always comes first
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            reset_req <= 1'b1;
            phi_a     <= 1'b0;
            phi_b     <= 1'b0;
        end else begin
            reset_req <= !run;
            phi_a     <= run && !phi_a;
            phi_b     <= run && phi_a;
        end

    assign phi_ra = reset_req;
    assign phi_rb = reset_req;

    // ready at the 16th rising edge after the one that samples en high
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            count <= 4'd0;
            ready <= 1'b0;
        end else if (run && !ready) begin
            count <= count + 4'd1;
            ready <= (count == 4'd14);
        end

endmodule
