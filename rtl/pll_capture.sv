// ==============================================================================
// pll_capture.sv         first flop rank on an asynchronous input
// ==============================================================================

module pll_capture #(
    parameter int WIDTH   = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    if (FALLING) begin : g_falling
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) q <= '0;
            else        q <= d;
    end else begin : g_rising
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) q <= '0;
            else        q <= d;
    end

endmodule
