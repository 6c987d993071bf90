// Model over code, temperature and supply

`timescale 1ns/1ps

// The model bench sets every parameter with -P. The zero defaults make a missed one show.
module model_tb #(
    parameter real VG0    = 0.0,
    parameter real VBE0   = 0.0,
    parameter real ETA    = 0.0,
    parameter real VPTAT0 = 0.0,
    parameter real KPTAT  = 0.0,
    parameter real TNF    = 0.0,
    parameter real RTOT   = 0.0,
    parameter real RB     = 0.0,
    parameter real TCR0   = 0.0,
    parameter real NRATIO = 0.0,
    parameter real KVDD   = 0.0,
    parameter real VDD0   = 0.0,
    parameter real TEMP   = 0.0,
    parameter int  CODE   = 16
);

    real        temp_c;
    real        vdd;
    real        offset;
    real        vref;
    logic [4:0] code;
    logic [4:0] tccode;

    heron_trim_model #(
        .VG0(VG0), .VBE0(VBE0), .ETA(ETA), .VPTAT0(VPTAT0), .KPTAT(KPTAT), .TNF(TNF),
        .RTOT(RTOT), .RB(RB), .TCR0(TCR0), .NRATIO(NRATIO), .KVDD(KVDD), .VDD0(VDD0)
    ) model (
        .temp_c(temp_c), .vdd(vdd), .code(code), .tccode(tccode), .offset(offset), .vref(vref)
    );

    initial begin
        offset = 0.0;
        tccode = 5'd16;

        // Sweep the codes at the corner's temperature and supply
        temp_c = TEMP;
        vdd    = VDD0;
        for (int step = 0; step < 32; step++) begin
            code = step[4:0];
            #1 $display("code %0d %.9f", step, vref);
        end

        // Sweep temperature at the reference code
        code = CODE[4:0];
        for (int step = 0; step <= 33; step++) begin
            temp_c = -40.0 + 5.0 * step;
            #1 $display("temp %.3f %.9f", temp_c, vref);
        end

        // Step the supply at the corner's temperature
        temp_c = TEMP;
        for (int step = 0; step <= 9; step++) begin
            vdd = 2.7 + 0.1 * step;
            #1 $display("supply %.3f %.9f", vdd, vref);
        end

        // Sweep the TC codes at the reference code
        vdd = VDD0;
        for (int step = 0; step < 32; step++) begin
            tccode = step[4:0];
            #1 $display("tc %0d %.9f", step, vref);
        end
        $finish;
    end

endmodule
