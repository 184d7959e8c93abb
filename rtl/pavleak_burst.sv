// Burst counter of the pavleak modulator's ones.
`timescale 1ns/1ps

module pavleak_burst (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       START,
    input  logic       DOUT,
    output logic [7:0] SUM,
    output logic       VALID
);

    localparam logic [6:0] LAST_BIT = 7'd127;

    logic [7:0] ones;
    logic [6:0] index;           // next bit of the burst
    logic       done;
    logic       start_seen;

    wire reset_n = RST_N & ~PD;

    // CLOCK GATE
    // Latch and AND as in the kit's sg13g2_lgcp_1, so the gated clock stays low
    // through PD and no flip-flop sees a clock edge there.
    logic gated_clk;
`ifdef SYNTHESIS
    sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(CLK), .GATE(~PD));
`else
    logic gate_open;
    always_latch
        if (!CLK)
            gate_open = ~PD;
    assign gated_clk = CLK & gate_open;
`endif

    wire start = START & ~start_seen;

    // COUNT, FALLING EDGE
    // DOUT is sampled on the edge where the sequencer samples it. A burst starts
    // at the release of RST_N or PD, or with the bit of the edge that takes
    // START, and a START inside a burst restarts it from that bit.
    always_ff @(negedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            ones       <= '0;
            index      <= '0;
            done       <= 1'b0;
            start_seen <= 1'b0;
        end else begin
            start_seen <= START;

            if (start) begin
                ones  <= {7'd0, DOUT};
                index <= 7'd1;
                done  <= 1'b0;
            end else if (!done) begin
                ones  <= ones + {7'd0, DOUT};
                index <= index + 7'd1;
                done  <= (index == LAST_BIT);
            end
        end
    end

    // OUTPUTS
    assign SUM   = ones;
    assign VALID = done;

endmodule
