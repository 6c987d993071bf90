// Trim controller bench

`timescale 1ns/1ps

module ctrl_bench;

    localparam int  WAIT      = 20;
    localparam real PERIOD    = 100.0;
    localparam real THRESHOLD = 1.20125;
    localparam int  HOLD      = 4;

    // The tester's compare lags VREF by a little over a clock, so that it changes between
    // clock edges.
    localparam real CMP_DELAY = 137.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp;
    logic [4:0] stored = 5'b10110;
    logic [4:0] code;
    logic [4:0] fuse;
    logic       done;

    real        temp_c = 27.0;
    real        vdd = 3.3;
    real        offset = 0.0;
    real        vref;

    logic [4:0] probe_code = 5'd0;
    real        probe_vref;
    real        level [32];

    int         failures = 0;
    logic [31:0] checked = '0;

    always #(PERIOD / 2) clk = ~clk;

    trim_ctrl #(.WAIT(WAIT)) controller (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .cmp    (cmp),
        .stored (stored),
        .code   (code),
        .fuse   (fuse),
        .done   (done)
    );

    heron_trim_model macro (
        .temp_c (temp_c),
        .vdd    (vdd),
        .code   (code),
        .tccode (5'd16),
        .offset (offset),
        .vref   (vref)
    );

    // Sweep a second copy of the model to tabulate VREF by code
    heron_trim_model probe (
        .temp_c (temp_c),
        .vdd    (vdd),
        .code   (probe_code),
        .tccode (5'd16),
        .offset (0.0),
        .vref   (probe_vref)
    );

    // Model the tester's compare
    assign #(CMP_DELAY) cmp = (vref > THRESHOLD);

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endfunction

    // Offset that puts the threshold half a step above the target code
    function automatic real offset_for(input int target);
        if (target == 31)
            return THRESHOLD - level[31] - (level[31] - level[30]) / 2.0;
        return THRESHOLD - (level[target] + level[target + 1]) / 2.0;
    endfunction

    // Count clock edges from the start rise to the negative edge n of a search
    // An edge that coincides with the rise counts.
    function automatic int edges(input int n, input real phase);
        return (phase > 0.0) ? n : n + 1;
    endfunction

    // Check that the outputs hold for a few clocks
    task automatic expect_steady(input string what, input logic [4:0] want_code,
                                 input logic [4:0] want_fuse, input logic want_done);
        bit bad = 0;
        repeat (HOLD) begin
            @(negedge clk);
            if (code !== want_code || fuse !== want_fuse || done !== want_done)
                bad = 1;
        end
        if (bad)
            fail($sformatf("%s: outputs moved (code %b fuse %b done %b, expected %b %b %b)",
                           what, code, fuse, done, want_code, want_fuse, want_done));
    endtask

    // Run one search and check it clock by clock
    // The start rise is placed phase ns from a clock edge. Behind the two-flop synchroniser the
    // first trial appears two edges after the first edge that sees start high. A rise on the
    // edge itself may be taken at that edge or at the next.
    task automatic search(input int target, input real shift, input real phase, input string what);
        logic [4:0] trials [5];
        logic [4:0] trial;
        logic [4:0] bit_mask;
        logic [4:0] old_code;
        logic [4:0] old_fuse;
        logic       old_done;
        string      allowed;
        int         first;
        int         earliest;
        int         latest;
        int         step;
        int         n;
        bit         early;
        bit         bad_trial;
        bit         bad_quiet;

        // Apply the offset and work out the trial codes that the search must show
        offset = shift;
        trial  = 5'b10000;
        for (step = 0; step < 5; step++) begin
            trials[step] = trial;
            bit_mask     = 5'b10000 >> step;
            if (level[trial] + shift > THRESHOLD)
                trial = trial & ~bit_mask;
            trial = trial | (bit_mask >> 1);
        end
        if (trial != target)
            fail($sformatf("%s: offset %0.6f V leads to code %0d, not %0d", what, shift, trial, target));

        old_code = code;
        old_fuse = fuse;
        old_done = done;
        if (old_code === 5'b10000 && old_done !== 1'b1)
            fail($sformatf("%s: the outputs before the search look like its first trial", what));

        // Raise start near the edge two clocks ahead
        @(posedge clk);
        #(2.0 * PERIOD + phase) start = 1'b1;
        earliest = (phase > 0.0) ? 3 : 2;
        latest   = (phase < 0.0) ? 2 : 3;
        allowed  = (earliest == latest) ? "3" : "3 or 4";

        // Find the first trial, with the outputs unchanged before it
        first = -1;
        early = 0;
        n = 0;
        while (first < 0 && !early && n <= latest) begin
            @(negedge clk);
            if (code !== old_code || fuse !== old_fuse || done !== old_done) begin
                if (n >= earliest)
                    first = n;
                else
                    early = 1;
            end else begin
                n++;
            end
        end
        if (early) begin
            fail($sformatf("%s: outputs moved at clock edge %0d after start rose, expected edge %s (code %b fuse %b done %b)",
                           what, edges(n, phase), allowed, code, fuse, done));
        end else if (first < 0) begin
            fail($sformatf("%s: no search began by clock edge %0d after start rose", what, edges(latest, phase)));
        end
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
        end else begin
            // Step through the bits
            bad_trial = 0;
            bad_quiet = 0;
            for (n = 0; n < 5 * WAIT; n++) begin
                if (n > 0)
                    @(negedge clk);
                if (code !== trials[n / WAIT] && !bad_trial) begin
                    bad_trial = 1;
                    fail($sformatf("%s: trial %0d shows code %b, expected %b", what, n / WAIT, code, trials[n / WAIT]));
                end
                if ((done !== 1'b0 || fuse !== 5'd0) && !bad_quiet) begin
                    bad_quiet = 1;
                    fail($sformatf("%s: done %b and fuse %b during the search, expected 0 and 00000", what, done, fuse));
                end
            end

            // Check the result
            @(negedge clk);
            if (done !== 1'b1)
                fail($sformatf("%s: done is %b after five steps", what, done));
            if (code !== 5'(target))
                fail($sformatf("%s: search ended at code %b, expected %b", what, code, 5'(target)));
            if (fuse !== 5'(target))
                fail($sformatf("%s: fuse pins show %b, expected %b", what, fuse, 5'(target)));
            checked[target] = 1'b1;
        end

        // Hold the result with start high and after it falls
        old_code = code;
        old_fuse = fuse;
        old_done = done;
        expect_steady({what, ", start high"}, old_code, old_fuse, old_done);
        #(PERIOD / 3) start = 1'b0;
        expect_steady({what, ", start low"}, old_code, old_fuse, old_done);
    endtask

    // Check that code follows the stored input while no result is held
    task automatic expect_stored(input string what);
        logic [4:0] values [6] = '{5'b00000, 5'b11111, 5'b10101, 5'b01010, 5'b00001, 5'b10000};
        logic [4:0] keep;
        bit         bad = 0;

        keep = stored;
        foreach (values[i]) begin
            #(PERIOD * 0.37) stored = values[i];
            #1;
            if (code !== stored || fuse !== 5'd0 || done !== 1'b0)
                bad = 1;
            @(negedge clk);
            if (code !== stored || fuse !== 5'd0 || done !== 1'b0)
                bad = 1;
        end
        stored = keep;
        #1;
        if (code !== stored)
            bad = 1;
        if (bad)
            fail($sformatf("%s: code did not follow the stored input, or fuse or done were set", what));
    endtask

    // Stop a bench that hangs
    initial begin
        #(100.0 * PERIOD * (5 * WAIT + 20));
        $display("error: the bench did not finish in its simulated time");
        $fatal(1);
    end

    initial begin
        real        phase;
        int         target;
        int         count;
        logic [4:0] programmed;

        // Tabulate VREF by code
        for (int k = 0; k < 32; k++) begin
            probe_code = 5'(k);
            #1 level[k] = probe_vref;
        end
        for (int k = 1; k < 32; k++)
            if (!(level[k] > level[k - 1]))
                fail($sformatf("model VREF falls from code %0d to %0d", k - 1, k));
        $display("model: VREF %0.5f V at code 0, %0.5f V at code 31", level[0], level[31]);

        // Reset with the fuses at a power-up value
        #4 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        @(negedge clk);
        if (code !== stored || fuse !== 5'd0 || done !== 1'b0)
            fail($sformatf("after reset: code %b fuse %b done %b, expected %b 00000 0", code, fuse, done, stored));
        expect_stored("before the first search");

        // Search for every final code
        $display("codes: searching for each code from 0 to 31");
        for (target = 0; target < 32; target++)
            search(target, offset_for(target), (target % 2) ? -30.0 : 30.0,
                   $sformatf("code %0d", target));

        // Search for code 0 again, with every code above the threshold
        $display("codes: searching with every code above the threshold");
        search(0, THRESHOLD - level[0] + (level[1] - level[0]) / 2.0, 30.0, "code 0, none below");

        // Search, program the fuses, reset
        programmed = 5'd21;
        $display("reset: search for code %0d, then reset with it programmed", programmed);
        search(programmed, offset_for(programmed), 30.0, "before the reset");
        #(PERIOD * 0.37) stored = 5'b01010;
        expect_steady("result held, stored changed", programmed, programmed, 1'b1);
        stored = programmed;
        #(PERIOD * 0.4) rst_n = 1'b0;
        #1;
        if (code !== stored || fuse !== 5'd0 || done !== 1'b0)
            fail($sformatf("in reset: code %b fuse %b done %b, expected %b 00000 0", code, fuse, done, stored));
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        expect_steady("after reset", programmed, 5'd0, 1'b0);
        expect_stored("after reset");

        // Reset again with start held high, which must launch no search
        $display("reset: start held high through reset");
        #(PERIOD * 0.3) start = 1'b1;
        #(PERIOD * 0.4) rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (2 * WAIT) @(negedge clk);
        expect_steady("start high through reset", programmed, 5'd0, 1'b0);
        #(PERIOD * 0.3) start = 1'b0;
        expect_steady("start falls after reset", programmed, 5'd0, 1'b0);

        // Move the start rise across a clock edge
        $display("start: rises from 3 ns before to 3 ns after a clock edge");
        count = 0;
        for (phase = -3.0; phase <= 3.0 + 1e-6; phase += 0.5) begin
            target = (5 * count + 2) % 32;
            search(target, offset_for(target), phase, $sformatf("start at %0.1f ns, code %0d", phase, target));
            count++;
        end

        // Print the figures
        count = 0;
        for (int k = 0; k < 32; k++)
            count += checked[k];
        $display("failures = %0d", failures);
        $display("cases = %0d", count);
        $finish;
    end

endmodule
