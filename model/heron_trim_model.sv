// heron_trim real-number model

`timescale 1ns/1ps

// Defaults are the model bench's fit at tt, which overrides them with its own.
module heron_trim_model #(
    // Core terms at T0 and TC code 16, the PTAT term's own TC, and NF's temperature coefficient
    parameter real VG0    = 1.05301,
    parameter real VBE0   = 0.652992,
    parameter real ETA    = 1.42945,
    parameter real VPTAT0 = 0.370734,
    parameter real KPTAT  = 1.81398e-4,
    parameter real TNF    = 1.5e-4,

    // Divider in string units, RTOT in all and RB + 31 - code below the tap
    parameter real RTOT   = 564.027,
    parameter real RB     = 464.851,

    // Collector-load taps: fixed part of each sense resistance in tap units, and Q2's area over Q1's
    parameter real TCR0   = 458.136,
    parameter real NRATIO = 8.0,

    // Supply term about VDD0
    parameter real KVDD   = -1.65037e-5,
    parameter real VDD0   = 3.3
) (
    input  real        temp_c,
    input  real        vdd,
    input  logic [4:0] code,
    input  logic [4:0] tccode,
    input  real        offset,
    output real        vref
);

    localparam real K_OVER_Q = 8.617333e-5;
    localparam real T0       = 300.15;
    localparam real ZERO_C   = 273.15;

    real t;
    real vt;
    real p;
    real p16;
    real ptat_ratio;
    real current_ratio;
    real vbe;
    real vptat;
    real nf;
    real vb;
    real gain;

    // Leg current ratio set by the TC taps
    // The loop forces I1 Ra1 = I2 Ra2, so I1/I2 = p. The PTAT term scales with (1 + p) ln(N p)
    // and Q1's current with p ln(N p), both taken against code 16.
    assign p             = (TCR0 + real'(tccode)) / (TCR0 + 31.0 - real'(tccode));
    assign p16           = (TCR0 + 16.0) / (TCR0 + 15.0);
    assign ptat_ratio    = ((1.0 + p) * $ln(NRATIO * p)) / ((1.0 + p16) * $ln(NRATIO * p16));
    assign current_ratio = (p * $ln(NRATIO * p)) / (p16 * $ln(NRATIO * p16));

    // Core voltage at the bases
    // VBE falls from VG0 with T and bends by ETA VT ln(T/T0). R1's silicided end gives the PTAT
    // term a TC of KPTAT, whose bend in T squared cancels most of that. The kit's card scales NF by
    // (1 + TNF (T - T0)) and leaves IS(T) at the nominal NF, so the whole sum takes that factor.
    assign t     = temp_c + ZERO_C;
    assign vt    = K_OVER_Q * t;
    assign vbe   = VG0 - (VG0 - VBE0) * t / T0 - ETA * vt * $ln(t / T0) + vt * $ln(current_ratio);
    assign vptat = VPTAT0 * ptat_ratio * t / T0 * (1.0 + KPTAT * (t - T0));
    assign nf    = 1.0 + TNF * (t - T0);
    assign vb    = nf * (vbe + vptat);

    // Divider gain, 1/x in the resistance below the tap
    assign gain = RTOT / (RB + 31.0 - real'(code));
    assign vref = vb * gain * (1.0 + KVDD * (vdd - VDD0)) + offset;

endmodule
