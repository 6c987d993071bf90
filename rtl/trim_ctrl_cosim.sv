// Trim controller for d_cosim

`timescale 1ns/1ps

module trim_ctrl_cosim #(
    parameter int WAIT = 20
) (
    input  logic [14:0] in,
    output logic [20:0] out
);

    // Pack the ports into one input and one output vector, because Verilator's
    // vlnggen reorders separate ports. The first node of each d_cosim list is the top bit.
    trim_ctrl #(.WAIT(WAIT)) controller (
        .clk    (in[14]),
        .rst_n  (in[13]),
        .start  (in[12]),
        .phase  (in[11]),
        .cmp    (in[10]),
        .stored (in[9:0]),
        .code   (out[20:16]),
        .tccode (out[15:11]),
        .fuse   (out[10:1]),
        .done   (out[0])
    );

endmodule
