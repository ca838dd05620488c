// ----------------------------------------------------------------------------
// pf_seq_tb.sv   Self-checking testbench for the wake-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pf_seq_tb;

    localparam real REF_PERIOD  = 50.0;
    localparam real REF_OFFSET  = 0.5;
    localparam real STROBE_AT   = 0.22;
    localparam real TOLERANCE   = 0.01;

    // Timeline in REF rising edges after PD falls
    localparam int  EDGE_S      = 2;
    localparam int  EDGE_PRE    = EDGE_S + 2;
    localparam int  EDGE_CLAMP  = EDGE_S + 1;
    localparam int  EDGE_RDY    = EDGE_S + 3;

    logic ref_clock = 1'b0;
    logic pd        = 1'bx;
    wire  refg;
    wire  bias_en, pre, clamp, rdy;

    int   failures        = 0;
    int   unknown_outputs = 0;
    int   checks          = 0;
    bit   reset_seen      = 0;
    bit   timing_armed    = 0;
    int   seed            = 24001;

    // ------------------------------------------------------------------------
    // Reference and device
    // ------------------------------------------------------------------------

    initial begin
        #(REF_OFFSET);
        forever begin
            ref_clock = 1'b1;
            #(REF_PERIOD / 2);
            ref_clock = 1'b0;
            #(REF_PERIOD / 2);
        end
    end

    // Kit OR2 outside the sequencer
    assign refg = ref_clock | pd;

    pf_seq dut (
        .refg    (refg),
        .pd      (pd),
        .bias_en (bias_en),
        .pre     (pre),
        .clamp   (clamp),
        .rdy     (rdy)
    );

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    int  edges = 0;
    bit  model_bias_en, model_pre, model_clamp, model_rdy;

    always @(posedge ref_clock)
        if (pd === 1'b0 && edges < 1000)
            edges++;

    always @(pd)
        if (pd !== 1'b0)
            edges = 0;

    always_comb begin
        model_bias_en = pd === 1'b0 && edges >= EDGE_S;
        model_pre     = pd === 1'b0 && edges >= EDGE_S && edges < EDGE_PRE;
        model_clamp   = !(pd === 1'b0 && edges >= EDGE_CLAMP);
        model_rdy     = pd === 1'b0 && edges >= EDGE_RDY;
    end

    // ------------------------------------------------------------------------
    // Checkers
    // ------------------------------------------------------------------------

    task automatic expect_bit(input string name, input logic actual, input bit wanted);
        checks++;
        if (actual !== wanted) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %t: %s = %b, expected %b (edges %0d, pd %b)",
                         $realtime, name, actual, wanted, edges, pd);
        end
    endtask

    task automatic expect_time(input string name, input real actual, input real low, input real high);
        checks++;
        if (actual < low - TOLERANCE || actual > high + TOLERANCE) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %t: %s after %0.2f ns, expected %0.2f to %0.2f",
                         $realtime, name, actual, low, high);
        end
    endtask

    task automatic expect_off();
        expect_bit("bias_en", bias_en, 1'b0);
        expect_bit("pre",     pre,     1'b0);
        expect_bit("clamp",   clamp,   1'b1);
        expect_bit("rdy",     rdy,     1'b0);
    endtask

    // Model comparison and unknown count every nanosecond
    initial begin
        #(STROBE_AT);
        forever begin
            if (reset_seen) begin
                unknown_outputs += $isunknown(bias_en) + $isunknown(pre)
                                 + $isunknown(clamp) + $isunknown(rdy);
                expect_bit("bias_en", bias_en, model_bias_en);
                expect_bit("pre",     pre,     model_pre);
                expect_bit("clamp",   clamp,   model_clamp);
                expect_bit("rdy",     rdy,     model_rdy);
            end
            #1;
        end
    end

    // Event times against the timeline
    realtime pd_fall_at, bias_at, pre_at;

    always @(negedge pd) begin
        pd_fall_at   = $realtime;
        timing_armed = reset_seen;
    end

    always @(posedge bias_en)
        if (timing_armed) begin
            bias_at = $realtime;
            expect_time("bias_en rise from PD", bias_at - pd_fall_at, 50.0, 100.0);
        end

    always @(posedge pre)
        pre_at = $realtime;

    always @(negedge pre)
        if (timing_armed && pd === 1'b0) begin
            expect_time("pre rise from s", pre_at - bias_at, 0.0, 0.0);
            expect_time("pre fall from s", $realtime - bias_at, 100.0, 100.0);
        end

    always @(negedge clamp)
        if (timing_armed && pd === 1'b0)
            expect_time("clamp fall from s", $realtime - bias_at, 50.0, 50.0);

    always @(posedge rdy)
        if (timing_armed && pd === 1'b0) begin
            expect_time("rdy rise from s", $realtime - bias_at, 150.0, 150.0);
            expect_time("rdy rise from PD", $realtime - pd_fall_at, 200.0, 250.0);
        end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    // Next REF rising edge at least margin from now
    function automatic realtime next_edge(input real margin);
        real cycles;
        cycles = $ceil(($realtime + margin - REF_OFFSET) / REF_PERIOD);
        return REF_OFFSET + cycles * REF_PERIOD;
    endfunction

    task automatic assert_pd();
        pd = 1'b1;
        #0.1;
        expect_off();
    endtask

    // PD falls lead ns before a REF rising edge and stays low for low_time
    task automatic wake(input real lead, input real low_time, input real idle);
        realtime target;
        target = next_edge(lead + 1.0) - lead;
        #(target - $realtime);
        pd = 1'b0;
        #(low_time);
        assert_pd();
        #(idle);
    endtask

    // Stimulus sits on a 50 ps grid and the strobe off it, to avoid races
    function automatic real on_grid(input real value);
        return $floor(value * 20.0) / 20.0;
    endfunction

    function automatic real random_real(input real low, input real high);
        int unsigned draw;
        draw = $unsigned($random(seed)) % 10000;
        return on_grid(low + (high - low) * draw / 10000.0);
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real lead, s_from_fall;
    real window_start [5];
    real window_end   [5];

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // Reset test from unknown flops
        #(STROBE_AT / 2);
        checks++;
        if (!$isunknown({bias_en, pre, clamp, rdy})) begin
            failures++;
            $display("FAIL outputs known before PD, so the reset test proves nothing");
        end
        #(10.0 - STROBE_AT / 2);
        pd = 1'b1;
        reset_seen = 1;
        #0.1;
        expect_off();
        #300;

        // PD falling at every phase of REF
        for (int step = 1; step < 50; step++)
            wake(step, 600.0, 120.0);

        for (int n = 0; n < 40; n++)
            wake(random_real(0.1, 49.9), 600.0, random_real(10.0, 200.0));

        // PD pulses shorter than the wake
        for (int n = 0; n < 60; n++)
            wake(random_real(0.1, 49.9), random_real(0.5, 440.0), random_real(0.3, 150.0));

        // PD rising in the middle of each phase of the wake
        for (int phase = 0; phase < 5; phase++) begin
            for (int n = 0; n < 8; n++) begin
                lead = (n == 0) ? 2.0 : (n == 1) ? 48.0 : random_real(0.1, 49.9);
                s_from_fall = lead + REF_PERIOD;
                window_start = '{0.0, s_from_fall, s_from_fall + 50.0, s_from_fall + 100.0, s_from_fall + 150.0};
                window_end   = '{s_from_fall, s_from_fall + 50.0, s_from_fall + 100.0, s_from_fall + 150.0, s_from_fall + 250.0};
                wake(lead, on_grid((window_start[phase] + window_end[phase]) / 2.0 + 0.3), 100.0);
            end
        end

        // Long idle, awake and powered down
        wake(2.0, 50000.0, 20000.0);
        wake(48.0, 600.0, 200.0);

        $display("seq_sim: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
