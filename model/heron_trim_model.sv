// heron_trim real-number model

`timescale 1ns/1ps

module heron_trim_model #(
    // Core, Q1's base-emitter voltage and the PTAT term at T0
    parameter real VG0    = 1.1594,
    parameter real VBE0   = 0.68452,
    parameter real ETA    = 3.6431,
    parameter real VPTAT0 = 0.35607,

    // Divider in string units: RT + 31 + RB above VSS, RB + 31 - code below the tap
    parameter real RTOT   = 554.94,
    parameter real RB     = 465.95,

    // Supply term about VDD0
    parameter real KVDD   = 1.0e-4,
    parameter real VDD0   = 3.3
) (
    input  real        temp_c,
    input  real        vdd,
    input  logic [4:0] code,
    input  real        offset,
    output real        vref
);

    localparam real K_OVER_Q = 8.617333e-5;
    localparam real T0       = 300.15;
    localparam real ZERO_C   = 273.15;

    real t;
    real vt;
    real vbe;
    real vptat;
    real vb;
    real gain;

    // Core voltage at the bases
    // VBE falls from the bandgap voltage with T and bends by ETA VT ln(T/T0).
    assign t     = temp_c + ZERO_C;
    assign vt    = K_OVER_Q * t;
    assign vbe   = VG0 - (VG0 - VBE0) * t / T0 - ETA * vt * $ln(t / T0);
    assign vptat = VPTAT0 * t / T0;
    assign vb    = vbe + vptat;

    // Divider gain, 1/x in the resistance below the tap
    assign gain = RTOT / (RB + 31.0 - real'(code));
    assign vref = vb * gain * (1.0 + KVDD * (vdd - VDD0)) + offset;

endmodule
