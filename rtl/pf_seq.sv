// ----------------------------------------------------------------------------
// pf_seq.sv   Wake-up sequencer clocked by the gated reference
// ----------------------------------------------------------------------------

// A 1 ns precision keeps ngspice's small step rejections inside one Verilog
// tick, where a 1 ps one made the co-simulation report time reversal.
`timescale 1ns / 1ns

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
    localparam logic [2:0] CLAMP_END = 3'd1;
    localparam logic [2:0] RDY_AT    = 3'd3;

    logic [1:0] held;
    logic       enabled;
    logic       pre_q;
    logic       clamp_q;
    logic       rdy_q;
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

    assign enabled      = ~held[1];
    assign running_next = ~held[0];

    // Period counter, frozen at RDY
    assign count_next = (enabled && count != RDY_AT) ? count + 3'd1 : count;

    always_ff @(posedge refg or posedge pd) begin
        if (pd)
            count <= 3'd0;
        else
            count <= count_next;
    end

    // Registered outputs
    always_ff @(posedge refg or posedge pd) begin
        if (pd) begin
            pre_q   <= 1'b0;
            clamp_q <= 1'b1;
            rdy_q   <= 1'b0;
        end else begin
            pre_q   <= running_next && count_next < PRE_END;
            clamp_q <= !(running_next && count_next >= CLAMP_END);
            rdy_q   <= running_next && count_next == RDY_AT;
        end
    end

    // PD overrides every output with a gate. During a fast supply ramp the
    // flip-flops cannot yet hold their reset, and RDY rose to 0.42 V at ss_cold.
    assign bias_en = enabled & ~pd;
    assign pre     = pre_q   & ~pd;
    assign clamp   = clamp_q | pd;
    assign rdy     = rdy_q   & ~pd;

endmodule
