// Leakage test sequencer for the pavleak modulator.
`timescale 1ns/1ps

module pavleak_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       TEST_START,
    input  logic       POL,
    input  logic [2:0] CHARGE,
    input  logic       DOUT,
    output logic [1:0] SEL_IN,
    output logic [1:0] SEL_REF,
    output logic [9:0] K,
    output logic       K_OVF,
    output logic       DONE,
    output logic       FIRST
);

    // CODES
    localparam logic [1:0] IN_STRAIGHT = 2'b00;
    localparam logic [1:0] IN_CROSSED  = 2'b01;
    localparam logic [1:0] IN_GROUNDED = 2'b10;
    localparam logic [1:0] REF_NORMAL  = 2'b00;
    localparam logic [1:0] REF_GROUND  = 2'b01;
    localparam logic [1:0] REF_TEST    = 2'b10;

    typedef enum logic [1:0] {
        NORMAL    = 2'd0,
        CHARGING  = 2'd1,
        COUNTING  = 2'd2,
        FINISHED  = 2'd3
    } state_t;

    state_t      state;
    logic [17:0] count;          // phase I cycle, then the phase II bit index
    logic [2:0]  charge_code;
    logic        polarity;
    logic        start_seen;
    logic        first_bit;
    logic        overflow;
    logic [1:0]  sel_in_next;    // SEL_IN for the next phi1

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

    // PHASE I LENGTH
    // The last cycle of phase I has every bit of the 2^(11 + CHARGE) window set.
    logic [17:0] last_charge;
    assign last_charge = 18'h3ffff >> (3'd7 - charge_code);

    wire start     = TEST_START & ~start_seen;
    wire idle      = (state == NORMAL) || (state == FINISHED);
    wire next_feed = (count[4:0] == 5'd31);

    // SEQUENCE, FALLING EDGE
    // DOUT is sampled here, where the bit of this cycle's strobe is stable. The
    // code of the next phi1 is chosen here too, but SEL_IN moves on the rising
    // edge, since phi1 closes a gate delay after this edge.
    always_ff @(negedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= NORMAL;
            count       <= '0;
            charge_code <= '0;
            polarity    <= 1'b0;
            start_seen  <= 1'b0;
            first_bit   <= 1'b0;
            overflow    <= 1'b0;
            sel_in_next <= IN_STRAIGHT;
        end else begin
            start_seen <= TEST_START;

            case (state)
                NORMAL, FINISHED: begin
                    if (start) begin
                        charge_code <= CHARGE;
                        polarity    <= POL;
                        first_bit   <= 1'b0;
                        overflow    <= 1'b0;
                        count       <= '0;
                        if (CHARGE == 3'd0) begin
                            state  <= COUNTING;
                            sel_in_next <= IN_GROUNDED;
                        end else begin
                            state  <= CHARGING;
                            sel_in_next <= POL ? IN_CROSSED : IN_STRAIGHT;
                        end
                    end
                end

                CHARGING: begin
                    if (count == last_charge) begin
                        state  <= COUNTING;
                        count  <= '0;
                        sel_in_next <= IN_GROUNDED;
                    end else begin
                        count  <= count + 18'd1;
                        sel_in_next <= next_feed ? (polarity ? IN_CROSSED : IN_STRAIGHT)
                                            : IN_GROUNDED;
                    end
                end

                COUNTING: begin
                    if (count == 18'd0) begin
                        first_bit <= DOUT;
                        count     <= 18'd1;
                    end else if (DOUT != first_bit) begin
                        state  <= FINISHED;
                        sel_in_next <= IN_STRAIGHT;
                    end else if (count == 18'd1023) begin
                        state    <= FINISHED;
                        overflow <= 1'b1;
                        sel_in_next <= IN_STRAIGHT;
                    end else begin
                        count <= count + 18'd1;
                    end
                end
            endcase
        end
    end

    // MUX CODES
    // Each code moves on the CLK edge that starts the half period of the phase
    // that uses it. The clock generator opens that phase only after its
    // non-overlap gap, and the other phase has closed by then.
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            SEL_IN <= IN_STRAIGHT;
        else
            SEL_IN <= sel_in_next;
    end

    // SEL_REF follows the state of the cycle before, as it stood before this
    // edge, so it is stable through the phi2 that uses it.
    always_ff @(negedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            SEL_REF <= REF_NORMAL;
        else
            case (state)
                CHARGING: SEL_REF <= REF_GROUND;
                COUNTING: SEL_REF <= REF_TEST;
                default:  SEL_REF <= REF_NORMAL;
            endcase
    end

    // OUTPUTS
    assign DONE  = (state == FINISHED);
    assign K_OVF = overflow;
    assign FIRST = first_bit;
    assign K     = (state == COUNTING || state == FINISHED) ? count[9:0] : 10'd0;

endmodule
