// ==============================================================================
// pll_sync.sv            two-flop synchroniser
// ==============================================================================

module pll_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    pll_capture #(.WIDTH(WIDTH)) u_capture (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (d),
        .q     (meta)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) q <= '0;
        else        q <= meta;

endmodule
