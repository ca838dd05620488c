// ----------------------------------------------------------------------------
// pf_pllctl_tb.sv   Self-checking testbench for the PLL control logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pf_pllctl_tb;

    // Reference and VCO, times in ns and frequencies in GHz. Bands lie 5 %
    // apart and each tunes 8 % over the VTUNE window.
    localparam real REF_PERIOD    = 50.0;
    localparam real F_REF         = 0.02;
    localparam real BAND_STEP     = 0.05;
    localparam real TUNE_SLOPE    = 0.04 / 0.35;
    localparam real VTUNE_PRESET  = 0.60;
    localparam real VTUNE_LOW     = 0.25;
    localparam real VTUNE_HIGH    = 0.95;
    localparam real VDD           = 1.20;
    localparam real DIV_HIGH      = 5.0;
    localparam real VCO_START     = 20.0;

    // Pump and filter for a 1 MHz crossover with its zero at a quarter of it
    localparam real ICP           = 20.0e-6;
    localparam real LOOP_R        = 137.0e3;
    localparam real LOOP_C        = 4.6e-12;
    localparam real LOOP_C2       = 0.23e-12;
    localparam real SETTLE_STEP   = 2.0;

    // Limits
    localparam real SEARCH_LIMIT  = 4500.0;
    localparam real LOCK_LIMIT    = 10000.0;
    localparam real LOSS_LIMIT    = 300.0;
    localparam int  LOCK_PERIODS  = 16;
    localparam int  DIV_TIMEOUT   = 400;
    localparam real STROBE_AT     = 0.37;

    logic       ref_free        = 1'b0;
    logic       ref_running     = 1'b1;
    logic       ref_parked      = 1'b0;
    logic       ref_clock;
    logic       pllpd           = 1'bx;
    logic       div             = 1'b0;
    logic       up              = 1'b0;
    logic       dn              = 1'b0;
    wire        refg;
    wire  [1:0] band;
    wire        hold, lock, timeout;

    int         failures        = 0;
    int         unknown_outputs = 0;
    int         checks          = 0;
    bit         reset_seen      = 0;
    int         seed            = 31007;
    string      corner          = "typ";
    string      sdf_path;
    real        reset_delay     = 0.40;

    // ------------------------------------------------------------------------
    // Reference and device
    // ------------------------------------------------------------------------

    initial begin
        forever begin
            #(REF_PERIOD / 2) ref_free = 1'b1;
            #(REF_PERIOD / 2) ref_free = 1'b0;
        end
    end

    assign ref_clock = ref_running ? ref_free : ref_parked;

    // Kit OR2 outside the block
    assign refg = ref_clock | pllpd;

    pf_pllctl dut (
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

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_path))
            $fatal(1, "pll_sim: no +sdf file for the delay gates");
        void'($value$plusargs("corner=%s", corner));
        void'($value$plusargs("reset_ns=%f", reset_delay));
        $sdf_annotate(sdf_path, dut);
    end

    // ------------------------------------------------------------------------
    // Loop model
    // ------------------------------------------------------------------------

    // HOLD drives the pump's power-down, which also holds the PFD in reset
    wire  pfd_off = hold !== 1'b0;

    int   divide_by     = 122;
    real  band_freq [4] = '{2.44, 2.44, 2.44, 2.44};
    real  leak          = 0.0;
    real  phase         = 0.0;
    real  vtune         = VTUNE_PRESET;
    real  vfilter       = VTUNE_PRESET;
    real  last_update   = 0.0;
    bit   vco_on        = 0;
    int   model_band    = 2;
    bit   model_open    = 1;
    real  model_pump    = 0.0;
    event replan;

    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : value > high ? high : value;
    endfunction

    function automatic real vco_freq();
        return band_freq[model_band] * (1.0 + TUNE_SLOPE * (vtune - VTUNE_PRESET));
    endfunction

    // Filter charge and the VCO's phase brought up to now. The pump current
    // is constant between updates, so the charge on both capacitors ramps
    // and the voltage across R settles exponentially.
    task automatic advance();
        real span, current, total, share, tau, across, settled, mean, mean_next;
        real across_next, vtune_area;
        span = $realtime - last_update;
        last_update = $realtime;
        if (!vco_on || span <= 0.0)
            return;
        if (model_open) begin
            vtune   = VTUNE_PRESET;
            vfilter = VTUNE_PRESET;
            phase  += vco_freq() * span;
            return;
        end

        current     = model_pump + leak;
        total       = LOOP_C + LOOP_C2;
        share       = LOOP_C / total;
        tau         = LOOP_R * LOOP_C * LOOP_C2 / total * 1.0e9;
        mean        = (LOOP_C * vfilter + LOOP_C2 * vtune) / total;
        across      = vtune - vfilter;
        settled     = current * LOOP_R * share;
        mean_next   = mean + current * span * 1.0e-9 / total;
        across_next = settled + (across - settled) * $exp(-span / tau);
        vtune_area  = 0.5 * (mean + mean_next) * span
                    + share * (settled * span + (across - settled) * tau * (1.0 - $exp(-span / tau)));
        phase      += band_freq[model_band] * (span + TUNE_SLOPE * (vtune_area - VTUNE_PRESET * span));

        // The pump cannot drive VTUNE past the rails
        vtune   = clamp(mean_next + share * across_next, 0.0, VDD);
        vfilter = clamp(mean_next - (1.0 - share) * across_next, 0.0, VDD);
    endtask

    function automatic bit settling();
        return !model_open && (model_pump != 0.0
               || $abs(vtune - vfilter - leak * LOOP_R * LOOP_C / (LOOP_C + LOOP_C2)) > 1.0e-4);
    endfunction

    always @(band or hold or up or dn) begin
        advance();
        model_band = $isunknown(band) ? 2 : band;
        model_open = pfd_off;
        model_pump = model_open ? 0.0 : ICP * (real'(up) - real'(dn));
        -> replan;
    end

    // Divider edges, planned again whenever the pump switches, and in short
    // steps while the filter settles
    initial begin
        real wait_for, freq;
        forever begin
            if (!vco_on)
                @(posedge vco_on);
            advance();
            freq = vco_freq();
            wait_for = (divide_by - phase) / freq;
            if (wait_for < 0.0)
                wait_for = 0.0;
            if (settling() && wait_for > SETTLE_STEP)
                wait_for = SETTLE_STEP;
            fork
                #(wait_for);
                @(replan);
                @(negedge vco_on);
            join_any
            disable fork;
            advance();
            if (vco_on && phase >= divide_by - 0.002 * freq) begin
                phase -= divide_by;
                div = 1'b1;
                div <= #(DIV_HIGH / freq) 1'b0;
            end
        end
    end

    task automatic start_vco();
        last_update = $realtime;
        phase       = 0.0;
        vtune       = VTUNE_PRESET;
        vfilter     = VTUNE_PRESET;
        vco_on      = 1;
    endtask

    task automatic stop_vco();
        vco_on    = 0;
        div       = 1'b0;
        phase     = 0.0;
        vtune     = VTUNE_PRESET;
        vfilter   = VTUNE_PRESET;
    endtask

    // PFD with reset delay
    always @(posedge refg)
        if (!pfd_off)
            up = 1'b1;

    always @(posedge div)
        if (!pfd_off)
            dn = 1'b1;

    always @(posedge up or posedge dn)
        if (up && dn) begin
            up <= #(reset_delay) 1'b0;
            dn <= #(reset_delay) 1'b0;
        end

    always @(posedge pfd_off) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    realtime wake_at, hold_fell_at, lock_rose_at, timeout_rose_at;
    realtime div_edge_at [DIV_TIMEOUT + 1];
    int      div_edges;
    int      band_at_close;
    int      lock_falls;
    int      band_moves;
    real     search_worst = 0.0;
    real     lock_worst   = 0.0;
    real     fine_delay   = 0.0;
    real     coarse_delay = 0.0;

    task automatic clear_monitors();
        wake_at         = $realtime;
        hold_fell_at    = -1.0;
        lock_rose_at    = -1.0;
        timeout_rose_at = -1.0;
        div_edges       = 0;
        band_at_close   = -1;
        lock_falls      = 0;
        band_moves      = 0;
    endtask

    // BAND is read just after HOLD falls, as both leave the same flip-flops
    always @(negedge hold)
        if (pllpd === 1'b0 && hold_fell_at < 0.0) begin
            hold_fell_at  = $realtime;
            #0.01 band_at_close = band;
        end

    always @(band)
        if (pllpd === 1'b0 && hold_fell_at > 0.0 && $realtime > hold_fell_at)
            band_moves++;

    always @(posedge lock)
        if (pllpd === 1'b0 && lock_rose_at < 0.0)
            lock_rose_at = $realtime;

    always @(negedge lock)
        if (pllpd === 1'b0)
            lock_falls++;

    always @(posedge timeout)
        if (pllpd === 1'b0 && timeout_rose_at < 0.0)
            timeout_rose_at = $realtime;

    always @(posedge div)
        if (pllpd === 1'b0) begin
            div_edges++;
            if (div_edges <= DIV_TIMEOUT)
                div_edge_at[div_edges] = $realtime;
        end

    // Sampling delays as annotated, read on the first wake
    initial begin
        realtime edge_at;
        wait (pllpd === 1'b0);
        @(posedge refg) edge_at = $realtime;
        @(posedge dut.ref_fine) fine_delay = $realtime - edge_at;
        @(posedge dut.ref_coarse) coarse_delay = $realtime - edge_at;
        expect_true(fine_delay > 0.3 && coarse_delay > fine_delay + 0.3,
                    "sampling delays not annotated");
        $display("pll_sim %s: sampling %0.3f ns and %0.3f ns behind REF, PFD reset %0.2f ns",
                 corner, fine_delay, coarse_delay, reset_delay);
    end

    // Unknown outputs from the first PLLPD on
    initial begin
        #(STROBE_AT);
        forever begin
            if (reset_seen)
                unknown_outputs += $isunknown(band) + $isunknown(hold)
                                 + $isunknown(lock) + $isunknown(timeout);
            #1;
        end
    end

    // ------------------------------------------------------------------------
    // Checkers
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("FAIL %s %t: %s", corner, $realtime, message);
    endtask

    task automatic expect_true(input bit condition, input string message);
        checks++;
        if (!condition)
            fail(message);
    endtask

    task automatic expect_off();
        expect_true(band === 2'b10 && hold === 1'b1 && lock === 1'b0 && timeout === 1'b0,
                    $sformatf("outputs in power-down band %b hold %b lock %b timeout %b",
                              band, hold, lock, timeout));
    endtask

    // ------------------------------------------------------------------------
    // Reference lock detector
    // ------------------------------------------------------------------------

    // Each PFD reset ends one period, judged by its longer pulse against the
    // sampling delays. A pulse within MARGIN of a delay may read either way.
    localparam real MARGIN = 0.03;

    realtime up_rose_at, dn_rose_at;
    realtime upset_at     = -1.0e9;
    realtime gross_at     = -1.0;
    realtime ref_moved_at = -1.0e9;
    int      possible_run = 0;
    int      sure_run     = 0;
    bit      late_seen    = 0;

    always @(posedge up)
        up_rose_at = $realtime;

    always @(posedge dn)
        dn_rose_at = $realtime;

    always @(ref_running)
        ref_moved_at = $realtime;

    always @(posedge pfd_off) begin
        possible_run = 0;
        sure_run     = 0;
        late_seen    = 0;
        gross_at     = -1.0;
    end

    always @(negedge up)
        if (!pfd_off && pllpd === 1'b0) begin
            real longest;
            longest = $realtime - (up_rose_at < dn_rose_at ? up_rose_at : dn_rose_at);
            possible_run = longest > fine_delay + MARGIN ? 0 : possible_run + 1;
            sure_run     = longest < fine_delay - MARGIN ? sure_run + 1 : 0;
            if (longest > coarse_delay - MARGIN)
                upset_at = $realtime;

            // LOCK must fall within three periods of a surely gross one
            if (gross_at > 0.0 && $realtime - gross_at > 3.0 * REF_PERIOD) begin
                expect_true(lock === 1'b0, "LOCK held after an error above the upper threshold");
                gross_at = -1.0;
            end
            if (longest > coarse_delay + MARGIN && lock === 1'b1 && gross_at < 0.0)
                gross_at = $realtime;

            // and rise within the samplers' two-period pipeline and two more
            if (sure_run > LOCK_PERIODS + 4 && lock === 1'b0 && !late_seen
                    && ref_running && $realtime - ref_moved_at > 20.0 * REF_PERIOD) begin
                late_seen = 1;
                fail($sformatf("LOCK low after %0d clean periods", sure_run));
            end
        end

    // LOCK rises only after 16 clean periods, with the one in the pipeline
    always @(posedge lock)
        if (pllpd === 1'b0)
            expect_true(possible_run >= LOCK_PERIODS + 1,
                        $sformatf("LOCK after %0d clean periods", possible_run));

    // and falls only for an error above the upper threshold or a stopped REF
    always @(negedge lock)
        if (pllpd === 1'b0)
            expect_true($realtime - upset_at < 3.0 * REF_PERIOD
                        || $realtime - ref_moved_at < 1000.0,
                        "LOCK fell with no cause");

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    function automatic real random_real(input real low, input real high);
        int unsigned draw;
        draw = $unsigned($random(seed)) % 10000;
        return low + (high - low) * draw / 10000.0;
    endfunction

    // Bands BAND_STEP apart, the named band offset from the channel
    task automatic set_channel(input int channel, input int right_band, input real offset);
        real right_freq;
        divide_by  = 120 + channel;
        right_freq = divide_by * F_REF * (1.0 + offset);
        for (int code = 0; code < 4; code++)
            band_freq[code] = right_freq * (1.0 + BAND_STEP) ** (right_band - code);
    endtask

    task automatic power_down(input real length);
        pllpd = 1'b1;
        stop_vco();
        leak  = 0.0;
        #0.1;
        expect_off();
        #(length - 0.1);
    endtask

    // PLLPD falls at a random REF phase
    task automatic wake();
        #(random_real(0.5, REF_PERIOD));
        clear_monitors();
        pllpd = 1'b0;
        fork
            begin
                #(VCO_START);
                if (pllpd === 1'b0)
                    start_vco();
            end
        join_none
    endtask

    task automatic wait_lock(input string name);
        realtime limit;
        limit = wake_at + LOCK_LIMIT + 1000.0;
        while (lock !== 1'b1 && $realtime < limit)
            #10;
        expect_true(lock === 1'b1, {name, ": no LOCK"});
    endtask

    // Static phase error from a filter leak, positive with the divider leading
    task automatic set_error(input real error);
        leak = error * ICP / REF_PERIOD;
    endtask

    task automatic check_search(input string name, input int want_band, input int other_band);
        real search_time, lock_time;
        search_time = hold_fell_at - wake_at;
        lock_time   = lock_rose_at - wake_at;
        expect_true(hold_fell_at > 0.0 && search_time <= SEARCH_LIMIT,
                    $sformatf("%s: search took %0.1f ns", name, search_time));
        expect_true(band_at_close == want_band || band_at_close == other_band,
                    $sformatf("%s: search chose band %0d", name, band_at_close));
        expect_true(lock_rose_at > 0.0 && lock_time <= LOCK_LIMIT,
                    $sformatf("%s: LOCK after %0.1f ns", name, lock_time));
        if (hold_fell_at > 0.0 && search_time > search_worst)
            search_worst = search_time;
        if (lock_rose_at > 0.0 && lock_time > lock_worst)
            lock_worst = lock_time;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // Lock with the channel in a given band, held past the time-out
    task automatic lock_case(input int channel, input int right_band, input real offset,
                             input int other_band);
        string name;
        name = $sformatf("band %0d, CH %0d, offset %0.1f %%", right_band, channel, 100.0 * offset);
        power_down(500.0);
        set_channel(channel, right_band, offset);
        wake();
        #(DIV_TIMEOUT * REF_PERIOD * 1.08);
        advance();
        check_search(name, right_band, other_band);
        expect_true(lock === 1'b1 && lock_falls == 0, {name, ": LOCK not held"});
        expect_true(timeout === 1'b0, {name, ": TIMEOUT with LOCK"});
        expect_true(band_moves == 0, {name, ": BAND moved with the loop closed"});
        expect_true(vtune > VTUNE_LOW && vtune < VTUNE_HIGH,
                    $sformatf("%s: VTUNE %0.3f V outside its window", name, vtune));
        $display("pll_sim %s: %s: band %0d, HOLD low at %0.2f us, LOCK at %0.2f us, VTUNE %0.3f V",
                 corner, name, band_at_close, (hold_fell_at - wake_at) / 1000.0,
                 (lock_rose_at - wake_at) / 1000.0, vtune);
    endtask

    // Static phase error between the two thresholds holds LOCK, above the
    // upper one drops it, and LOCK returns only below the lower one
    task automatic error_case(input bit leading);
        string name;
        real   middle, beyond;
        name   = leading ? "divider leading" : "divider lagging";
        middle = (fine_delay + coarse_delay) / 2.0 - reset_delay;
        beyond = coarse_delay + (coarse_delay - fine_delay) / 2.0 - reset_delay;
        if (!leading) begin
            middle = -middle;
            beyond = -beyond;
        end

        power_down(500.0);
        set_channel(2, 1, 0.0);
        wake();
        wait_lock(name);
        #2000;

        lock_falls = 0;
        set_error(middle);
        #4000;
        expect_true(lock === 1'b1 && lock_falls == 0, {name, ": LOCK lost between thresholds"});

        set_error(beyond);
        #4000;
        expect_true(lock === 1'b0 && lock_falls == 1, {name, ": LOCK held above the upper threshold"});

        lock_rose_at = -1.0;
        set_error(middle);
        #4000;
        expect_true(lock === 1'b0 && lock_rose_at < 0.0, {name, ": LOCK back between thresholds"});

        set_error(0.0);
        #4000;
        expect_true(lock === 1'b1, {name, ": LOCK not back without error"});
    endtask

    // REF stops while locked, then returns
    task automatic ref_stop_case(input bit level);
        string   name;
        realtime stopped_at;
        name = level ? "REF stopped high" : "REF stopped low";
        power_down(500.0);
        set_channel(1, 3, -0.01);
        wake();
        wait_lock(name);
        #1000;

        if (level)
            @(posedge ref_free);
        else
            @(negedge ref_free);
        stopped_at  = $realtime;
        ref_parked  = level;
        ref_running = 1'b0;
        #(LOSS_LIMIT);
        expect_true(lock === 1'b0, $sformatf("%s: LOCK still high %0.0f ns after", name, LOSS_LIMIT));
        #3000;
        expect_true(lock === 1'b0 && timeout === 1'b0, {name, ": LOCK or TIMEOUT while stopped"});

        if (level)
            wait (ref_free === 1'b1);
        else
            wait (ref_free === 1'b0);
        lock_rose_at = -1.0;
        ref_running  = 1'b1;
        #(LOCK_PERIODS * REF_PERIOD);
        expect_true(lock_rose_at < 0.0, {name, ": LOCK back within 16 periods"});
        #(stopped_at + DIV_TIMEOUT * REF_PERIOD - $realtime);
        expect_true(timeout === 1'b0, {name, ": TIMEOUT after LOCK had risen"});
    endtask

    // TIMEOUT on the 400th divider edge with no lock, LOCK low throughout
    task automatic timeout_case(input string name, input int right_band, input real offset,
                                input int ref_state);
        real rise_time;
        power_down(500.0);
        set_channel(3, right_band, offset);
        if (ref_state >= 0) begin
            ref_parked  = ref_state[0];
            ref_running = 1'b0;
        end
        wake();
        #(DIV_TIMEOUT * REF_PERIOD * 1.15);
        expect_true(lock_rose_at < 0.0 && lock === 1'b0, {name, ": LOCK rose"});
        expect_true(timeout === 1'b1 && div_edges >= DIV_TIMEOUT,
                    $sformatf("%s: TIMEOUT %b after %0d divider edges", name, timeout, div_edges));
        if (div_edges >= DIV_TIMEOUT)
            expect_true(timeout_rose_at >= div_edge_at[DIV_TIMEOUT]
                        && timeout_rose_at - div_edge_at[DIV_TIMEOUT] < 1.0,
                        $sformatf("%s: TIMEOUT at %0.1f ns, 400th divider edge at %0.1f ns",
                                  name, timeout_rose_at - wake_at, div_edge_at[DIV_TIMEOUT] - wake_at));
        // With the divider at 20 MHz that is 20 us
        rise_time = timeout_rose_at - wake_at;
        if ($abs(band_freq[2] - divide_by * F_REF) < 1.0e-9)
            expect_true(rise_time > 19900.0 && rise_time < 20200.0,
                        $sformatf("%s: TIMEOUT at %0.1f ns", name, rise_time));
        $display("pll_sim %s: %s, TIMEOUT %0.2f us after PLLPD fell", corner, name, rise_time / 1000.0);
        ref_running = 1'b1;
    endtask

    // PLLPD raised during the search, then while locked
    task automatic power_down_case();
        power_down(500.0);
        set_channel(0, 0, 0.005);
        wake();
        #(random_real(300.0, 5000.0));
        pllpd = 1'b1;
        stop_vco();
        #0.05;
        expect_off();

        #(random_real(50.0, 500.0));
        wake();
        wait_lock("wake after a short PLLPD");
        #(random_real(100.0, 2000.0));
        pllpd = 1'b1;
        stop_vco();
        #0.05;
        expect_true(lock === 1'b0, "LOCK not cleared at once by PLLPD");
        #1;
        expect_off();
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // Reset test from unknown flip-flops
        #(STROBE_AT / 2);
        checks++;
        if (!$isunknown({band, hold, lock, timeout})) begin
            failures++;
            $display("FAIL outputs known before PLLPD, so the reset test proves nothing");
        end
        #(10.0 - STROBE_AT / 2);
        pllpd      = 1'b1;
        reset_seen = 1;
        #0.1;
        expect_off();
        #300;

        // Lock from each band, in the middle of the band's certain range
        lock_case(0, 0, -0.015, 0);
        lock_case(1, 1,  0.000, 1);
        lock_case(2, 2,  0.005, 2);
        lock_case(3, 3, -0.008, 2);

        // Channel near the middle between two bands, either may serve
        lock_case(2, 1,  0.020, 2);
        lock_case(0, 2, -0.030, 1);

        error_case(1);
        error_case(0);

        ref_stop_case(1);
        ref_stop_case(0);

        power_down_case();

        // VCO far too fast at every band, REF parked low, REF parked high
        timeout_case("no band reaches", 3, 0.15, -1);
        timeout_case("REF parked low", 2, 0.0, 0);
        timeout_case("REF parked high", 2, 0.0, 1);

        power_down(500.0);

        $display("pll_sim %s: %0d checks", corner, checks);
        $display("search_us = %0.3f", search_worst / 1000.0);
        $display("lock_us = %0.3f", lock_worst / 1000.0);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
