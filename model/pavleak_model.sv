// Real-number model of the pavleak modulator seen from its digital pins.
`timescale 1ns/1ps

module pavleak_model #(
    parameter real    P           = 0.999,  // integrator leak
    parameter real    VOS         = 0.0,    // input-referred integrator offset, V
    parameter real    VCMP        = 0.0,    // comparator threshold, V
    parameter real    GAIN        = 1.0,    // Cs/Ci
    parameter real    NOISE_SIGMA = 0.0,    // kT/C noise per cycle, differential, V
    parameter real    Y0          = 0.0,    // integrator state at time zero, V
    parameter integer SEED        = 1,
    parameter real    DOUT_DELAY  = 20.0    // strobe to DOUT, ns
) (
    input  logic       CLK,
    input  logic       PD,
    input  logic [1:0] SEL_IN,
    input  logic [1:0] SEL_REF,
    input  real        INP,
    input  real        INN,
    input  real        VREFP,
    input  real        VREFN,
    output logic       DOUT
);

    real    y = Y0;               // V(OUTP) - V(OUTN)
    real    x;                    // input mux output held in phi1
    logic   bit_value = 1'b0;
    integer seed = SEED;
    integer cycles = 0;
    integer sel_in_faults = 0;    // SEL_IN moved in phi1, or an unused code
    integer sel_ref_faults = 0;   // SEL_REF moved in phi2, or an unused code

    initial DOUT = 1'b0;

    // INPUT MUX
    function automatic real input_mux(input logic [1:0] code);
        case (code)
            2'b00:   return INP - INN;
            2'b01:   return INN - INP;
            default: return 0.0;
        endcase
    endfunction

    // DAC AND TEST MUX
    function automatic real dac_mux(input logic [1:0] code, input logic value);
        real reference;
        case (code)
            2'b00:   reference = VREFP - VREFN;
            2'b10:   reference = INP - INN;
            default: reference = 0.0;
        endcase
        return value ? reference : -reference;
    endfunction

    // STROBE AND PHI1 SAMPLE
    always @(posedge CLK) begin
        if (!PD) begin
            bit_value = (y > VCMP);
            x = input_mux(SEL_IN);
            if (SEL_IN == 2'b11)
                sel_in_faults = sel_in_faults + 1;
            DOUT <= #(DOUT_DELAY) bit_value;
        end
    end

    // PHI2 CHARGE TRANSFER
    always @(negedge CLK) begin
        if (!PD) begin
            if (SEL_REF == 2'b11)
                sel_ref_faults = sel_ref_faults + 1;
            y = P * y + GAIN * (x - dac_mux(SEL_REF, bit_value) + VOS);
            if (NOISE_SIGMA != 0.0)
                y = y + NOISE_SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
            cycles = cycles + 1;
        end
    end

    // POWER-DOWN RESET
    always @(PD) begin
        if (PD === 1'b1) begin
            y = 0.0;
            x = 0.0;
            bit_value = 1'b0;
            DOUT <= 1'b0;
        end
    end

    // PRESET
    // Stands in for a state written onto Ci between two strobes.
    task automatic preset(input real value);
        y = value;
    endtask

    // MUX TIMING
    // A code may only move while the phase that uses it is off.
    always @(SEL_IN)
        if (CLK === 1'b1 && PD === 1'b0)
            sel_in_faults = sel_in_faults + 1;

    always @(SEL_REF)
        if (CLK === 1'b0 && PD === 1'b0)
            sel_ref_faults = sel_ref_faults + 1;

endmodule
