// ==============================================================================
// pll_fbcount.sv         fb edge counter and its transfer to clk_ref
// ==============================================================================

module pll_fbcount (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       rst_async_n,
    input  logic       fb,
    output logic [1:0] advance
);

    // --------------------------------------------------------------------------
    // Gray counter, fb domain
    // --------------------------------------------------------------------------
    logic       fb_rst_n;
    logic [3:0] count;
    logic [3:0] count_next;
    logic [3:0] gray;

    pll_reset_sync u_fb_reset (
        .clk        (fb),
        .rst_n      (rst_async_n),
        .rst_sync_n (fb_rst_n)
    );

    assign count_next = count + 4'd1;

    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end

    // --------------------------------------------------------------------------
    // Transfer to clk_ref
    // --------------------------------------------------------------------------
    // The count is sampled on the falling edge, 4 ns away from the rising edge
    // that fb aligns to in lock, so a locked loop never lands in the aperture.
    logic [3:0] gray_sampled;
    logic [3:0] gray_synced;

    pll_capture #(.WIDTH(4), .FALLING(1'b1)) u_sample (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (gray),
        .q     (gray_sampled)
    );

    pll_sync #(.WIDTH(4)) u_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (gray_sampled),
        .q     (gray_synced)
    );

    // --------------------------------------------------------------------------
    // Advance per reference cycle
    // --------------------------------------------------------------------------
    logic [3:0] binary;
    logic [3:0] binary_last;
    logic [3:0] difference;

    assign binary = {gray_synced[3],
                     ^gray_synced[3:2],
                     ^gray_synced[3:1],
                     ^gray_synced[3:0]};

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) binary_last <= '0;
        else        binary_last <= binary;

    assign difference = binary - binary_last;
    assign advance    = (difference > 4'd3) ? 2'd3 : difference[1:0];

endmodule
