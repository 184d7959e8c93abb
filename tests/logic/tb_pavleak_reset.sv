// Reset test of the sequencer and the burst counter: no output may stay unknown after RST_N or PD.
`timescale 1ns/1ps

module tb_pavleak_reset;

    localparam real PERIOD = 1000.0;

    logic clk = 1'b0;
    logic dout = 1'b0;
    logic test_start = 1'b0;
    logic pol = 1'b1;
    logic [2:0] charge = 3'd0;

    // One sequencer and one burst counter are reset by RST_N alone, the
    // others by PD alone. Both controls start unknown, as at power-up, and
    // settle 1 ns later.
    logic reset_rst_n, reset_pd, pd_rst_n, pd_pd;

    initial begin
        #1;
        reset_rst_n = 1'b0;
        reset_pd = 1'b0;
        pd_rst_n = 1'b1;
        pd_pd = 1'b1;
    end

    logic [1:0] rst_sel_in, rst_sel_ref, pd_sel_in, pd_sel_ref;
    logic [9:0] rst_k, pd_k;
    logic       rst_k_ovf, rst_done, rst_first, pd_k_ovf, pd_done, pd_first;
    logic [7:0] rst_sum, pd_sum;
    logic       rst_valid, pd_valid;

    pavleak_seq by_rst_n (
        .CLK(clk), .RST_N(reset_rst_n), .PD(reset_pd), .TEST_START(test_start), .POL(pol),
        .CHARGE(charge), .DOUT(dout), .SEL_IN(rst_sel_in), .SEL_REF(rst_sel_ref), .K(rst_k),
        .K_OVF(rst_k_ovf), .DONE(rst_done), .FIRST(rst_first)
    );

    pavleak_seq by_pd (
        .CLK(clk), .RST_N(pd_rst_n), .PD(pd_pd), .TEST_START(test_start), .POL(pol),
        .CHARGE(charge), .DOUT(dout), .SEL_IN(pd_sel_in), .SEL_REF(pd_sel_ref), .K(pd_k),
        .K_OVF(pd_k_ovf), .DONE(pd_done), .FIRST(pd_first)
    );

    pavleak_burst burst_by_rst_n (
        .CLK(clk), .RST_N(reset_rst_n), .PD(reset_pd), .START(test_start), .DOUT(dout),
        .SUM(rst_sum), .VALID(rst_valid)
    );

    pavleak_burst burst_by_pd (
        .CLK(clk), .RST_N(pd_rst_n), .PD(pd_pd), .START(test_start), .DOUT(dout),
        .SUM(pd_sum), .VALID(pd_valid)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    localparam integer WIDTH = 26;

    wire [WIDTH-1:0] rst_outputs = {rst_sel_in, rst_sel_ref, rst_k, rst_k_ovf, rst_done, rst_first,
                                    rst_sum, rst_valid};
    wire [WIDTH-1:0] pd_outputs  = {pd_sel_in, pd_sel_ref, pd_k, pd_k_ovf, pd_done, pd_first,
                                    pd_sum, pd_valid};

    // Each output bit is counted once, however many checkpoints find it unknown.
    logic [WIDTH-1:0] rst_unknown = '0;
    logic [WIDTH-1:0] pd_unknown = '0;
    integer unknown_outputs;

    task automatic checkpoint;
        for (integer i = 0; i < WIDTH; i++) begin
            if (rst_outputs[i] !== 1'b0 && rst_outputs[i] !== 1'b1) rst_unknown[i] = 1'b1;
            if (pd_outputs[i] !== 1'b0 && pd_outputs[i] !== 1'b1) pd_unknown[i] = 1'b1;
        end
    endtask

    initial begin
        // held in reset from power-up
        #(PERIOD * 2.3) checkpoint();

        // released, with the inputs moving
        reset_rst_n = 1'b1;
        pd_pd = 1'b0;
        repeat (3) @(posedge clk) #(PERIOD / 10.0) checkpoint();
        test_start = 1'b1;
        repeat (20) begin
            @(posedge clk) #(PERIOD / 10.0) dout = ~dout;
            checkpoint();
        end
        test_start = 1'b0;

        // the other reset of each
        reset_pd = 1'b1;
        pd_rst_n = 1'b0;
        #(PERIOD * 3.1) checkpoint();
        reset_pd = 1'b0;
        pd_rst_n = 1'b1;
        repeat (5) @(posedge clk) #(PERIOD / 10.0) checkpoint();

        unknown_outputs = 0;
        for (integer i = 0; i < WIDTH; i++)
            unknown_outputs = unknown_outputs + rst_unknown[i] + pd_unknown[i];
        if (unknown_outputs != 0)
            $display("unknown after RST_N: %b, after PD: %b", rst_unknown, pd_unknown);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
