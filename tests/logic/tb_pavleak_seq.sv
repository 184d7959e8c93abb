// Self-checking testbench of the sequencer around the real-number model.
`timescale 1ns/1ps

module tb_pavleak_seq;

    localparam real    PERIOD = 1000.0;
    localparam real    P      = 0.999;
    localparam real    VOS    = 5e-6;
    localparam real    GAIN   = 1.0;
    localparam real    VCMP   = 0.0;
    localparam real    VCM    = 0.55;
    localparam real    LEVEL  = 1.2e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       test_start = 1'b0;
    logic       pol = 1'b0;
    logic [2:0] charge = 3'd1;
    logic       dout;
    logic [1:0] sel_in, sel_ref;
    logic [9:0] k;
    logic       k_ovf, done, first;

    real inp = VCM;
    real inn = VCM;
    real vrefp = VCM + 0.125;
    real vrefn = VCM - 0.125;

    integer failures = 0;

    pavleak_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .TEST_START(test_start), .POL(pol),
        .CHARGE(charge), .DOUT(dout), .SEL_IN(sel_in), .SEL_REF(sel_ref),
        .K(k), .K_OVF(k_ovf), .DONE(done), .FIRST(first)
    );

    pavleak_model #(.P(P), .VOS(VOS), .VCMP(VCMP), .GAIN(GAIN)) modulator (
        .CLK(clk), .PD(pd), .SEL_IN(sel_in), .SEL_REF(sel_ref), .INP(inp), .INN(inn),
        .VREFP(vrefp), .VREFN(vrefn), .DOUT(dout)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // CHECKS
    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL at %0t ns: %s", $time / 1000, message);
        end
    endtask

    task automatic check_normal(input string where);
        check(sel_in === 2'b00 && sel_ref === 2'b00,
              $sformatf("%s: SEL_IN %b SEL_REF %b, expected 00 00", where, sel_in, sel_ref));
    endtask

    task automatic check_cleared(input string where);
        check_normal(where);
        check(done === 1'b0 && k_ovf === 1'b0 && k === 10'd0,
              $sformatf("%s: DONE %b K_OVF %b K %0d, expected all 0", where, done, k_ovf, k));
    endtask

    // A code may move on the CLK edge that starts its phase's half period or inside the other half
    // period, never on the edge that ends it (the phases close a gate delay after that edge), and
    // never outside 00 to 10.
    realtime rise_time = -1.0;
    realtime fall_time = -1.0;

    always @(posedge clk) rise_time = $realtime;
    always @(negedge clk) fall_time = $realtime;

    always @(sel_in)
        if (rst_n && !pd)
            check(!((clk === 1'b1 && $realtime != rise_time) || $realtime == fall_time) && sel_in !== 2'b11,
                  $sformatf("SEL_IN moved to %b in phi1", sel_in));

    always @(sel_ref)
        if (rst_n && !pd)
            check(!((clk === 1'b0 && $realtime != fall_time) || $realtime == rise_time) && sel_ref !== 2'b11,
                  $sformatf("SEL_REF moved to %b in phi2", sel_ref));

    // POWER-DOWN WATCH
    // Counts rising edges of the gated clock and register changes once PD has
    // been high for a nanosecond. A gated clock that is high when PD rises
    // still falls with CLK, onto registers that are held in reset.
    logic   pd_settled = 1'b0;
    integer pd_activity = 0;

    always @(posedge pd) begin
        pd_settled = 1'b0;
        #1 pd_settled = pd;
    end
    always @(negedge pd) pd_settled = 1'b0;

    always @(posedge sequencer.gated_clk)
        if (pd_settled) pd_activity = pd_activity + 1;
    always @(sequencer.state or sequencer.count or sequencer.first_bit or sequencer.overflow or
             sequencer.start_seen or sequencer.polarity or sequencer.charge_code or sel_in or sel_ref)
        if (pd_settled) pd_activity = pd_activity + 1;

    // REFERENCE COUNT
    // Phase II of the difference equation from a charged state: the index of
    // the first bit that differs from bit 0.
    function automatic integer reference_k(input real start, input real level);
        real    y;
        logic   first_value;
        y = start;
        first_value = (y > VCMP);
        for (integer j = 0; j < 1023; j++) begin
            if ((y > VCMP) != first_value)
                return j;
            y = P * y - ((y > VCMP) ? 1.0 : -1.0) * GAIN * level + GAIN * VOS;
        end
        return 1023;
    endfunction

    // TEST START
    // TEST_START is raised in phi1 and taken at the following falling edge; the
    // preset, if any, is written just after that edge's charge transfer.
    task automatic start_test(input logic polarity, input logic [2:0] charge_code,
                              input real level, input logic use_preset, input real preset);
        @(posedge clk) #(PERIOD / 10.0);
        pol = polarity;
        charge = charge_code;
        inp = VCM + level / 2.0;
        inn = VCM - level / 2.0;
        test_start = 1'b1;
        @(negedge clk) #1;
        if (use_preset)
            modulator.preset(preset);
    endtask

    // ONE CHECKED RUN
    // Walks every cycle of phase I and phase II, checking the mux codes, the
    // cycle counts, FIRST, K against the reference count, and the direction
    // of the discharge.
    task automatic checked_run(input string name, input logic polarity, input logic [2:0] charge_code,
                               input real level, input logic use_preset, input real preset,
                               output integer k_seen, output real charged);
        integer charge_cycles, expected_k, steps;
        logic [1:0] feed_code;
        real previous;
        logic monotonic;

        charge_cycles = (charge_code == 0) ? 0 : (1 << (11 + charge_code));
        feed_code = polarity ? 2'b01 : 2'b00;
        start_test(polarity, charge_code, level, use_preset, preset);

        // phase I
        for (integer c = 0; c < charge_cycles; c++) begin
            @(posedge clk) #1;
            if (c == 1) test_start = 1'b0;
            check(sel_in === ((c % 32 == 0) ? feed_code : 2'b10),
                  $sformatf("%s: phase I cycle %0d SEL_IN %b", name, c, sel_in));
            @(negedge clk) #1;
            check(sel_ref === 2'b01, $sformatf("%s: phase I cycle %0d SEL_REF %b", name, c, sel_ref));
            check(!done, $sformatf("%s: DONE in phase I", name));
        end

        // phase II
        steps = 0;
        monotonic = 1'b1;
        charged = 0.0;
        previous = 0.0;
        while (!done && steps < 1100) begin
            @(posedge clk) #1;
            test_start = 1'b0;
            if (steps == 0) begin
                charged = modulator.y;
                expected_k = reference_k(charged, level);
            end else if (polarity ? modulator.y <= previous : modulator.y >= previous) begin
                monotonic = 1'b0;
            end
            previous = modulator.y;
            check(sel_in === 2'b10, $sformatf("%s: phase II bit %0d SEL_IN %b", name, steps, sel_in));
            @(negedge clk) #1;
            check(sel_ref === 2'b10, $sformatf("%s: phase II bit %0d SEL_REF %b", name, steps, sel_ref));
            steps = steps + 1;
        end

        // One test-level step per compared bit, bits 0 to K.
        k_seen = k;
        check(done === 1'b1, $sformatf("%s: no DONE after %0d phase II cycles", name, steps));
        check(k == expected_k, $sformatf("%s: K %0d, reference %0d", name, k, expected_k));
        check(steps == k + 1, $sformatf("%s: %0d phase II cycles for K %0d", name, steps, k));
        check(k_ovf === (expected_k == 1023), $sformatf("%s: K_OVF %b", name, k_ovf));
        check(first === (charged > VCMP), $sformatf("%s: FIRST %b for state %g", name, first, charged));
        if (expected_k < 1023)
            check(monotonic, $sformatf("%s: phase II did not discharge %s", name,
                                       polarity ? "upwards" : "downwards"));

        // DONE holds and the muxes return to normal, read in phi2, when each code
        // holds the value of its next phase
        repeat (5) begin
            @(negedge clk) #(PERIOD / 10.0);
            check(done === 1'b1 && k == k_seen, $sformatf("%s: DONE or K lost", name));
            check_normal({name, " after DONE"});
        end
    endtask

    // SEQUENCE
    integer k_pos, k_neg, k_direct, k_direct_neg, k_zero;
    real charged_pos, charged_neg, charged_unused;
    integer activity_before;
    integer reset_faults;

    initial begin
        // normal mode after reset
        #(2.3 * PERIOD);
        check_cleared("in reset");
        rst_n = 1'b1;
        inp = VCM + 0.03;
        inn = VCM - 0.03;
        repeat (20) begin
            @(posedge clk) #(PERIOD / 10.0);
            check_cleared("normal mode");
        end

        // full sequence, both polarities
        checked_run("positive", 1'b0, 3'd1, LEVEL, 1'b1, 0.0, k_pos, charged_pos);
        check(charged_pos > 0.035 && charged_pos < 0.045,
              $sformatf("positive charged state %g V", charged_pos));
        check(first === 1'b1, "FIRST not 1 at POL = 0");

        checked_run("negative", 1'b1, 3'd1, LEVEL, 1'b0, 0.0, k_neg, charged_neg);
        check(charged_neg < -0.028 && charged_neg > -0.036,
              $sformatf("negative charged state %g V", charged_neg));
        check(first === 1'b0, "FIRST not 0 at POL = 1");
        check(k_neg > 20 && k_neg < 40, $sformatf("negative run K %0d", k_neg));
        check(k_pos > k_neg, $sformatf("offset should lengthen the positive run (%0d, %0d)", k_pos, k_neg));

        // CHARGE = 0 from the same charged states
        checked_run("direct positive", 1'b0, 3'd0, LEVEL, 1'b1, charged_pos, k_direct, charged_unused);
        check(k_direct == k_pos, $sformatf("direct entry K %0d, full sequence %0d", k_direct, k_pos));
        checked_run("direct negative", 1'b1, 3'd0, LEVEL, 1'b1, charged_neg, k_direct_neg, charged_unused);
        check(k_direct_neg == k_neg, $sformatf("direct entry K %0d, full sequence %0d", k_direct_neg, k_neg));

        // zero test level never crosses
        checked_run("zero level", 1'b0, 3'd0, 0.0, 1'b1, 0.010, k_zero, charged_unused);
        check(k_zero == 1023 && k_ovf === 1'b1 && done === 1'b1,
              $sformatf("zero level: K %0d K_OVF %b DONE %b", k_zero, k_ovf, done));
        check(first === 1'b1, "zero level: FIRST should give the sign of the state");

        // a new TEST_START clears DONE and K_OVF
        start_test(1'b0, 3'd1, LEVEL, 1'b0, 0.0);
        #(PERIOD / 10.0);
        check(done === 1'b0 && k_ovf === 1'b0, "DONE or K_OVF survived TEST_START");

        // TEST_START held high is one start, and a pulse inside a run is ignored
        repeat (40) @(posedge clk);
        test_start = 1'b0;
        repeat (40) @(posedge clk);
        #(PERIOD / 10.0) test_start = 1'b1;
        @(posedge clk) #(PERIOD / 10.0) test_start = 1'b0;
        check(sequencer.state == sequencer.CHARGING && sequencer.count > 70 && sequencer.count < 90,
              $sformatf("restart inside phase I (cycle %0d)", sequencer.count));

        // PD in phase I, raised while CLK is high
        repeat (100) @(posedge clk);
        #(PERIOD / 4.0) pd = 1'b1;
        #2 check_cleared("PD in phase I");
        check(first === 1'b0, "FIRST not cleared by PD");
        activity_before = pd_activity;
        repeat (30) @(posedge clk);
        test_start = 1'b1;
        repeat (3) @(posedge clk);
        test_start = 1'b0;
        check(pd_activity == activity_before && pd_activity == 0,
              $sformatf("%0d clock edges or register changes in PD", pd_activity));
        @(negedge clk) #(PERIOD / 10.0) pd = 1'b0;
        repeat (10) begin
            @(posedge clk) #(PERIOD / 10.0);
            check_cleared("after PD in phase I");
        end

        // PD in phase II, raised while CLK is low
        start_test(1'b0, 3'd0, LEVEL, 1'b1, 0.040);
        repeat (10) @(posedge clk);
        test_start = 1'b0;
        check(sequencer.state == sequencer.COUNTING, "phase II not reached");
        @(negedge clk) #(PERIOD / 5.0) pd = 1'b1;
        #2 check_cleared("PD in phase II");
        repeat (30) @(posedge clk);
        check(pd_activity == 0, $sformatf("%0d clock edges or register changes in PD", pd_activity));
        @(posedge clk) #(PERIOD / 5.0) pd = 1'b0;
        repeat (10) begin
            @(posedge clk) #(PERIOD / 10.0);
            check_cleared("after PD in phase II");
        end

        // PD after DONE, and RST_N inside a run
        checked_run("before PD", 1'b0, 3'd0, LEVEL, 1'b1, 0.030, k_direct, charged_unused);
        @(posedge clk) #(PERIOD / 3.0) pd = 1'b1;
        #2 check_cleared("PD after DONE");
        repeat (3) @(posedge clk);
        @(negedge clk) #(PERIOD / 10.0) pd = 1'b0;

        start_test(1'b1, 3'd2, LEVEL, 1'b0, 0.0);
        repeat (300) @(posedge clk);
        test_start = 1'b0;
        // The model flags the reset's own move of SEL_REF in phi2, which is
        // allowed, so that one is taken out of its count.
        @(negedge clk) #(PERIOD / 5.0);
        reset_faults = modulator.sel_in_faults + modulator.sel_ref_faults;
        rst_n = 1'b0;
        #2 check_cleared("RST_N in phase I");
        reset_faults = modulator.sel_in_faults + modulator.sel_ref_faults - reset_faults;
        repeat (3) @(posedge clk);
        @(negedge clk) #(PERIOD / 10.0) rst_n = 1'b1;

        // a full run still works after both resets
        checked_run("after resets", 1'b0, 3'd0, LEVEL, 1'b1, charged_pos, k_direct, charged_unused);
        check(k_direct == k_pos, $sformatf("K %0d after resets, %0d before", k_direct, k_pos));

        check(reset_faults <= 1, $sformatf("%0d mux moves at RST_N", reset_faults));
        check(modulator.sel_in_faults + modulator.sel_ref_faults - reset_faults == 0,
              $sformatf("model saw %0d SEL_IN and %0d SEL_REF timing faults",
                        modulator.sel_in_faults, modulator.sel_ref_faults));

        $display("k_pos = %0d", k_pos);
        $display("k_neg = %0d", k_neg);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(40000.0 * PERIOD);
        $display("FAIL: watchdog");
        $fatal(1, "testbench did not finish");
    end

endmodule
