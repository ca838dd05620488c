// ----------------------------------------------------------------------------
// pf_pllctl_cosim.sv   PLL control image for the ngspice co-simulation
// ----------------------------------------------------------------------------

// The kit's delay-gate models set the image's tick to 10 ps. UP and DN
// pulses of 0.28 to 0.53 ns then keep their width, where a 1 ns tick would
// merge them with the REF and DIV edges that they follow.
`timescale 1ns / 10ps

module pf_pllctl_cosim #(
    parameter int WINDOW = 50
) (
    input  logic refg,
    input  logic div,
    input  logic up,
    input  logic dn,
    input  logic pllpd,
    output logic band0,
    output logic band1,
    output logic hold,
    output logic lock,
    output logic timeout
);

    logic [1:0] band;

    pf_pllctl #(
        .WINDOW (WINDOW)
    ) control (
        .refg    (refg),
        .div     (div),
        .up      (up),
        .dn      (dn),
        .pllpd   (pllpd),
        .band    (band),
        .hold    (hold),
        .lock    (lock),
        .timeout (timeout)
    );

    assign band0 = band[0];
    assign band1 = band[1];

    // ========================================================================
    // Delay-gate timing
    // ========================================================================

    // The Makefile defines PF_PLLCTL_SDF as the SDF file's absolute path,
    // because ngspice runs from the bench's own folder and lowercases the
    // image's arguments.
    initial $sdf_annotate(`PF_PLLCTL_SDF, control);

    // Without the Liberty delays the samplers clock with REF and DIV, and
    // every UP or DN pulse reads as an error. The first REFG edge is timed
    // through both chains and the result is printed in the simulator's log.
    initial begin
        realtime edge_at, fine_delay, coarse_delay;
        @(posedge refg) edge_at = $realtime;
        fork
            @(posedge control.ref_fine)   fine_delay   = $realtime - edge_at;
            @(posedge control.ref_coarse) coarse_delay = $realtime - edge_at;
        join
        if (fine_delay > 0.3 && coarse_delay > fine_delay + 0.3)
            $display("pf_pllctl_cosim: sampling %0.3f ns and %0.3f ns behind REFG",
                     fine_delay, coarse_delay);
        else
            $display("pf_pllctl_cosim: ERROR sampling delays not annotated (%0.3f ns, %0.3f ns)",
                     fine_delay, coarse_delay);
    end

endmodule
