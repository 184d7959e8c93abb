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
    parameter real    DOUT_DELAY  = 20.0,   // strobe to DOUT, ns
    parameter real    PHASE_DELAY = 0.5     // CLK edge to the charge transfer, ns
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

    // STROBE
    always @(posedge CLK) begin
        if (!PD) begin
            bit_value = (y > VCMP);
            DOUT <= #(DOUT_DELAY) bit_value;
        end
    end

    // PHI1 SAMPLE AND PHI2 CHARGE TRANSFER
    // Both are taken a little after the falling edge, since phi1 samples until its end and the
    // sequencer sets SEL_REF on that same edge for the phi2 that follows.
    always @(negedge CLK) begin
        if (!PD) begin
            #(PHASE_DELAY);
            x = input_mux(SEL_IN);
            if (SEL_IN == 2'b11)
                sel_in_faults = sel_in_faults + 1;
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
    // The clock generator opens a phase a non-overlap gap after the CLK edge that starts its half period
    // and closes it a gate delay after the edge that ends it. A code may therefore move on the edge that
    // starts its phase's half period or inside the other half period, never on the edge that ends it.
    realtime rise_time = -1.0;
    realtime fall_time = -1.0;

    always @(posedge CLK) rise_time = $realtime;
    always @(negedge CLK) fall_time = $realtime;

    always @(SEL_IN)
        if (PD === 1'b0 && ((CLK === 1'b1 && $realtime != rise_time) || $realtime == fall_time))
            sel_in_faults = sel_in_faults + 1;

    always @(SEL_REF)
        if (PD === 1'b0 && ((CLK === 1'b0 && $realtime != fall_time) || $realtime == rise_time))
            sel_ref_faults = sel_ref_faults + 1;

endmodule
