// -----------------------------------------------------------------------------
// lofsartwin_logic.sv            SAR control of both channels
// -----------------------------------------------------------------------------

module lofsartwin_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision_a,
    input  logic       decision_b,
    output logic       track_a,
    output logic       track_b,
    output logic       compare_enable_a,
    output logic       compare_enable_b,
    output logic [9:0] code_a,
    output logic [9:0] code_b,
    output logic [9:0] data,
    output logic       data_valid,
    output logic       data_channel
);

    logic       reset;
    logic [1:0] reset_sync;
    logic [3:0] cycle_a;
    logic [3:0] cycle_b;
    logic [9:0] result_a;
    logic [9:0] result_b;
    logic       complete_a;
    logic       complete_b;

    // Reset asserts at once and releases on a rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b11;
        else
            reset_sync <= {reset_sync[0], 1'b0};
    end
    assign reset = reset_sync[1];

    sequencer sequencer (
        .clk          (clk),
        .reset        (reset),
        .result_a     (result_a),
        .complete_a   (complete_a),
        .result_b     (result_b),
        .complete_b   (complete_b),
        .cycle_a      (cycle_a),
        .cycle_b      (cycle_b),
        .data         (data),
        .data_valid   (data_valid),
        .data_channel (data_channel)
    );

    sar_channel channel_a (
        .clk             (clk),
        .reset           (reset),
        .cycle           (cycle_a),
        .decision        (decision_a),
        .track           (track_a),
        .compare_enable  (compare_enable_a),
        .code            (code_a),
        .result          (result_a),
        .result_complete (complete_a)
    );

    sar_channel channel_b (
        .clk             (clk),
        .reset           (reset),
        .cycle           (cycle_b),
        .decision        (decision_b),
        .track           (track_b),
        .compare_enable  (compare_enable_b),
        .code            (code_b),
        .result          (result_b),
        .result_complete (complete_b)
    );

endmodule
