// -----------------------------------------------------------------------------
// clock_gate.sv                  Latch-based clock gate
// -----------------------------------------------------------------------------

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS

    // The _2 drive gives the registers a faster edge than the _1, which leaves
    // the hold repair fewer delay cells to insert.
    sky130_fd_sc_hd__dlclkp_2 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

`else

    logic enable_held;

    always_latch begin
        if (!clk)
            enable_held = enable;
    end

    assign gated_clk = clk & enable_held;

`endif

endmodule
