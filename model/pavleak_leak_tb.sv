// One leakage test run of the sequencer on the real-number model.
`timescale 1ns/1ps

module pavleak_leak_tb;

    parameter real    P           = 0.999;
    parameter real    VOS         = 0.0;
    parameter real    VCMP        = 0.0;
    parameter real    GAIN        = 1.0;
    parameter real    NOISE_SIGMA = 0.0;
    parameter real    Y0          = 0.0;      // state at the test start, V
    parameter integer SEED        = 1;
    parameter real    LEVEL       = 1.2e-3;   // test level INP - INN, V
    parameter integer POL         = 0;
    parameter integer CHARGE      = 2;
    parameter real    PERIOD      = 1000.0;   // ns

    localparam real VCM        = 0.55;
    localparam real HALF_SCALE = 0.125;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       test_start = 1'b0;
    logic       dout;
    logic [1:0] sel_in, sel_ref;
    logic [9:0] k;
    logic       k_ovf, done, first;

    real inp = VCM + LEVEL / 2.0;
    real inn = VCM - LEVEL / 2.0;
    real vrefp = VCM + HALF_SCALE;
    real vrefn = VCM - HALF_SCALE;

    pavleak_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .TEST_START(test_start), .POL(POL[0]),
        .CHARGE(CHARGE[2:0]), .DOUT(dout), .SEL_IN(sel_in), .SEL_REF(sel_ref),
        .K(k), .K_OVF(k_ovf), .DONE(done), .FIRST(first)
    );

    pavleak_model #(
        .P(P), .VOS(VOS), .VCMP(VCMP), .GAIN(GAIN), .NOISE_SIGMA(NOISE_SIGMA),
        .Y0(Y0), .SEED(SEED)
    ) modulator (
        .CLK(clk), .PD(pd), .SEL_IN(sel_in), .SEL_REF(sel_ref), .INP(inp), .INN(inn),
        .VREFP(vrefp), .VREFN(vrefn), .DOUT(dout)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // CHARGED STATE
    // Taken at the strobe of phase II bit 0, before its discharge step.
    real    charged_state = 0.0;
    logic   charged_seen = 1'b0;
    integer charge_cycles = 0;

    // Read 1 ns after the edge, once the sequencer's outputs of that edge have moved.
    always @(posedge clk) begin
        #1;
        if (sel_ref == 2'b01)
            charge_cycles = charge_cycles + 1;
        if (sel_in == 2'b10 && sequencer.state == sequencer.COUNTING &&
            sequencer.count == 0 && !charged_seen) begin
            charged_state = modulator.y;
            charged_seen  = 1'b1;
        end
    end

    // RUN
    integer limit;
    initial begin
        limit = (CHARGE == 0 ? 0 : (1 << (11 + CHARGE))) + 1100;

        #(2.3 * PERIOD) rst_n = 1'b1;
        @(posedge clk) #(PERIOD / 10.0) test_start = 1'b1;

        // The sequencer takes TEST_START at this falling edge, and the next
        // strobe opens the test, so the preset lands after the last normal phi2.
        @(negedge clk) #1 modulator.preset(Y0);
        @(posedge clk) #(PERIOD / 10.0) test_start = 1'b0;

        fork : wait_done
            @(posedge done) disable wait_done;
            begin
                repeat (limit) @(posedge clk);
                disable wait_done;
            end
        join
        repeat (2) @(posedge clk);

        $display("charged_state = %.9e", charged_state);
        $display("charge_cycles = %0d", charge_cycles);
        $display("k = %0d", k);
        $display("k_ovf = %0d", k_ovf);
        $display("first = %0d", first);
        $display("done = %0d", done);
        $display("sel_in_faults = %0d", modulator.sel_in_faults);
        $display("sel_ref_faults = %0d", modulator.sel_ref_faults);
        $finish;
    end

endmodule
