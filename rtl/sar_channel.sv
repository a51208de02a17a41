// -----------------------------------------------------------------------------
// sar_channel.sv                 One channel's SAR register and frame
// -----------------------------------------------------------------------------

module sar_channel (
    input  logic       clk,
    input  logic       reset,
    input  logic [3:0] cycle,
    input  logic       decision,
    output logic       track,
    output logic       compare_enable,
    output logic [9:0] code,
    output logic [9:0] result,
    output logic       result_complete
);

    localparam logic [9:0] TRACK_CODE = 10'd512;

    // A frame counts as complete only when a whole track phase preceded it
    logic primed;
    logic result_clk;

    // Controls move on the falling edge, half a cycle after each decision
    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            track          <= 1'b0;
            compare_enable <= 1'b0;
            code           <= TRACK_CODE;
        end else begin
            case (cycle)
                4'd11: begin
                    code           <= TRACK_CODE;
                    track          <= 1'b1;
                    compare_enable <= 1'b0;
                end
                4'd1: begin
                    track          <= 1'b0;
                    compare_enable <= primed;
                end
                4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10: begin
                    if (compare_enable) begin
                        code[4'd11 - cycle] <= decision;
                        code[4'd10 - cycle] <= 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    // The result registers run on the inverted clock, gated to the falling
    // edge of cycle 11, the only edge at which they load. They sample
    // compare_enable and code at the edge that clears them, and the flow's
    // hold repair covers that.
    clock_gate result_gate (
        .clk       (~clk),
        .enable    (cycle == 4'd11),
        .gated_clk (result_clk)
    );

    always_ff @(posedge result_clk or posedge reset) begin
        if (reset) begin
            result          <= 10'd0;
            result_complete <= 1'b0;
            primed          <= 1'b0;
        end else begin
            // only a complete frame loads, so result never holds the
            // comparator's state from before its first evaluation
            if (compare_enable)
                result <= {code[9:1], decision};
            result_complete <= compare_enable;
            primed          <= 1'b1;
        end
    end

endmodule
