// Self-checking testbench of the burst counter on bit patterns and on the model's bits.
`timescale 1ns/1ps

module tb_pavleak_burst;

    localparam real    PERIOD     = 1000.0;
    localparam real    DOUT_DELAY = 20.0;
    localparam real    P          = 0.999;
    localparam real    VOS        = 5e-6;
    localparam real    VCM        = 0.55;
    localparam real    FULL_SCALE = 0.25;
    localparam integer BITS       = 128;

    // PATTERNS
    localparam integer ZEROS       = 0;
    localparam integer ONES        = 1;
    localparam integer EVERY_THIRD = 2;
    localparam integer SCRAMBLED   = 3;
    localparam integer SINGLE      = 4;
    localparam integer MODEL       = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       start = 1'b0;
    logic       pattern_dout = 1'b0;
    logic       model_dout;
    logic [7:0] sum;
    logic       valid;

    real inp = VCM;
    real inn = VCM;
    real vrefp = VCM + FULL_SCALE / 2.0;
    real vrefn = VCM - FULL_SCALE / 2.0;

    integer failures = 0;
    integer pattern = ZEROS;
    integer marked_cycle = -1;
    integer cycle = 0;

    wire dout = (pattern == MODEL) ? model_dout : pattern_dout;

    pavleak_burst burst (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .START(start), .DOUT(dout), .SUM(sum), .VALID(valid)
    );

    // The model runs in normal mode, the muxes held at their normal codes.
    pavleak_model #(.P(P), .VOS(VOS), .DOUT_DELAY(DOUT_DELAY)) modulator (
        .CLK(clk), .PD(pd), .SEL_IN(2'b00), .SEL_REF(2'b00), .INP(inp), .INN(inn),
        .VREFP(vrefp), .VREFN(vrefn), .DOUT(model_dout)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // PATTERN SOURCE
    // A new bit follows each rising edge after the model's strobe delay, so it
    // is stable at the falling edge.
    function automatic logic pattern_bit(input integer kind, input integer index);
        case (kind)
            ONES:        return 1'b1;
            EVERY_THIRD: return (index % 3) == 0;
            SCRAMBLED:   return ((index * 37 + index / 7) % 11) < 4;
            SINGLE:      return index == marked_cycle;
            default:     return 1'b0;
        endcase
    endfunction

    always @(posedge clk) begin
        cycle = cycle + 1;
        pattern_dout <= #(DOUT_DELAY) pattern_bit(pattern, cycle);
    end

    // CHECKS
    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL at %0t ns: %s", $time / 1000, message);
        end
    endtask

    task automatic check_cleared(input string where);
        check(sum === 8'd0 && valid === 1'b0,
              $sformatf("%s: SUM %0d VALID %b, expected 0 0", where, sum, valid));
    endtask

    // POWER-DOWN WATCH
    // Counts rising edges of the gated clock and register changes once PD has
    // been high for a nanosecond.
    logic   pd_settled = 1'b0;
    integer pd_activity = 0;

    always @(posedge pd) begin
        pd_settled = 1'b0;
        #1 pd_settled = pd;
    end
    always @(negedge pd) pd_settled = 1'b0;

    always @(posedge burst.gated_clk)
        if (pd_settled) pd_activity = pd_activity + 1;
    always @(burst.ones or burst.index or burst.done or burst.start_seen or sum or valid)
        if (pd_settled) pd_activity = pd_activity + 1;

    // START
    // START is raised in phi1, and the falling edge that takes it samples the
    // burst's first bit. Returns the cycle of that bit.
    task automatic raise_start(output integer first_cycle);
        @(posedge clk) #(PERIOD / 10.0);
        start = 1'b1;
        first_cycle = cycle;
    endtask

    // BURST
    // Follows the next falling edges from bit 0, summing DOUT as the bench sees
    // it. SUM must track the sum after each edge, and VALID must rise exactly
    // after the edge of the last bit.
    task automatic burst_bits(input string name, input integer bits, input logic release_start,
                              output integer ones_seen);
        ones_seen = 0;
        for (integer i = 0; i < bits; i++) begin
            @(negedge clk);
            ones_seen = ones_seen + dout;
            #1;
            if (i == 0 && release_start)
                start = 1'b0;
            check(sum === ones_seen[7:0], $sformatf("%s: SUM %0d after bit %0d, expected %0d",
                                                    name, sum, i, ones_seen));
            check(valid === (i == BITS - 1), $sformatf("%s: VALID %b after bit %0d", name, valid, i));
        end
    endtask

    task automatic check_hold(input string name, input integer ones_seen);
        repeat (5) begin
            @(posedge clk) #(PERIOD / 10.0);
            check(valid === 1'b1 && sum === ones_seen[7:0],
                  $sformatf("%s: SUM %0d VALID %b after the burst, expected %0d 1",
                            name, sum, valid, ones_seen));
        end
    endtask

    task automatic full_burst(input string name, input integer expected, output integer ones_seen);
        burst_bits(name, BITS, 1'b1, ones_seen);
        if (expected >= 0)
            check(ones_seen == expected, $sformatf("%s: %0d ones in the burst, pattern has %0d",
                                                   name, ones_seen, expected));
        check_hold(name, ones_seen);
    endtask

    task automatic started_burst(input string name, input integer kind, input integer mark,
                                 input integer expected, output integer ones_seen);
        integer first_cycle, planned;

        // The mark is set a cycle ahead, since a bit is chosen on its rising edge.
        pattern = kind;
        planned = cycle + 2;
        marked_cycle = planned + mark;
        @(posedge clk);
        raise_start(first_cycle);
        check(first_cycle == planned, $sformatf("%s: START in cycle %0d, planned %0d",
                                                name, first_cycle, planned));
        full_burst(name, expected, ones_seen);
    endtask

    // WAKE
    // The first bit is strobed on the first rising edge after the release.
    task automatic wake_burst(input string name, input real level, input logic release_high);
        integer ones_seen;
        real    ideal;

        inp = VCM + level * FULL_SCALE / 2.0;
        inn = VCM - level * FULL_SCALE / 2.0;
        if (release_high)
            @(posedge clk) #(PERIOD / 4.0) pd = 1'b0;
        else
            @(negedge clk) #(PERIOD / 4.0) pd = 1'b0;
        @(posedge clk);
        full_burst(name, -1, ones_seen);

        // A loop from reset ends within a bit and a half of the input's count.
        ideal = BITS * (1.0 + level) / 2.0;
        check(ones_seen >= ideal - 1.5 && ones_seen <= ideal + 1.5,
              $sformatf("%s: %0d ones at %g FS, ideal %g", name, ones_seen, level, ideal));
    endtask

    task automatic power_down(input string where, input logic raise_high);
        if (raise_high)
            @(posedge clk) #(PERIOD / 4.0) pd = 1'b1;
        else
            @(negedge clk) #(PERIOD / 4.0) pd = 1'b1;
        #2 check_cleared(where);
    endtask

    // SEQUENCE
    integer ones_seen, first_cycle, activity_before;

    initial begin
        // reset at power-up, released with CLK low
        #(2.3 * PERIOD);
        check_cleared("in reset");
        pattern = ONES;
        rst_n = 1'b1;
        @(posedge clk);
        full_burst("after RST_N", BITS, ones_seen);

        // known counts
        started_burst("zeros", ZEROS, 0, 0, ones_seen);
        started_burst("ones", ONES, 0, BITS, ones_seen);
        started_burst("every third", EVERY_THIRD, 0, -1, ones_seen);
        check(ones_seen == 42 || ones_seen == 43, $sformatf("every third: %0d ones", ones_seen));
        started_burst("scrambled", SCRAMBLED, 0, -1, ones_seen);
        check(ones_seen > 30 && ones_seen < 70, $sformatf("scrambled: %0d ones", ones_seen));
        started_burst("first bit", SINGLE, 0, 1, ones_seen);
        started_burst("last bit", SINGLE, BITS - 1, 1, ones_seen);
        started_burst("bit before", SINGLE, -1, 0, ones_seen);
        started_burst("bit after", SINGLE, BITS, 0, ones_seen);

        // START inside a burst restarts it from its own edge
        pattern = ONES;
        raise_start(first_cycle);
        burst_bits("before restart", 50, 1'b1, ones_seen);
        raise_start(first_cycle);
        full_burst("restart", BITS, ones_seen);

        // START held high is one start
        raise_start(first_cycle);
        burst_bits("held START", BITS, 1'b0, ones_seen);
        check_hold("held START", ones_seen);
        repeat (200) begin
            @(posedge clk) #(PERIOD / 10.0);
            check(valid === 1'b1 && sum === BITS, $sformatf("held START: SUM %0d VALID %b", sum, valid));
        end
        start = 1'b0;

        // PD in a burst, raised while CLK is high, with START and DOUT moving
        pattern = EVERY_THIRD;
        raise_start(first_cycle);
        burst_bits("before PD", 60, 1'b1, ones_seen);
        power_down("PD in a burst, CLK high", 1'b1);
        activity_before = pd_activity;
        repeat (20) begin
            @(posedge clk) #(PERIOD / 10.0);
            start = ~start;
            check_cleared("in PD");
        end
        start = 1'b0;
        check(pd_activity == activity_before && pd_activity == 0,
              $sformatf("%0d clock edges or register changes in PD", pd_activity));

        // wakes on the model's bits
        pattern = MODEL;
        wake_burst("wake at 0 FS, CLK low", 0.0, 1'b0);
        power_down("PD after VALID, CLK low", 1'b0);
        wake_burst("wake at +0.5 FS, CLK high", 0.5, 1'b1);
        power_down("PD after VALID, CLK high", 1'b1);
        wake_burst("wake at -0.5 FS, CLK low", -0.5, 1'b0);

        // PD in a burst, raised while CLK is low, then a wake
        power_down("PD after VALID, before a wake", 1'b0);
        inp = VCM + 0.9 * FULL_SCALE / 2.0;
        inn = VCM - 0.9 * FULL_SCALE / 2.0;
        @(negedge clk) #(PERIOD / 4.0) pd = 1'b0;
        @(posedge clk);
        burst_bits("before PD, model", 70, 1'b0, ones_seen);
        power_down("PD in a burst, CLK low", 1'b0);
        repeat (10) @(posedge clk);
        check(pd_activity == 0, $sformatf("%0d clock edges or register changes in PD", pd_activity));
        wake_burst("wake at +0.9 FS", 0.9, 1'b1);

        // START held through PD and its release is the wake's own burst
        power_down("PD before START", 1'b1);
        start = 1'b1;
        wake_burst("wake with START held", -0.9, 1'b0);
        start = 1'b0;

        // RST_N in a burst, then a START
        pattern = ONES;
        raise_start(first_cycle);
        burst_bits("before RST_N", 90, 1'b1, ones_seen);
        @(negedge clk) #(PERIOD / 5.0) rst_n = 1'b0;
        #2 check_cleared("RST_N in a burst");
        repeat (3) @(posedge clk);
        #(PERIOD / 10.0) check_cleared("in RST_N");
        @(negedge clk) #(PERIOD / 10.0) rst_n = 1'b1;
        @(posedge clk);
        burst_bits("after RST_N in a burst", 30, 1'b0, ones_seen);
        started_burst("START after RST_N", ONES, 0, BITS, ones_seen);

        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(10000.0 * PERIOD);
        $display("FAIL: watchdog");
        $fatal(1, "testbench did not finish");
    end

endmodule
