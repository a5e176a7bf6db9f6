// ==============================================================================
// aperture_capture.sv    capture flop with a random 100 ps aperture
// ==============================================================================

// Stands in for the capture flop in the aperture build. A bit that changes
// within 50 ps either side of the sampling edge is captured old or new at
// random. q changes 50 ps after the edge, far inside the next stage's margin.
module pll_capture #(
    parameter int WIDTH   = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    integer           seed = 1;
    integer           hits = 0;
    logic [WIDTH-1:0] delayed;
    logic [WIDTH-1:0] old_bits;
    logic [WIDTH-1:0] new_bits;
    wire              sample = FALLING ? !clk : clk;

    always @(d)
        delayed <= #50ps d;

    always @(posedge sample or negedge rst_n)
        if (!rst_n) begin
            q <= '0;
        end else begin
            old_bits = delayed;
            #50ps;
            new_bits = d;
            for (int i = 0; i < WIDTH; i++)
                if (old_bits[i] !== new_bits[i] && !$isunknown(old_bits[i])) begin
                    hits = hits + 1;
                    q[i] <= ($random(seed) & 1) ? new_bits[i] : old_bits[i];
                end else begin
                    q[i] <= new_bits[i];
                end
        end

endmodule
