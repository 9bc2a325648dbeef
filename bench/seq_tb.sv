// Self-checking testbench of samrix_seq around a behavioural window comparator

`timescale 1ns / 1ps
`default_nettype none

module seq_tb;

    // Tester
    localparam real PERIOD = 20.0;

    // Windows and load node levels
    // The drops stand for the forced node with the bleed on (709 to 959 mV over
    // the corners), the forced node with the bleed cut (1017 mV or more), the
    // off node, and both switches sharing the current.
    localparam real VDD         = 1.8;
    localparam real WINDOW_HIGH = VDD - 0.25;
    localparam real WINDOW_LOW  = VDD - 0.99;
    localparam real HELD_DROP   = 0.80;
    localparam real DEEP_DROP   = 1.30;
    localparam real OFF_DROP    = 0.05;
    localparam real SHARED_DROP = 0.40;

    // Comparator timing
    // A good comparator decides within 2.6 ns at ss_cold. The output path of
    // the late case adds 23 ns, so comp_out moves 5 ns after the sampling edge.
    localparam real RESOLVE     = 2.0;
    localparam real OUTPUT_FAST = 0.5;
    localparam real OUTPUT_LATE = 23.0;

    // Word timing
    // The sequencer keeps its default parameters, which are repeated here. The
    // word then starts 44 cycles after test_en rises and ends at cycle 56, as
    // the analog self-test decks assume.
    localparam int         SETTLE      = 6;
    localparam int         RECOVER     = 10;
    localparam int         SETTLE_MIN  = 4;
    localparam int         WORD_START  = 2 + RECOVER + 2 * (SETTLE + 5) + (SETTLE + 3) + 1;
    localparam int         WORD_BITS   = 12;
    localparam int         RUN_CYCLES  = WORD_START + WORD_BITS + 40;
    localparam int         STROBES     = 8;
    localparam logic [7:0] EXPECTED    = 8'b0110_1100;
    localparam int         CASES       = 14;

    logic test_en;
    logic test_clk;
    logic comp_out;
    wire  force_p;
    wire  force_n;
    wire  bleed_off;
    wire  sel_node;
    wire  sel_win;
    wire  comp_clk;
    wire  test_sdo;

    samrix_seq dut (
        .test_en  (test_en),
        .test_clk (test_clk),
        .comp_out (comp_out),
        .force_p  (force_p),
        .force_n  (force_n),
        .bleed_off(bleed_off),
        .sel_node (sel_node),
        .sel_win  (sel_win),
        .comp_clk (comp_clk),
        .test_sdo (test_sdo)
    );

    // Check bookkeeping
    int    failures = 0;
    int    checks   = 0;
    int    cases    = 0;
    string case_name = "start";

    task automatic check(input logic ok, input string reason);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s", case_name, reason);
        end
    endtask

    // Tester clock
    // The clock keeps its phase while stopped, so a restart lands on the same grid.
    logic clock_on = 1'b0;

    initial test_clk = 1'b0;

    always begin
        #(PERIOD / 2);
        if (clock_on) test_clk = !test_clk;
    end

    // Load nodes and windows
    function automatic real load_level(input logic forced, input logic other_forced, input logic bleed_cut);
        if (forced && !other_forced) return VDD - (bleed_cut ? DEEP_DROP : HELD_DROP);
        if (!forced && other_forced) return VDD - OFF_DROP;
        return VDD - SHARED_DROP;
    endfunction

    real ifp_level;
    real ifn_level;
    real node_level;
    real window_level;

    always @* begin
        ifp_level    = load_level(force_p, force_n, bleed_off);
        ifn_level    = load_level(force_n, force_p, bleed_off);
        node_level   = sel_node ? ifn_level : ifp_level;
        window_level = sel_win ? WINDOW_LOW : WINDOW_HIGH;
    end

    // Comparator model
    // The hold capacitors follow the selected node and window while comp_clk is
    // low and hold from its rise. The latch resolves RESOLVE later if comp_clk is
    // still high, and precharges both sides when comp_clk falls. The SR latch
    // behind it keeps the last decision through the precharge, so comp_out only
    // moves on a new decision.
    real  output_delay = OUTPUT_FAST;
    int   flip_strobe  = -1;
    logic stuck        = 1'b0;
    logic stuck_value  = 1'b0;

    logic set_n   = 1'b1;
    logic reset_n = 1'b1;
    logic latch_q = 1'b0;
    logic answer  = 1'b0;
    int   strobe_index = 0;
    real  lo_changed   = 0.0;

    always @(force_p or force_n or bleed_off) lo_changed = $realtime;

    always @(posedge test_en) strobe_index = 0;

    always @(posedge comp_clk) begin : strobe
        logic decision;
        check_plan(strobe_index);
        decision = node_level > window_level;
        if (strobe_index == flip_strobe) decision = !decision;
        strobe_index++;
        #(RESOLVE);
        if (comp_clk === 1'b1) begin
            set_n   = !decision;
            reset_n = decision;
        end
    end

    always @(negedge comp_clk) begin
        set_n   = 1'b1;
        reset_n = 1'b1;
    end

    always @(negedge set_n) latch_q = 1'b1;
    always @(negedge reset_n) latch_q = 1'b0;

    always @(latch_q) answer <= #(output_delay) latch_q;

    assign comp_out = stuck ? stuck_value : answer;

    // Strobe plan
    // Each row is {force_p, force_n, bleed_off, sel_node, sel_win} for one strobe.
    function automatic logic [4:0] plan_row(input int index);
        case (index)
            0:       return 5'b100_00;
            1:       return 5'b100_01;
            2:       return 5'b100_10;
            3:       return 5'b010_10;
            4:       return 5'b010_11;
            5:       return 5'b010_00;
            6:       return 5'b101_00;
            7:       return 5'b101_01;
            default: return 5'bxxx_xx;
        endcase
    endfunction

    task automatic check_plan(input int index);
        logic [4:0] state;
        state = {force_p, force_n, bleed_off, sel_node, sel_win};
        check(index < STROBES, $sformatf("strobe %0d beyond the eight of a run", index + 1));
        if (index < STROBES) begin
            check(state === plan_row(index),
                  $sformatf("strobe %0d with force_p force_n bleed_off sel_node sel_win at %b, expected %b",
                            index + 1, state, plan_row(index)));
            check($realtime - lo_changed >= SETTLE_MIN * PERIOD,
                  $sformatf("strobe %0d only %0.1f ns after the LO state changed", index + 1,
                            $realtime - lo_changed));
        end
    endtask

    // Case set-up
    // The SR latch is cleared before every case, so the first bit of the late
    // case is known.
    task automatic start_case(input string name);
        test_en = 1'b0;
        clock_on = 1'b1;
        repeat (4) @(negedge test_clk);
        case_name    = name;
        cases++;
        output_delay = OUTPUT_FAST;
        flip_strobe  = -1;
        stuck        = 1'b0;
        stuck_value  = 1'b0;
        latch_q      = 1'b0;
        answer       = 1'b0;
    endtask

    // Word capture
    // The tester raises test_en and samples test_sdo on every falling edge of
    // test_clk, so sample n is the bit after the n-th rising edge.
    logic [1:RUN_CYCLES] trace;

    task automatic capture_run();
        @(negedge test_clk);
        test_en = 1'b1;
        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(negedge test_clk);
            trace[cycle] = test_sdo;
        end
    endtask

    task automatic check_word(input logic [7:0] raw_expected, input logic pass_expected);
        logic [WORD_BITS-1:0] word;
        int                   first_high;

        first_high = 0;
        for (int cycle = WORD_START - 1; cycle >= 1; cycle--)
            if (trace[cycle] !== 1'b0) first_high = cycle;
        check(first_high == 0, $sformatf("test_sdo not low before the word, cycle %0d", first_high));

        word = '0;
        for (int cycle = WORD_START; cycle < WORD_START + WORD_BITS; cycle++)
            word = {word[WORD_BITS-2:0], trace[cycle]};

        check(word[11:10] === 2'b10, $sformatf("start bits %b, expected 10", word[11:10]));
        check(word[9:2] === raw_expected, $sformatf("raw bits %b, expected %b", word[9:2], raw_expected));
        check(word[1] === pass_expected, $sformatf("pass bit %b, expected %b", word[1], pass_expected));
        check((word[1] === 1'b0 || word[1] === 1'b1) && word[0] === !word[1],
              $sformatf("not-pass bit %b with pass bit %b", word[0], word[1]));

        first_high = 0;
        for (int cycle = RUN_CYCLES; cycle >= WORD_START + WORD_BITS; cycle--)
            if (trace[cycle] !== 1'b0) first_high = cycle;
        check(first_high == 0, $sformatf("test_sdo not low after the word, cycle %0d", first_high));

        check(strobe_index == STROBES, $sformatf("%0d strobes, expected %0d", strobe_index, STROBES));
    endtask

    task automatic check_reset_outputs(input string when);
        logic [6:0] outputs;
        outputs = {force_p, force_n, bleed_off, sel_node, sel_win, comp_clk, test_sdo};
        check(outputs === 7'b0,
              $sformatf("force_p force_n bleed_off sel_node sel_win comp_clk test_sdo at %b %s",
                        outputs, when));
    endtask

    // Dead clock
    // test_en is held high for a whole run with test_clk stopped low, then
    // stopped high. Nothing may leave reset.
    task automatic hold_dead_clock(input logic level);
        logic sdo_seen;
        logic clk_seen;
        @(negedge test_clk);
        clock_on = 1'b0;
        test_clk = level;
        #(PERIOD / 4);
        test_en = 1'b1;
        sdo_seen = 1'b0;
        clk_seen = 1'b0;
        repeat (2 * RUN_CYCLES) begin
            #(PERIOD / 2);
            if (test_sdo !== 1'b0) sdo_seen = 1'b1;
            if (comp_clk !== 1'b0) clk_seen = 1'b1;
        end
        check(!sdo_seen, $sformatf("test_sdo left low with test_clk stopped at %b", level));
        check(!clk_seen, $sformatf("comp_clk left low with test_clk stopped at %b", level));
        test_en = 1'b0;
        #(PERIOD / 4);
        test_clk = 1'b0;
        clock_on = 1'b1;
    endtask

    // Restart in step 3
    // test_en falls in cycle 38 of the run, four cycles into step 3 and ahead
    // of its strobes, as in the restart deck. It rises again at the next falling
    // edge of test_clk, so it is low across one rising edge. Every output is
    // checked just after the fall and just after that rising edge.
    task automatic cut_in_step3();
        @(negedge test_clk);
        test_en = 1'b1;
        @(posedge bleed_off);
        repeat (5) @(negedge test_clk);
        #(PERIOD / 4);
        test_en = 1'b0;
        #1;
        check_reset_outputs("just after test_en fell in step 3");
        @(posedge test_clk);
        #1;
        check_reset_outputs("after a rising edge with test_en low");
        check(strobe_index == 6, $sformatf("%0d strobes before the cut, expected 6", strobe_index));
    endtask

    // Cases
    initial begin
        test_en = 1'b0;

        start_case("good_part");
        capture_run();
        check_word(EXPECTED, 1'b1);

        for (int bit_index = 0; bit_index < STROBES; bit_index++) begin
            start_case($sformatf("raw_bit_%0d_wrong", bit_index + 1));
            flip_strobe = bit_index;
            capture_run();
            check_word(EXPECTED ^ (8'h80 >> bit_index), 1'b0);
        end

        start_case("comp_out_stuck_0");
        stuck       = 1'b1;
        stuck_value = 1'b0;
        capture_run();
        check_word(8'h00, 1'b0);

        start_case("comp_out_stuck_1");
        stuck       = 1'b1;
        stuck_value = 1'b1;
        capture_run();
        check_word(8'hff, 1'b0);

        start_case("dead_test_clk");
        hold_dead_clock(1'b0);
        hold_dead_clock(1'b1);

        // Each sample reads the previous decision, the first one the cleared latch.
        start_case("late_strobe");
        output_delay = OUTPUT_LATE;
        capture_run();
        check_word({1'b0, EXPECTED[7:1]}, 1'b0);

        start_case("cut_in_step3_and_restart");
        cut_in_step3();
        capture_run();
        check_word(EXPECTED, 1'b1);

        test_en = 1'b0;
        clock_on = 1'b0;
        check(cases == CASES, $sformatf("%0d cases run, expected %0d", cases, CASES));
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog on simulated time
    initial begin
        #(CASES * 200 * PERIOD);
        $display("FAIL %s: watchdog, the cases did not finish", case_name);
        $finish;
    end

endmodule

`default_nettype wire
