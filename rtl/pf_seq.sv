// ----------------------------------------------------------------------------
// pf_seq.sv   Wake-up sequencer clocked by the gated reference
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pf_seq (
    input  logic refg,
    input  logic pd,
    output logic bias_en,
    output logic pre,
    output logic clamp,
    output logic rdy
);

    // Reference periods from s
    localparam logic [2:0] PRE_END   = 3'd2;
    localparam logic [2:0] CLAMP_END = 3'd3;
    localparam logic [2:0] RDY_AT    = 3'd7;

    logic [1:0] held;
    logic [2:0] count;
    logic [2:0] count_next;
    logic       running_next;

    // PD release synchroniser
    always_ff @(posedge refg or posedge pd) begin
        if (pd)
            held <= 2'b11;
        else
            held <= {held[0], 1'b0};
    end

    assign bias_en      = ~held[1];
    assign running_next = ~held[0];

    // Period counter, frozen at RDY
    assign count_next = (bias_en && count != RDY_AT) ? count + 3'd1 : count;

    always_ff @(posedge refg or posedge pd) begin
        if (pd)
            count <= 3'd0;
        else
            count <= count_next;
    end

    // Registered outputs
    always_ff @(posedge refg or posedge pd) begin
        if (pd) begin
            pre   <= 1'b0;
            clamp <= 1'b1;
            rdy   <= 1'b0;
        end else begin
            pre   <= running_next && count_next < PRE_END;
            clamp <= !(running_next && count_next >= CLAMP_END);
            rdy   <= running_next && count_next == RDY_AT;
        end
    end

endmodule
