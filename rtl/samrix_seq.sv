// Self-test sequencer for the Samrix core.
// While test_en is high it freezes the LO in three states (force_p, force_n,
// force_p with the bleed off), strobes the window comparator eight times and
// then sends a 12-bit word on test_sdo: 1, 0, the eight raw bits, pass, not pass.
// It runs once per rising test_en and is held in reset while test_en is low.

`timescale 1ns / 1ps
`default_nettype none

module samrix_seq #(
    parameter int SETTLE  = 6,
    parameter int RECOVER = 10
) (
    input  logic test_en,
    input  logic test_clk,
    input  logic comp_out,
    output logic force_p,
    output logic force_n,
    output logic bleed_off,
    output logic sel_node,
    output logic sel_win,
    output logic comp_clk,
    output logic test_sdo
);

    if (SETTLE < 4) begin : settle_check
        $error("samrix_seq: SETTLE must be at least 4");
    end

    localparam logic [7:0] EXPECTED = 8'b0110_1100;
    localparam int         WORD_BITS = 12;
    localparam int         COUNT_BITS = $clog2((SETTLE + 6 > RECOVER ? SETTLE + 6 : RECOVER) + 1);

    typedef enum logic [2:0] {
        IDLE,
        STEP1,
        STEP2,
        STEP3,
        RELEASE,
        SHIFT,
        DONE
    } phase_t;

    // Reset synchroniser
    // test_en low clears everything at once, and its rising edge reaches the
    // core only through two flops, so the release is synchronous to test_clk.
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge test_clk or negedge test_en) begin
        if (!test_en) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // Sequence position
    phase_t                  phase, phase_next;
    logic [COUNT_BITS-1:0]   count, count_next;
    logic [COUNT_BITS-1:0]   last_count;

    always_comb begin
        case (phase)
            STEP1, STEP2: last_count = COUNT_BITS'(SETTLE + 4);
            STEP3:        last_count = COUNT_BITS'(SETTLE + 2);
            SHIFT:        last_count = COUNT_BITS'(WORD_BITS - 1);
            // Mp1's gate recovers slowly when a run ends with the bleed off, because Cc
            // discharges into vbp through the bias resistor, so the sequencer waits in IDLE
            // for RECOVER cycles before it freezes the LO.
            IDLE:         last_count = COUNT_BITS'(RECOVER - 1);
            default:      last_count = '0;
        endcase
    end

    always_comb begin
        phase_next = phase;
        count_next = count + 1'b1;
        if (phase == DONE) begin
            count_next = count;
        end else if (count == last_count) begin
            count_next = '0;
            case (phase)
                IDLE:    phase_next = STEP1;
                STEP1:   phase_next = STEP2;
                STEP2:   phase_next = STEP3;
                STEP3:   phase_next = RELEASE;
                RELEASE: phase_next = SHIFT;
                default: phase_next = DONE;
            endcase
        end
    end

    // Output decode for the next cycle
    // Every step settles for SETTLE cycles with the first comparison already
    // selected, then alternates comp_clk high and low, moving the selectors on
    // the cycles where comp_clk is low.
    logic                  in_step;
    logic                  evaluating;
    logic [COUNT_BITS-1:0] since_settle;
    logic [1:0]            compare_index;

    assign in_step       = (phase_next == STEP1) || (phase_next == STEP2) || (phase_next == STEP3);
    assign evaluating    = in_step && (count_next >= COUNT_BITS'(SETTLE));
    assign since_settle  = count_next - COUNT_BITS'(SETTLE) + 1'b1;
    assign compare_index = evaluating ? since_settle[2:1] : 2'd0;

    always_ff @(posedge test_clk or negedge run_n) begin
        if (!run_n) begin
            phase     <= IDLE;
            count     <= '0;
            force_p   <= 1'b0;
            force_n   <= 1'b0;
            bleed_off <= 1'b0;
            sel_node  <= 1'b0;
            sel_win   <= 1'b0;
            comp_clk  <= 1'b0;
        end else begin
            phase     <= phase_next;
            count     <= count_next;
            force_p   <= (phase_next == STEP1) || (phase_next == STEP3);
            force_n   <= (phase_next == STEP2);
            bleed_off <= (phase_next == STEP3);
            sel_node  <= in_step && ((compare_index == 2'd2) ^ (phase_next == STEP2));
            sel_win   <= in_step && compare_index[0];
            comp_clk  <= evaluating && since_settle[0];
        end
    end

    // Result word
    // The raw bits are shifted into the middle of the word register as they
    // are sampled, on the edge that ends each comp_clk high cycle. The word's
    // top bit is test_sdo itself, so it stays low until the frame is loaded.
    logic [WORD_BITS-1:0] word;
    logic                 pass;

    assign pass     = (word[9:2] == EXPECTED);
    assign test_sdo = word[WORD_BITS-1];

    always_ff @(posedge test_clk or negedge run_n) begin
        if (!run_n) begin
            word <= '0;
        end else if (comp_clk) begin
            word[9:2] <= {word[8:2], comp_out};
        end else if (phase == RELEASE) begin
            word <= {2'b10, word[9:2], pass, !pass};
        end else if (phase == SHIFT) begin
            word <= {word[WORD_BITS-2:0], 1'b0};
        end
    end

endmodule

`default_nettype wire
