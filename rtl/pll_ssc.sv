// ==============================================================================
// pll_ssc.sv             spread-spectrum profile on the NI.F word
// ==============================================================================

module pll_ssc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [29:0] committed,
    input  logic        enable,
    input  logic        wide,
    input  logic        run,
    input  logic        changed,
    output logic [29:0] word
);

    // --------------------------------------------------------------------------
    // Profile
    // --------------------------------------------------------------------------
    localparam int          STEP_CYCLES = 16;
    localparam int          STEPS       = 128;
    localparam logic [7:0]  CENTRE      = 8'(STEPS / 2);
    localparam logic [29:0] WORD_LOW    = 30'(31) << 24;

    logic [7:0]  position;
    logic [7:0]  position_next;
    logic        down;
    logic        down_next;
    logic [3:0]  cycle;
    logic        sweeping;
    logic        moved;

    assign sweeping = run && enable;
    assign moved    = position_next != position;

    // --------------------------------------------------------------------------
    // Triangle, centre first and falling in frequency
    // --------------------------------------------------------------------------
    always_comb begin
        position_next = position;
        down_next     = down;

        if (!sweeping) begin
            position_next = CENTRE;
            down_next     = 1'b1;
        end else if (cycle == 4'(STEP_CYCLES - 1)) begin
            if (down && position == 8'(STEPS)) begin
                down_next     = 1'b0;
                position_next = position - 8'd1;
            end else if (!down && position == 8'd0) begin
                down_next     = 1'b1;
                position_next = 8'd1;
            end else begin
                position_next = down ? position + 8'd1 : position - 8'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            position <= CENTRE;
            down     <= 1'b1;
            cycle    <= '0;
        end else begin
            position <= position_next;
            down     <= down_next;
            cycle    <= sweeping ? cycle + 4'd1 : 4'd0;
        end

    // --------------------------------------------------------------------------
    // Offset below the committed word
    // --------------------------------------------------------------------------
    // position * step is formed by shift and add, MSB first, in the eight
    // cycles after any change of W, the setting or the position. The word is
    // passed on only when the product is complete, so a word that mixes an
    // old step or position with a new one is never sent.
    logic [13:0] step_base;
    logic [14:0] step;
    logic [21:0] offset;
    logic [21:0] partial;
    logic [3:0]  remaining;
    logic [29:0] difference;

    assign step_base  = 14'((committed >> 16) + (committed >> 18) + (committed >> 21));
    assign step       = !enable ? 15'd0 : wide ? {step_base, 1'b0} : {1'b0, step_base};
    assign partial    = {offset[20:0], 1'b0}
                        + (position[3'(remaining - 4'd1)] ? {7'd0, step} : 22'd0);
    assign difference = committed - {8'd0, offset};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            offset    <= '0;
            remaining <= 4'd8;
            word      <= 30'(32) << 24;
        end else if (changed || moved) begin
            offset    <= '0;
            remaining <= 4'd8;
        end else if (remaining != 4'd0) begin
            offset    <= partial;
            remaining <= remaining - 4'd1;
        end else begin
            word <= (difference < WORD_LOW) ? WORD_LOW : difference;
        end

endmodule
