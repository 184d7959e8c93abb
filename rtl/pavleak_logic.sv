// Logic of the pavleak modulator: leakage test sequencer and burst counter.
`timescale 1ns/1ps

module pavleak_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       TEST_START,
    input  logic       BURST_START,
    input  logic       POL,
    input  logic [2:0] CHARGE,
    input  logic       DOUT,
    output logic [1:0] SEL_IN,
    output logic [1:0] SEL_REF,
    output logic [9:0] K,
    output logic       K_OVF,
    output logic       DONE,
    output logic       FIRST,
    output logic [7:0] SUM,
    output logic       VALID
);

    pavleak_seq sequencer (
        .CLK        (CLK),
        .RST_N      (RST_N),
        .PD         (PD),
        .TEST_START (TEST_START),
        .POL        (POL),
        .CHARGE     (CHARGE),
        .DOUT       (DOUT),
        .SEL_IN     (SEL_IN),
        .SEL_REF    (SEL_REF),
        .K          (K),
        .K_OVF      (K_OVF),
        .DONE       (DONE),
        .FIRST      (FIRST)
    );

    pavleak_burst burst (
        .CLK   (CLK),
        .RST_N (RST_N),
        .PD    (PD),
        .START (BURST_START),
        .DOUT  (DOUT),
        .SUM   (SUM),
        .VALID (VALID)
    );

endmodule
