// -----------------------------------------------------------------------------
// sequencer.sv                   Frame counter and output merge
// -----------------------------------------------------------------------------

module sequencer (
    input  logic       clk,
    input  logic       reset,
    input  logic [9:0] result_a,
    input  logic       complete_a,
    input  logic [9:0] result_b,
    input  logic       complete_b,
    output logic [3:0] cycle_a,
    output logic [3:0] cycle_b,
    output logic [9:0] data,
    output logic       data_valid,
    output logic       data_channel
);

    logic word_a;
    logic word_b;
    logic word_clk;

    // Frame counter
    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            cycle_a <= 4'd0;
        else if (cycle_a == 4'd11)
            cycle_a <= 4'd0;
        else
            cycle_a <= cycle_a + 4'd1;
    end

    // Channel B runs six cycles behind channel A
    assign cycle_b = (cycle_a < 4'd6) ? cycle_a + 4'd6 : cycle_a - 4'd6;

    // Output words from complete frames, one clock of data_valid each
    assign word_a = cycle_a == 4'd11 && complete_a;
    assign word_b = cycle_b == 4'd11 && complete_b;

    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            data_valid <= 1'b0;
        else
            data_valid <= word_a || word_b;
    end

    // The word registers run on a clock gated to the rising edges that end a
    // frame of either channel. They sample the counter at the edge that clears
    // it, and the flow's hold repair covers that.
    clock_gate word_gate (
        .clk       (clk),
        .enable    (cycle_a == 4'd11 || cycle_b == 4'd11),
        .gated_clk (word_clk)
    );

    always_ff @(posedge word_clk or posedge reset) begin
        if (reset) begin
            data         <= 10'd0;
            data_channel <= 1'b0;
        end else if (word_a) begin
            data         <= result_a;
            data_channel <= 1'b0;
        end else if (word_b) begin
            data         <= result_b;
            data_channel <= 1'b1;
        end
    end

endmodule
