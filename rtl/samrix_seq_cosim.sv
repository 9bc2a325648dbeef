// Flat-vector wrapper of samrix_seq for ngspice d_cosim (Icarus).

`timescale 1ns / 1ps
`default_nettype none

module samrix_seq_cosim (
    input  logic [2:0] seq_in,
    output logic [6:0] seq_out
);

    // seq_in is {comp_out, test_clk, test_en}, seq_out is
    // {force_p, force_n, bleed_off, sel_node, sel_win, comp_clk, test_sdo}.
    // d_cosim maps the first net of each bracket in the deck to the MSB.
    samrix_seq sequencer (
        .test_en  (seq_in[0]),
        .test_clk (seq_in[1]),
        .comp_out (seq_in[2]),
        .force_p  (seq_out[6]),
        .force_n  (seq_out[5]),
        .bleed_off(seq_out[4]),
        .sel_node (seq_out[3]),
        .sel_win  (seq_out[2]),
        .comp_clk (seq_out[1]),
        .test_sdo (seq_out[0])
    );

endmodule

`default_nettype wire
