// ----------------------------------------------------------------------------
// pf_pllctl.sv   PLL band search, lock detector and time-out
// ----------------------------------------------------------------------------

`timescale 1ns / 1ns

module pf_pllctl #(
    parameter int WINDOW          = 40,
    parameter int PASS_COUNT      = WINDOW,
    parameter int SETTLE          = 3,
    parameter int LOCK_PERIODS    = 16,
    parameter int TIMEOUT_PERIODS = 400
) (
    input  logic       refg,
    input  logic       div,
    input  logic       up,
    input  logic       dn,
    input  logic       pllpd,
    output logic [1:0] band,
    output logic       hold,
    output logic       lock,
    output logic       timeout
);

    // A band passes when it gives at least PASS_COUNT divider edges in WINDOW
    // REF periods. A count is uncertain by one edge, so the pass level lies 1
    // to 2 edges (2 to 4 % at 50) below the ideal count, about half a band step.
    localparam int COUNT_BITS   = $clog2(WINDOW) + 1;

    // Search timeline in REF periods after the wake synchroniser
    localparam int START_HIGH   = 3;
    localparam int END_HIGH     = START_HIGH + WINDOW;
    localparam int START_LOW    = END_HIGH + SETTLE;
    localparam int END_LOW      = START_LOW + WINDOW;

    localparam int STEP_BITS    = $clog2(END_LOW + 1);
    localparam int CLEAN_BITS   = $clog2(LOCK_PERIODS + 1);
    localparam int TIMER_BITS   = $clog2(TIMEOUT_PERIODS + 1);

    // Sampling delays
    logic [1:0]            ref_fine_taps, div_fine_taps;
    logic [3:0]            ref_coarse_taps, div_coarse_taps;
    logic                  ref_fine, ref_coarse, div_fine, div_coarse;

    // Divider side
    logic [TIMER_BITS-1:0] div_count;
    logic [TIMER_BITS-1:0] div_count_next;
    logic [COUNT_BITS-1:0] div_gray;
    logic [1:0]            lock_seen_sync;
    logic [2:0]            mark_sync;
    logic                  ref_quiet;
    logic                  ref_quiet_last;
    logic                  ref_lost;
    logic                  timeout_q;
    logic                  dn_fine, dn_coarse;

    // REF side
    logic [1:0]            held;
    logic                  running;
    logic                  ref_mark;
    logic [1:0]            dn_late;
    logic [1:0]            dn_seen;
    logic                  up_fine, up_coarse;
    logic [1:0]            up_seen;
    logic [COUNT_BITS-1:0] gray_first, gray_second;
    logic [COUNT_BITS-1:0] ref_count;
    logic [COUNT_BITS-1:0] start_count;
    logic [COUNT_BITS-1:0] window_count;
    logic                  band_passes;
    logic [STEP_BITS-1:0]  step;
    logic [1:0]            band_q;
    logic                  hold_q;
    logic [1:0]            closed;
    logic [1:0]            lost_sync;
    logic [CLEAN_BITS-1:0] clean_count;
    logic                  clean, gross;
    logic                  lock_q;
    logic                  lock_seen;

    // ========================================================================
    // Sampling delays
    // ========================================================================

    // Kit delay gates, kept through synthesis and placement. UP is sampled
    // about 1 ns and 2 ns behind REF (with the clock tree's two buffers), DN
    // the same behind DIV. Each sampler has a chain of its own, because the
    // clock tree builder would buffer a tap that feeds both a sampler and the
    // next gate.
    (* keep *) sg13g2_dlygate4sd3_1 ref_fine_delay_0   (.A(refg),              .X(ref_fine_taps[0]));
    (* keep *) sg13g2_dlygate4sd3_1 ref_fine_delay_1   (.A(ref_fine_taps[0]),  .X(ref_fine_taps[1]));
    (* keep *) sg13g2_dlygate4sd1_1 ref_fine_delay_2   (.A(ref_fine_taps[1]),  .X(ref_fine));

    (* keep *) sg13g2_dlygate4sd3_1 ref_coarse_delay_0 (.A(refg),              .X(ref_coarse_taps[0]));
    (* keep *) sg13g2_dlygate4sd3_1 ref_coarse_delay_1 (.A(ref_coarse_taps[0]), .X(ref_coarse_taps[1]));
    (* keep *) sg13g2_dlygate4sd3_1 ref_coarse_delay_2 (.A(ref_coarse_taps[1]), .X(ref_coarse_taps[2]));
    (* keep *) sg13g2_dlygate4sd3_1 ref_coarse_delay_3 (.A(ref_coarse_taps[2]), .X(ref_coarse_taps[3]));
    (* keep *) sg13g2_dlygate4sd3_1 ref_coarse_delay_4 (.A(ref_coarse_taps[3]), .X(ref_coarse));

    (* keep *) sg13g2_dlygate4sd3_1 div_fine_delay_0   (.A(div),               .X(div_fine_taps[0]));
    (* keep *) sg13g2_dlygate4sd3_1 div_fine_delay_1   (.A(div_fine_taps[0]),  .X(div_fine_taps[1]));
    (* keep *) sg13g2_dlygate4sd1_1 div_fine_delay_2   (.A(div_fine_taps[1]),  .X(div_fine));

    (* keep *) sg13g2_dlygate4sd3_1 div_coarse_delay_0 (.A(div),               .X(div_coarse_taps[0]));
    (* keep *) sg13g2_dlygate4sd3_1 div_coarse_delay_1 (.A(div_coarse_taps[0]), .X(div_coarse_taps[1]));
    (* keep *) sg13g2_dlygate4sd3_1 div_coarse_delay_2 (.A(div_coarse_taps[1]), .X(div_coarse_taps[2]));
    (* keep *) sg13g2_dlygate4sd3_1 div_coarse_delay_3 (.A(div_coarse_taps[2]), .X(div_coarse_taps[3]));
    (* keep *) sg13g2_dlygate4sd3_1 div_coarse_delay_4 (.A(div_coarse_taps[3]), .X(div_coarse));

    // ========================================================================
    // Divider side
    // ========================================================================

    // DIV is stopped while PLLPD is high, and its first edge comes a whole
    // divider cycle after PLLPD falls, so these flip-flops leave reset with
    // no synchroniser of their own.

    assign div_count_next = div_count + 1'b1;

    // Edge count and its Gray copy for the search
    always_ff @(posedge div or posedge pllpd) begin
        if (pllpd) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count_next;
            div_gray  <= div_count_next[COUNT_BITS-1:0] ^ (div_count_next[COUNT_BITS-1:0] >> 1);
        end
    end

    // Time-out
    always_ff @(posedge div or posedge pllpd) begin
        if (pllpd) begin
            lock_seen_sync <= 2'b00;
            timeout_q      <= 1'b0;
        end else begin
            lock_seen_sync <= {lock_seen_sync[0], lock_seen};
            if (div_count == TIMER_BITS'(TIMEOUT_PERIODS - 1) && !lock_seen_sync[1])
                timeout_q <= 1'b1;
        end
    end

    // REF-loss check. The REF marker must change in every DIV period, and the
    // flag is stretched to two periods so that the REF side reads it whole.
    always_ff @(posedge div or posedge pllpd) begin
        if (pllpd) begin
            mark_sync      <= 3'b000;
            ref_quiet      <= 1'b1;
            ref_quiet_last <= 1'b1;
        end else begin
            mark_sync      <= {mark_sync[1:0], ref_mark};
            ref_quiet      <= mark_sync[2] == mark_sync[1];
            ref_quiet_last <= ref_quiet;
        end
    end

    assign ref_lost = ref_quiet | ref_quiet_last;

    // DN samplers
    always_ff @(posedge div_fine or posedge pllpd) begin
        if (pllpd)
            dn_fine <= 1'b0;
        else
            dn_fine <= dn;
    end

    always_ff @(posedge div_coarse or posedge pllpd) begin
        if (pllpd)
            dn_coarse <= 1'b0;
        else
            dn_coarse <= dn;
    end

    // ========================================================================
    // REF side
    // ========================================================================

    // PLLPD release synchroniser
    always_ff @(posedge refg or posedge pllpd) begin
        if (pllpd)
            held <= 2'b11;
        else
            held <= {held[0], 1'b0};
    end

    assign running = ~held[1];

    // REF marker on the falling edge, half a period away from a locked DIV edge
    always_ff @(negedge refg or posedge pllpd) begin
        if (pllpd)
            ref_mark <= 1'b0;
        else
            ref_mark <= ~ref_mark;
    end

    // UP samplers
    always_ff @(posedge ref_fine or posedge pllpd) begin
        if (pllpd)
            up_fine <= 1'b0;
        else
            up_fine <= up;
    end

    always_ff @(posedge ref_coarse or posedge pllpd) begin
        if (pllpd)
            up_coarse <= 1'b0;
        else
            up_coarse <= up;
    end

    // DN samples cross on REF's falling edge. A locked DIV edge is then half a
    // period away, and an unlocked one leaves half a period to resolve.
    always_ff @(negedge refg or posedge pllpd) begin
        if (pllpd)
            dn_late <= 2'b00;
        else
            dn_late <= {dn_coarse, dn_fine};
    end

    // Samples of one period, side by side
    always_ff @(posedge refg or posedge pllpd) begin
        if (pllpd) begin
            dn_seen <= 2'b00;
            up_seen <= 2'b00;
        end else begin
            dn_seen <= dn_late;
            up_seen <= {up_coarse, up_fine};
        end
    end

    assign clean = ~up_seen[0] & ~dn_seen[0];
    assign gross =  up_seen[1] |  dn_seen[1];

    // Divider count synchroniser
    always_ff @(posedge refg or posedge pllpd) begin
        if (pllpd) begin
            gray_first  <= '0;
            gray_second <= '0;
        end else begin
            gray_first  <= div_gray;
            gray_second <= gray_first;
        end
    end

    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int bit_index = COUNT_BITS - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
        return binary;
    endfunction

    assign ref_count = gray_to_binary(gray_second);

    assign window_count = ref_count - start_count;
    assign band_passes  = window_count >= COUNT_BITS'(PASS_COUNT);

    // ------------------------------------------------------------------------
    // Band search
    // ------------------------------------------------------------------------

    // Binary search from the high bit. Each step holds a trial code, waits
    // SETTLE periods (two of them the count synchroniser's) and counts for
    // WINDOW periods.
    always_ff @(posedge refg or posedge pllpd) begin
        if (pllpd) begin
            step        <= '0;
            start_count <= '0;
            band_q      <= 2'b10;
            hold_q      <= 1'b1;
        end else if (running && hold_q) begin
            step <= step + 1'b1;

            if (step == STEP_BITS'(START_HIGH) || step == STEP_BITS'(START_LOW))
                start_count <= ref_count;

            if (step == STEP_BITS'(END_HIGH))
                band_q <= {band_passes, 1'b1};

            if (step == STEP_BITS'(END_LOW)) begin
                band_q[0] <= band_passes;
                hold_q    <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Lock detector
    // ------------------------------------------------------------------------

    // Two periods pass after the loop closes before samples count, because
    // the samples in flight were taken with the pump held off.
    always_ff @(posedge refg or posedge pllpd) begin
        if (pllpd) begin
            closed    <= 2'b00;
            lost_sync <= 2'b11;
        end else begin
            closed    <= {closed[0], ~hold_q};
            lost_sync <= {lost_sync[0], ref_lost};
        end
    end

    always_ff @(posedge refg or posedge pllpd) begin
        if (pllpd) begin
            clean_count <= '0;
            lock_q      <= 1'b0;
            lock_seen   <= 1'b0;
        end else begin
            if (!closed[1] || lost_sync[1]) begin
                clean_count <= '0;
                lock_q      <= 1'b0;
            end else if (lock_q) begin
                if (gross) begin
                    clean_count <= '0;
                    lock_q      <= 1'b0;
                end
            end else if (!clean) begin
                clean_count <= '0;
            end else if (clean_count == CLEAN_BITS'(LOCK_PERIODS - 1)) begin
                lock_q      <= 1'b1;
            end else begin
                clean_count <= clean_count + 1'b1;
            end

            if (lock_q)
                lock_seen <= 1'b1;
        end
    end

    // ========================================================================
    // Outputs
    // ========================================================================

    // PLLPD overrides the flip-flops with a gate, as in the sequencer, and the
    // REF-loss flag clears LOCK without waiting for a REF edge.
    assign band    = band_q;
    assign hold    = hold_q | pllpd;
    assign lock    = lock_q & ~ref_lost & ~pllpd;
    assign timeout = timeout_q & ~pllpd;

endmodule
