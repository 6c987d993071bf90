// Trim controller reset test

`timescale 1ns/1ps

module ctrl_reset;

    localparam real PERIOD = 100.0;
    localparam int  OUTPUTS = 21;

    logic clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // Power-up with every input unknown
    logic       powerup_rst_n;
    logic       powerup_start;
    logic       powerup_phase;
    logic       powerup_cmp;
    logic [9:0] powerup_stored;
    logic [4:0] powerup_code;
    logic [4:0] powerup_tccode;
    logic [9:0] powerup_fuse;
    logic       powerup_done;

    trim_ctrl powerup (
        .clk    (clk),
        .rst_n  (powerup_rst_n),
        .start  (powerup_start),
        .phase  (powerup_phase),
        .cmp    (powerup_cmp),
        .stored (powerup_stored),
        .code   (powerup_code),
        .tccode (powerup_tccode),
        .fuse   (powerup_fuse),
        .done   (powerup_done)
    );

    // Reset in the middle of a TC search, which holds the gain code at 16
    logic       search_rst_n;
    logic       search_start = 1'b0;
    logic       search_phase = 1'b1;
    logic       search_cmp = 1'b0;
    logic [9:0] search_stored = 10'b00110_01101;
    logic [4:0] search_code;
    logic [4:0] search_tccode;
    logic [9:0] search_fuse;
    logic       search_done;

    trim_ctrl midsearch (
        .clk    (clk),
        .rst_n  (search_rst_n),
        .start  (search_start),
        .phase  (search_phase),
        .cmp    (search_cmp),
        .stored (search_stored),
        .code   (search_code),
        .tccode (search_tccode),
        .fuse   (search_fuse),
        .done   (search_done)
    );

    // Reset with the clock stopped, so only the asynchronous reset acts
    logic       stopped_clk = 1'b0;
    logic       stopped_rst_n;
    logic       stopped_start;
    logic       stopped_phase;
    logic       stopped_cmp;
    logic [9:0] stopped_stored = 10'b01011_10010;
    logic [4:0] stopped_code;
    logic [4:0] stopped_tccode;
    logic [9:0] stopped_fuse;
    logic       stopped_done;

    trim_ctrl stopped (
        .clk    (stopped_clk),
        .rst_n  (stopped_rst_n),
        .start  (stopped_start),
        .phase  (stopped_phase),
        .cmp    (stopped_cmp),
        .stored (stopped_stored),
        .code   (stopped_code),
        .tccode (stopped_tccode),
        .fuse   (stopped_fuse),
        .done   (stopped_done)
    );

    logic [OUTPUTS-1:0] powerup_unknown = '0;
    logic [OUTPUTS-1:0] search_unknown = '0;
    logic [OUTPUTS-1:0] stopped_unknown = '0;

    // Mark the output bits that are X or Z
    function automatic logic [OUTPUTS-1:0] unknown_bits(input logic [OUTPUTS-1:0] outputs);
        logic [OUTPUTS-1:0] marks;
        for (int i = 0; i < OUTPUTS; i++)
            marks[i] = $isunknown(outputs[i]);
        return marks;
    endfunction

    // Reset from power-up
    // Every input is unknown until reset, and start, phase and cmp stay unknown through it, because
    // they only reach the synchroniser flops. phase and cmp also stay unknown after it, because an
    // idle controller ignores them.
    task automatic reset_powerup;
        #10 powerup_rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) powerup_stored = 10'b01001_10110;
        powerup_start = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 4) powerup_rst_n = 1'b1;
        #1 powerup_unknown |= unknown_bits({powerup_code, powerup_tccode, powerup_fuse, powerup_done});
        repeat (5) begin
            @(negedge clk);
            powerup_unknown |= unknown_bits({powerup_code, powerup_tccode, powerup_fuse, powerup_done});
        end
        $display("powerup: %0d of %0d output bits unknown after reset with unknown inputs",
                 $countones(powerup_unknown), OUTPUTS);
    endtask

    // Reset in the middle of a search
    task automatic reset_midsearch;
        #10 search_rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) search_rst_n = 1'b1;
        #(PERIOD) search_start = 1'b1;
        repeat (10) @(posedge clk);
        #(PERIOD / 4) search_rst_n = 1'b0;
        search_start = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) search_rst_n = 1'b1;
        #1 search_unknown |= unknown_bits({search_code, search_tccode, search_fuse, search_done});
        repeat (5) begin
            @(negedge clk);
            search_unknown |= unknown_bits({search_code, search_tccode, search_fuse, search_done});
        end
        $display("midsearch: %0d of %0d output bits unknown after a reset during a search",
                 $countones(search_unknown), OUTPUTS);
    endtask

    // Reset with the clock stopped
    task automatic reset_stopped;
        #10 stopped_rst_n = 1'b0;
        #300 stopped_start = 1'b0;
        #100 stopped_rst_n = 1'b1;
        #1 stopped_unknown |= unknown_bits({stopped_code, stopped_tccode, stopped_fuse, stopped_done});
        #200 stopped_unknown |= unknown_bits({stopped_code, stopped_tccode, stopped_fuse, stopped_done});
        $display("stopped: %0d of %0d output bits unknown after a reset with no clock edge",
                 $countones(stopped_unknown), OUTPUTS);
    endtask

    // Run the three cases side by side and print the figure
    initial begin
        fork
            reset_powerup;
            reset_midsearch;
            reset_stopped;
        join
        $display("unknown_outputs = %0d",
                 $countones(powerup_unknown) + $countones(search_unknown) + $countones(stopped_unknown));
        $finish;
    end

endmodule
