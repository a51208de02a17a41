// -----------------------------------------------------------------------------
// lofsartwin_cosim.sv            Vector wrapper for d_cosim
// -----------------------------------------------------------------------------

// vlnggen orders ports by width, and its bridge code handles at most 32 bits a
// port, so the outputs are split into two vectors of different widths. The
// Makefile checks the order that Verilator gave them.
module lofsartwin_cosim (
    input  logic [3:0]  inputs,
    output logic [11:0] words,
    output logic [23:0] controls
);

    lofsartwin_logic logic_core (
        .clk              (inputs[3]),
        .rst_n            (inputs[2]),
        .decision_a       (inputs[1]),
        .decision_b       (inputs[0]),
        .track_a          (controls[23]),
        .track_b          (controls[22]),
        .compare_enable_a (controls[21]),
        .compare_enable_b (controls[20]),
        .code_a           (controls[19:10]),
        .code_b           (controls[9:0]),
        .data             (words[11:2]),
        .data_valid       (words[1]),
        .data_channel     (words[0])
    );

endmodule
