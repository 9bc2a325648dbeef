// Reset test of samrix_seq: outputs known after test_en falls, from any input state

`timescale 1ns / 1ps
`default_nettype none

module seq_reset_tb;

    localparam real PERIOD      = 20.0;
    localparam int  OUTPUTS     = 7;
    localparam int  CLOCK_KINDS = 5;
    localparam int  COMP_KINDS  = 4;
    localparam int  POWER_CASES = CLOCK_KINDS * COMP_KINDS;
    localparam int  RUN_CYCLES  = 64;
    localparam int  PRINT_LIMIT = 40;

    // Bookkeeping
    int    unknowns = 0;
    int    samples  = 0;
    int    cases    = 0;
    int    printed  = 0;
    string case_name = "start";

    function automatic logic level(input int kind);
        case (kind)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic sample(input logic [OUTPUTS-1:0] outputs, input string where);
        int unknown_here;
        unknown_here = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown_here++;
        samples  += OUTPUTS;
        unknowns += unknown_here;
        if (unknown_here > 0) begin
            if (printed < PRINT_LIMIT)
                $display("UNKNOWN %s: force_p force_n bleed_off sel_node sel_win comp_clk test_sdo at %b %s",
                         case_name, outputs, where);
            printed++;
        end
    endtask

    // Power-up
    // Every flop starts at X with test_en unknown. One sequencer is placed for
    // each pair of test_clk state (0, 1, X, Z or toggling) and comp_out state
    // (0, 1, X or Z), and test_en falls for all of them at once.
    logic                           power_en;
    logic [POWER_CASES-1:0]         power_clk;
    logic [POWER_CASES-1:0]         power_comp;
    wire  [OUTPUTS*POWER_CASES-1:0] power_out;

    for (genvar unit = 0; unit < POWER_CASES; unit++) begin : power_up
        samrix_seq sequencer (
            .test_en  (power_en),
            .test_clk (power_clk[unit]),
            .comp_out (power_comp[unit]),
            .force_p  (power_out[OUTPUTS*unit+6]),
            .force_n  (power_out[OUTPUTS*unit+5]),
            .bleed_off(power_out[OUTPUTS*unit+4]),
            .sel_node (power_out[OUTPUTS*unit+3]),
            .sel_win  (power_out[OUTPUTS*unit+2]),
            .comp_clk (power_out[OUTPUTS*unit+1]),
            .test_sdo (power_out[OUTPUTS*unit])
        );
    end

    initial begin
        power_en = 1'bx;
        for (int unit = 0; unit < POWER_CASES; unit++) begin
            power_clk[unit]  = (unit / COMP_KINDS < CLOCK_KINDS - 1) ? level(unit / COMP_KINDS) : 1'b0;
            power_comp[unit] = level(unit % COMP_KINDS);
        end
    end

    always begin
        #(PERIOD / 2);
        for (int unit = (CLOCK_KINDS - 1) * COMP_KINDS; unit < POWER_CASES; unit++)
            power_clk[unit] = !power_clk[unit];
    end

    // Running sequencer
    // Its comparator answers from a fixed-seed shift register at each strobe.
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

    logic [7:0] answers = 8'b1011_0101;

    always @(posedge comp_clk) begin
        #2;
        answers  = {answers[6:0], answers[7] ^ answers[5] ^ answers[4] ^ answers[3]};
        comp_out = answers[0];
    end

    function automatic logic [OUTPUTS-1:0] dut_outputs();
        return {force_p, force_n, bleed_off, sel_node, sel_win, comp_clk, test_sdo};
    endfunction

    task automatic tick();
        #(PERIOD / 2);
        test_clk = 1'b1;
        #(PERIOD / 2);
        test_clk = 1'b0;
    endtask

    task automatic start_run();
        test_en  = 1'b0;
        test_clk = 1'b0;
        comp_out = 1'b0;
        repeat (3) tick();
        test_en = 1'b1;
    endtask

    // Phase map
    // One clean run records the phase after each rising edge, so every phase can
    // be cut in its middle cycle.
    int    phase_at [1:RUN_CYCLES];
    int    phase_count;
    string phase_name [8];
    int    phase_middle [8];

    task automatic map_phases();
        int    first;
        string names [8];
        start_run();
        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            tick();
            phase_at[cycle] = int'(dut.phase);
            names[phase_at[cycle] % 8] = dut.phase.name();
        end
        phase_count = 0;
        first = 1;
        for (int cycle = 2; cycle <= RUN_CYCLES + 1; cycle++) begin
            if (cycle > RUN_CYCLES || phase_at[cycle] != phase_at[first]) begin
                if (phase_count < 8) begin
                    phase_name[phase_count]   = names[phase_at[first] % 8];
                    phase_middle[phase_count] = (first + cycle - 1) / 2;
                end
                phase_count++;
                first = cycle;
            end
        end
    endtask

    // Cut in a running sequence
    // test_en falls in the chosen cycle, with test_clk high or low, and then
    // test_clk and comp_out walk through every pair of 0, 1, X and Z, and the
    // clock toggles, while test_en stays low.
    task automatic cut_run(input int cut_cycle, input logic clock_high);
        start_run();
        repeat (cut_cycle - 1) tick();
        #(PERIOD / 2);
        test_clk = 1'b1;
        if (!clock_high) begin
            #(PERIOD / 2);
            test_clk = 1'b0;
        end
        #(PERIOD / 4);
        test_en = 1'b0;
        #1;
        sample(dut_outputs(), "just after test_en fell");
        for (int clock_kind = 0; clock_kind < 4; clock_kind++) begin
            for (int comp_kind = 0; comp_kind < 4; comp_kind++) begin
                test_clk = level(clock_kind);
                comp_out = level(comp_kind);
                #(PERIOD / 2);
                sample(dut_outputs(), $sformatf("with test_clk %b and comp_out %b", test_clk, comp_out));
            end
        end
        test_clk = 1'b0;
        for (int comp_kind = 0; comp_kind < 4; comp_kind++) begin
            comp_out = level(comp_kind);
            repeat (2) begin
                #(PERIOD / 2);
                test_clk = !test_clk;
                #1;
                sample(dut_outputs(), $sformatf("after a test_clk edge with comp_out %b", comp_out));
            end
        end
    endtask

    initial begin
        // Power-up
        #(PERIOD / 2);
        power_en = 1'b0;
        #1;
        repeat (20) begin
            for (int unit = 0; unit < POWER_CASES; unit++) begin
                if (unit / COMP_KINDS == CLOCK_KINDS - 1)
                    case_name = $sformatf("power_up_clock_toggling_comp_%b", level(unit % COMP_KINDS));
                else
                    case_name = $sformatf("power_up_clock_%b_comp_%b", level(unit / COMP_KINDS),
                                          level(unit % COMP_KINDS));
                sample(power_out[OUTPUTS*unit +: OUTPUTS], $sformatf("at %0.0f ns", $realtime));
            end
            #(PERIOD / 2);
        end
        cases += POWER_CASES;

        // Between the synchroniser edges, then the middle of every phase
        map_phases();
        for (int clock_high = 0; clock_high < 2; clock_high++) begin
            case_name = $sformatf("synchroniser_clock_%0d", clock_high);
            cases++;
            if (clock_high)
                $display("cut between the synchroniser edges with test_clk high");
            else
                $display("cut between the synchroniser edges with test_clk low");
            cut_run(1, clock_high);
        end
        for (int phase = 0; phase < phase_count && phase < 8; phase++) begin
            for (int clock_high = 0; clock_high < 2; clock_high++) begin
                case_name = $sformatf("%s_cycle_%0d_clock_%0d", phase_name[phase],
                                      phase_middle[phase], clock_high);
                cases++;
                if (clock_high)
                    $display("cut %s in cycle %0d with test_clk high", phase_name[phase], phase_middle[phase]);
                else
                    $display("cut %s in cycle %0d with test_clk low", phase_name[phase], phase_middle[phase]);
                cut_run(phase_middle[phase], clock_high);
            end
        end

        if (printed > PRINT_LIMIT) $display("UNKNOWN %0d more sample times not listed", printed - PRINT_LIMIT);
        $display("phases = %0d", phase_count);
        $display("cases = %0d", cases);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    // Watchdog on simulated time
    initial begin
        #(100 * RUN_CYCLES * PERIOD);
        $display("WATCHDOG %s: the cases did not finish", case_name);
        $finish;
    end

endmodule

`default_nettype wire
