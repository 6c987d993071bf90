// Trim search controller

`timescale 1ns/1ps

module trim_ctrl #(
    parameter int WAIT = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       phase,
    input  logic       cmp,
    input  logic [9:0] stored,
    output logic [4:0] code,
    output logic [4:0] tccode,
    output logic [9:0] fuse,
    output logic       done
);

    localparam int COUNT_BITS = (WAIT > 1) ? $clog2(WAIT) : 1;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        FINISHED
    } state_t;

    state_t                state;
    logic [4:0]            gain_trial;
    logic [4:0]            tc_trial;
    logic [4:0]            mask;
    logic [COUNT_BITS-1:0] count;
    logic                  gain_held;
    logic                  tc_held;
    logic                  tc_search;
    logic [1:0]            cmp_sync;
    logic [2:0]            start_sync;
    logic [1:0]            phase_sync;
    logic                  start_edge;

    // Resynchronise the tester's inputs
    // All three come from the tester, asynchronous to clk, and cmp can sit near its threshold.
    // The two cycles of cmp latency come out of the settling time. The start stages reset high,
    // so that a start held high through reset launches no search over the programmed code.
    // phase passes through as many stages as start, so the search takes the phase that was
    // sampled at the same edge as the start rise.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_sync   <= 2'b00;
            start_sync <= 3'b111;
            phase_sync <= 2'b00;
        end else begin
            cmp_sync   <= {cmp_sync[0], cmp};
            start_sync <= {start_sync[1:0], start};
            phase_sync <= {phase_sync[0], phase};
        end
    end

    assign start_edge = start_sync[1] && !start_sync[2];

    // Step through the bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            gain_trial <= 5'd0;
            tc_trial   <= 5'd0;
            mask       <= 5'd0;
            count      <= '0;
            gain_held  <= 1'b0;
            tc_held    <= 1'b0;
            tc_search  <= 1'b0;
            fuse       <= 10'd0;
            done       <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start_edge) begin
                        state     <= SETTLE;
                        mask      <= 5'b10000;
                        count     <= COUNT_BITS'(WAIT - 1);
                        tc_search <= phase_sync[1];
                        done      <= 1'b0;
                        if (phase_sync[1]) begin
                            tc_trial  <= 5'b10000;
                            tc_held   <= 1'b1;
                            fuse[9:5] <= 5'd0;
                        end else begin
                            gain_trial <= 5'b10000;
                            gain_held  <= 1'b1;
                            fuse[4:0]  <= 5'd0;
                        end
                    end
                end

                SETTLE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        // Clear the bit on a high compare, then set the next one
                        if (tc_search)
                            tc_trial <= (cmp_sync[1] ? (tc_trial & ~mask) : tc_trial) | (mask >> 1);
                        else
                            gain_trial <= (cmp_sync[1] ? (gain_trial & ~mask) : gain_trial) | (mask >> 1);
                        mask  <= mask >> 1;
                        count <= COUNT_BITS'(WAIT - 1);

                        // Finish after bit 0
                        if (mask == 5'b00001) begin
                            state     <= FINISHED;
                            tc_search <= 1'b0;
                            done      <= 1'b1;
                            if (tc_search)
                                fuse[9:5] <= cmp_sync[1] ? (tc_trial & ~mask) : tc_trial;
                            else
                                fuse[4:0] <= cmp_sync[1] ? (gain_trial & ~mask) : gain_trial;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Hold the gain code at mid-scale while the TC search runs
    // Otherwise each code follows its fuses until a search of its own kind is held.
    assign code   = tc_search ? 5'b10000 : (gain_held ? gain_trial : stored[4:0]);
    assign tccode = tc_held ? tc_trial : stored[9:5];

endmodule
