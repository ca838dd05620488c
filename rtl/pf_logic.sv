// ----------------------------------------------------------------------------
// pf_logic.sv   Sequencer and PLL control as one routed block
// ----------------------------------------------------------------------------

`timescale 1ns / 1ns

module pf_logic (
    // Front end, on REF gated by PD
    input  logic       refg,
    input  logic       pd,
    output logic       bias_en,
    output logic       pre,
    output logic       clamp,
    output logic       rdy,

    // PLL, on REF gated by PLLPD and on the divider
    input  logic       pll_refg,
    input  logic       div,
    input  logic       up,
    input  logic       dn,
    input  logic       pllpd,
    output logic [1:0] band,
    output logic       hold,
    output logic       lock,
    output logic       timeout
);

    pf_seq seq (
        .refg    (refg),
        .pd      (pd),
        .bias_en (bias_en),
        .pre     (pre),
        .clamp   (clamp),
        .rdy     (rdy)
    );

    pf_pllctl pllctl (
        .refg    (pll_refg),
        .div     (div),
        .up      (up),
        .dn      (dn),
        .pllpd   (pllpd),
        .band    (band),
        .hold    (hold),
        .lock    (lock),
        .timeout (timeout)
    );

endmodule
