// Trim controller bench

`timescale 1ns/1ps

module ctrl_bench;

    localparam int  WAIT         = 20;
    localparam real PERIOD       = 100.0;
    localparam real THRESHOLD    = 1.20125;
    localparam int  HOLD         = 4;
    localparam int  MID          = 16;

    // The tester's compare lags VREF by a little over a clock, so that it changes between
    // clock edges.
    localparam real CMP_DELAY = 137.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       phase = 1'b0;
    logic       cmp;
    logic [9:0] stored = {5'b01101, 5'b10110};
    logic [4:0] code;
    logic [4:0] tccode;
    logic [9:0] fuse;
    logic       done;

    real        temp_c = 27.0;
    real        vdd = 3.3;
    real        offset = 0.0;
    real        threshold = THRESHOLD;

    // TC threshold of the bench, set from the model's table
    // Each case shifts VREF by an offset, so the value only has to fall between two TC codes.
    real        tc_threshold;
    real        vref;

    logic [4:0] probe_code = 5'd0;
    logic [4:0] probe_tccode = 5'd0;
    real        probe_vref;
    real        level [32][32];

    // Expected state of the controller
    bit         gain_held = 0;
    bit         tc_held = 0;
    logic [4:0] gain_result = 5'd0;
    logic [4:0] tc_result = 5'd0;
    logic [9:0] fuse_expected = 10'd0;
    logic       done_expected = 1'b0;

    int          failures = 0;
    logic [31:0] checked_gain = '0;
    logic [31:0] checked_tc = '0;

    always #(PERIOD / 2) clk = ~clk;

    trim_ctrl #(.WAIT(WAIT)) controller (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .phase  (phase),
        .cmp    (cmp),
        .stored (stored),
        .code   (code),
        .tccode (tccode),
        .fuse   (fuse),
        .done   (done)
    );

    heron_trim_model macro (
        .temp_c (temp_c),
        .vdd    (vdd),
        .code   (code),
        .tccode (tccode),
        .offset (offset),
        .vref   (vref)
    );

    // Sweep a second copy of the model to tabulate VREF by both codes
    heron_trim_model probe (
        .temp_c (temp_c),
        .vdd    (vdd),
        .code   (probe_code),
        .tccode (probe_tccode),
        .offset (0.0),
        .vref   (probe_vref)
    );

    // Model the tester's compare
    assign #(CMP_DELAY) cmp = (vref > threshold);

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endfunction

    function automatic string kind_name(input bit tc);
        return tc ? "TC" : "gain";
    endfunction

    // Look up VREF by the searched code and the code that the search holds
    // A TC search holds the gain code at 16, and a gain search holds tccode.
    function automatic real vref_at(input bit tc, input int searched, input int other);
        return tc ? level[searched][other] : level[other][searched];
    endfunction

    // Offset that puts the threshold half a step above the target code
    function automatic real offset_for(input bit tc, input int target, input int other);
        real limit;
        limit = tc ? tc_threshold : THRESHOLD;
        if (target == 31)
            return limit - vref_at(tc, 31, other) - (vref_at(tc, 31, other) - vref_at(tc, 30, other)) / 2.0;
        return limit - (vref_at(tc, target, other) + vref_at(tc, target + 1, other)) / 2.0;
    endfunction

    // Offset that puts every code of a search above its threshold
    function automatic real offset_none_below(input bit tc, input int other);
        real limit;
        limit = tc ? tc_threshold : THRESHOLD;
        return limit - vref_at(tc, 0, other) + (vref_at(tc, 1, other) - vref_at(tc, 0, other)) / 2.0;
    endfunction

    // Expected outputs outside a search
    function automatic logic [4:0] code_expected();
        return gain_held ? gain_result : stored[4:0];
    endfunction

    function automatic logic [4:0] tccode_expected();
        return tc_held ? tc_result : stored[9:5];
    endfunction

    function automatic logic [20:0] outputs();
        return {code, tccode, fuse, done};
    endfunction

    // Count clock edges from the start rise to the negative edge n of a search
    // An edge that coincides with the rise counts.
    function automatic int edges(input int n, input real skew);
        return (skew > 0.0) ? n : n + 1;
    endfunction

    // Check that the outputs hold their expected values for a few clocks
    task automatic expect_steady(input string what);
        logic [20:0] want;
        bit          bad = 0;
        repeat (HOLD) begin
            @(negedge clk);
            want = {code_expected(), tccode_expected(), fuse_expected, done_expected};
            if (outputs() !== want)
                bad = 1;
        end
        if (bad)
            fail($sformatf("%s: outputs moved (code %b tccode %b fuse %b done %b, expected %b %b %b %b)",
                           what, code, tccode, fuse, done, code_expected(), tccode_expected(),
                           fuse_expected, done_expected));
    endtask

    // Run one search and check it clock by clock
    // The start rise is placed skew ns from a clock edge, and phase is set two clocks before.
    // Behind the two-flop synchroniser the first trial appears two edges after the first edge
    // that sees start high. A rise on the edge itself may be taken at that edge or at the next.
    // With flip set, phase is inverted at the falling edge after the first edge that sees start
    // high, before the search has begun. The controller must keep the phase that it sampled
    // with start.
    task automatic search(input bit tc, input int target, input real shift, input real skew,
                          input bit flip, input string what);
        logic [4:0]  trials [5];
        logic [4:0]  trial;
        logic [4:0]  bit_mask;
        logic [4:0]  other;
        logic [4:0]  other_fuse;
        logic [20:0] old_outputs;
        logic [20:0] first_outputs;
        logic [4:0]  searched_code;
        logic [4:0]  held_code;
        logic [4:0]  own_fuse;
        logic [4:0]  kept_fuse;
        string       allowed;
        int          first;
        int          earliest;
        int          latest;
        int          step;
        int          n;
        bit          early;
        bit          bad_trial;
        bit          bad_held;
        bit          bad_quiet;

        // Apply the offset and work out the trial codes that the search must show
        other      = tc ? 5'(MID) : tccode_expected();
        other_fuse = tc ? fuse_expected[4:0] : fuse_expected[9:5];
        offset     = shift;
        threshold  = tc ? tc_threshold : THRESHOLD;
        trial      = 5'b10000;
        for (step = 0; step < 5; step++) begin
            trials[step] = trial;
            bit_mask     = 5'b10000 >> step;
            if (vref_at(tc, trial, other) + shift > threshold)
                trial = trial & ~bit_mask;
            trial = trial | (bit_mask >> 1);
        end
        if (trial != target)
            fail($sformatf("%s: offset %0.6f V leads to %s code %0d, not %0d",
                           what, shift, kind_name(tc), trial, target));

        old_outputs   = outputs();
        first_outputs = tc ? {5'(MID), 5'b10000, 5'd0, other_fuse, 1'b0}
                           : {5'b10000, other, other_fuse, 5'd0, 1'b0};
        if (old_outputs === first_outputs)
            fail($sformatf("%s: the outputs before the search look like its first trial", what));

        // Select the search, then raise start near the edge two clocks ahead
        @(posedge clk);
        phase = tc;
        #(2.0 * PERIOD + skew) start = 1'b1;
        earliest = (skew > 0.0) ? 3 : 2;
        latest   = (skew < 0.0) ? 2 : 3;
        allowed  = (earliest == latest) ? "3" : "3 or 4";

        // Find the first trial, with the outputs unchanged before it
        first = -1;
        early = 0;
        n = 0;
        while (first < 0 && !early && n <= latest) begin
            @(negedge clk);
            if (flip && n == earliest - 2)
                phase = !tc;
            if (outputs() !== old_outputs) begin
                if (n >= earliest)
                    first = n;
                else
                    early = 1;
            end else begin
                n++;
            end
        end
        if (early) begin
            fail($sformatf("%s: outputs moved at clock edge %0d after start rose, expected edge %s (code %b tccode %b fuse %b done %b)",
                           what, edges(n, skew), allowed, code, tccode, fuse, done));
        end else if (first < 0) begin
            fail($sformatf("%s: no search began by clock edge %0d after start rose", what, edges(latest, skew)));
        end

        // Record the result that the search must leave
        if (tc) begin
            tc_held               = 1;
            tc_result             = 5'(target);
            fuse_expected[9:5]    = 5'(target);
        end else begin
            gain_held             = 1;
            gain_result           = 5'(target);
            fuse_expected[4:0]    = 5'(target);
        end
        done_expected = 1'b1;

        if (first < 0) begin
            // Let a misplaced search finish before the next case
            n = 0;
            while (done !== 1'b1 && n < 5 * WAIT + 4) begin
                @(negedge clk);
                n++;
            end
            #(PERIOD / 3) start = 1'b0;
            repeat (HOLD) @(negedge clk);
            return;
        end

        // Step through the bits
        bad_trial = 0;
        bad_held  = 0;
        bad_quiet = 0;
        for (n = 0; n < 5 * WAIT; n++) begin
            if (n > 0)
                @(negedge clk);
            searched_code = tc ? tccode : code;
            held_code     = tc ? code : tccode;
            own_fuse      = tc ? fuse[9:5] : fuse[4:0];
            kept_fuse     = tc ? fuse[4:0] : fuse[9:5];
            if (searched_code !== trials[n / WAIT] && !bad_trial) begin
                bad_trial = 1;
                fail($sformatf("%s: trial %0d shows %s code %b, expected %b",
                               what, n / WAIT, kind_name(tc), searched_code, trials[n / WAIT]));
            end
            if (held_code !== other && !bad_held) begin
                bad_held = 1;
                fail($sformatf("%s: %s moved to %b during the search, expected %b",
                               what, tc ? "code" : "tccode", held_code, other));
            end
            if ((done !== 1'b0 || own_fuse !== 5'd0 || kept_fuse !== other_fuse) && !bad_quiet) begin
                bad_quiet = 1;
                fail($sformatf("%s: done %b and fuse %b during the search, expected 0 and %b",
                               what, done, fuse, tc ? {5'd0, other_fuse} : {other_fuse, 5'd0}));
            end
        end

        // Check the result
        @(negedge clk);
        searched_code = tc ? tccode : code;
        if (done !== 1'b1)
            fail($sformatf("%s: done is %b after five steps", what, done));
        if (searched_code !== 5'(target))
            fail($sformatf("%s: search ended at %s code %b, expected %b",
                           what, kind_name(tc), searched_code, 5'(target)));
        if (code !== code_expected() || tccode !== tccode_expected())
            fail($sformatf("%s: code %b and tccode %b after the search, expected %b and %b",
                           what, code, tccode, code_expected(), tccode_expected()));
        if (fuse !== fuse_expected)
            fail($sformatf("%s: fuse pins show %b, expected %b", what, fuse, fuse_expected));
        if (tc)
            checked_tc[target] = 1'b1;
        else
            checked_gain[target] = 1'b1;

        // Hold the result with start high and after it falls
        expect_steady({what, ", start high"});
        #(PERIOD / 3) start = 1'b0;
        expect_steady({what, ", start low"});
    endtask

    // Check that each code follows its half of stored until a result of its kind is held
    task automatic expect_stored(input string what);
        logic [9:0] values [6] = '{10'b00000_11111, 10'b11111_00000, 10'b10101_01010,
                                   10'b01010_10101, 10'b00001_10000, 10'b10000_00001};
        logic [9:0] keep;
        bit         bad = 0;

        keep = stored;
        foreach (values[i]) begin
            #(PERIOD * 0.37) stored = values[i];
            #1;
            if (outputs() !== {code_expected(), tccode_expected(), fuse_expected, done_expected})
                bad = 1;
            @(negedge clk);
            if (outputs() !== {code_expected(), tccode_expected(), fuse_expected, done_expected})
                bad = 1;
        end
        stored = keep;
        #1;
        if (code !== code_expected() || tccode !== tccode_expected())
            bad = 1;
        if (bad)
            fail($sformatf("%s: code or tccode did not follow stored%s, or fuse or done moved", what,
                           (gain_held || tc_held) ? " or keep its held result" : ""));
    endtask

    // Reset and check the outputs during and after it
    task automatic reset(input string what);
        #(PERIOD * 0.4) rst_n = 1'b0;
        gain_held     = 0;
        tc_held       = 0;
        fuse_expected = 10'd0;
        done_expected = 1'b0;
        #1;
        if (code !== stored[4:0] || tccode !== stored[9:5] || fuse !== 10'd0 || done !== 1'b0)
            fail($sformatf("%s, in reset: code %b tccode %b fuse %b done %b, expected %b %b 0000000000 0",
                           what, code, tccode, fuse, done, stored[4:0], stored[9:5]));
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    // Stop a bench that hangs
    initial begin
        #(150.0 * PERIOD * (5 * WAIT + 20));
        $display("error: the bench did not finish in its simulated time");
        $fatal(1);
    end

    initial begin
        real        skew;
        int         target;
        int         count;
        logic [4:0] programmed;
        logic [4:0] programmed_tc;

        // Tabulate VREF by code and TC code
        for (int t = 0; t < 32; t++) begin
            for (int k = 0; k < 32; k++) begin
                probe_tccode = 5'(t);
                probe_code   = 5'(k);
                #1 level[t][k] = probe_vref;
            end
        end
        for (int t = 0; t < 32; t++) begin
            for (int k = 1; k < 32; k++) begin
                if (!(level[t][k] > level[t][k - 1]))
                    fail($sformatf("model VREF falls from code %0d to %0d at TC code %0d", k - 1, k, t));
                if (!(level[k][t] > level[k - 1][t]))
                    fail($sformatf("model VREF falls from TC code %0d to %0d at code %0d", k - 1, k, t));
            end
        end
        $display("model: VREF %0.5f V at code 0, %0.5f V at code 31, TC code 16",
                 level[MID][0], level[MID][31]);
        $display("model: VREF %0.5f V at TC code 0, %0.5f V at TC code 31, code 16",
                 level[0][MID], level[31][MID]);

        // Put the TC threshold half a TC step above TC code 16 at code 16
        tc_threshold = (level[MID][MID] + level[MID + 1][MID]) / 2.0;

        // Reset with the fuses at a power-up value
        #4 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        @(negedge clk);
        if (code !== stored[4:0] || tccode !== stored[9:5] || fuse !== 10'd0 || done !== 1'b0)
            fail($sformatf("after reset: code %b tccode %b fuse %b done %b, expected %b %b 0000000000 0",
                           code, tccode, fuse, done, stored[4:0], stored[9:5]));
        expect_stored("before the first search");

        // Search for every final gain code
        // tccode follows stored[9:5] throughout, since no TC result is held yet.
        $display("gain: searching for each code from 0 to 31");
        for (target = 0; target < 32; target++)
            search(0, target, offset_for(0, target, tccode_expected()), (target % 2) ? -30.0 : 30.0,
                   (target % 3) == 0, $sformatf("gain code %0d", target));

        $display("gain: searching with every code above the threshold");
        search(0, 0, offset_none_below(0, tccode_expected()), 30.0, 0, "gain code 0, none below");
        expect_stored("gain result held");

        // Search for every final TC code over the held gain result
        $display("tc: searching for each TC code from 0 to 31");
        for (target = 0; target < 32; target++)
            search(1, target, offset_for(1, target, MID), (target % 2) ? 30.0 : -30.0,
                   (target % 3) == 1, $sformatf("TC code %0d", target));

        $display("tc: searching with every TC code above the threshold");
        search(1, 0, offset_none_below(1, MID), 30.0, 0, "TC code 0, none below");
        expect_stored("both results held");

        // Run the production order from reset, program both halves, reset
        programmed_tc = 5'd9;
        programmed    = 5'd21;
        $display("phase: TC search for %0d, then gain search for %0d, then reset with both programmed",
                 programmed_tc, programmed);
        reset("before the production order");
        expect_stored("after reset, before the TC search");
        search(1, programmed_tc, offset_for(1, programmed_tc, MID), 30.0, 0, "production TC search");
        expect_stored("TC result held, gain code follows stored");
        search(0, programmed, offset_for(0, programmed, programmed_tc), 30.0, 0, "production gain search");
        if (fuse !== {programmed_tc, programmed})
            fail($sformatf("production order: fuse %b, expected %b", fuse, {programmed_tc, programmed}));
        #(PERIOD * 0.37) stored = 10'b10101_01010;
        expect_steady("both results held, stored changed");
        stored = {programmed_tc, programmed};
        reset("after the production order");
        expect_steady("after reset");
        expect_stored("after reset");

        // Reset again with start and phase held high, which must launch no search
        $display("reset: start and phase held high through reset");
        #(PERIOD * 0.3) start = 1'b1;
        phase = 1'b1;
        reset("start held high");
        repeat (2 * WAIT) @(negedge clk);
        expect_steady("start high through reset");
        #(PERIOD * 0.3) start = 1'b0;
        phase = 1'b0;
        expect_steady("start falls after reset");

        // Move the start rise across a clock edge for both kinds
        $display("start: rises from 3 ns before to 3 ns after a clock edge");
        count = 0;
        for (skew = -3.0; skew <= 3.0 + 1e-6; skew += 0.5) begin
            target = (7 * count + 3) % 32;
            search(1, target, offset_for(1, target, MID), skew, 0,
                   $sformatf("start at %0.1f ns, TC code %0d", skew, target));
            target = (5 * count + 2) % 32;
            search(0, target, offset_for(0, target, tccode_expected()), skew, 0,
                   $sformatf("start at %0.1f ns, gain code %0d", skew, target));
            count++;
        end

        // Print the figures
        count = $countones(checked_gain) + $countones(checked_tc);
        $display("failures = %0d", failures);
        $display("cases = %0d", count);
        $finish;
    end

endmodule
