// Trim search controller

`timescale 1ns/1ps

module trim_ctrl #(
    parameter int WAIT = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [4:0] stored,
    output logic [4:0] code,
    output logic [4:0] fuse,
    output logic       done
);

    localparam int COUNT_BITS = (WAIT > 1) ? $clog2(WAIT) : 1;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        FINISHED
    } state_t;

    state_t                state;
    logic [4:0]            trial;
    logic [4:0]            mask;
    logic [COUNT_BITS-1:0] count;
    logic                  held;
    logic [1:0]            cmp_sync;
    logic [2:0]            start_sync;
    logic                  start_edge;

    // Resynchronise the tester's inputs
    // Both come from the tester, asynchronous to clk, and cmp can sit near its threshold.
    // The two cycles of cmp latency come out of the settling time. The start stages reset high,
    // so that a start held high through reset launches no search over the programmed code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_sync   <= 2'b00;
            start_sync <= 3'b111;
        end else begin
            cmp_sync   <= {cmp_sync[0], cmp};
            start_sync <= {start_sync[1:0], start};
        end
    end

    assign start_edge = start_sync[1] && !start_sync[2];

    // Step through the bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            trial <= 5'd0;
            mask  <= 5'd0;
            count <= '0;
            held  <= 1'b0;
            fuse  <= 5'd0;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start_edge) begin
                        state <= SETTLE;
                        trial <= 5'b10000;
                        mask  <= 5'b10000;
                        count <= COUNT_BITS'(WAIT - 1);
                        held  <= 1'b1;
                        fuse  <= 5'd0;
                        done  <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        // Clear the bit on a high compare, then set the next one
                        trial <= (cmp_sync[1] ? (trial & ~mask) : trial) | (mask >> 1);
                        mask  <= mask >> 1;
                        count <= COUNT_BITS'(WAIT - 1);
                        if (mask == 5'b00001) begin
                            state <= FINISHED;
                            fuse  <= cmp_sync[1] ? (trial & ~mask) : trial;
                            done  <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Follow the fuses until a search result is held
    assign code = held ? trial : stored;

endmodule
