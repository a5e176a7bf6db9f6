// ==============================================================================
// pll_lockdet.sv         lock and loss-of-lock detector
// ==============================================================================

module pll_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [1:0] advance,
    input  logic       slip,
    input  logic       outside,
    output logic       locked,
    output logic       lost,
    output logic       early,
    output logic       railed,
    output logic       timeout,
    output logic       slip_clr
);

    // --------------------------------------------------------------------------
    // Windows and limits
    // --------------------------------------------------------------------------
    localparam int WINDOW         = 32;
    localparam int LOCK_WINDOWS   = 8;
    localparam int EARLY_WINDOWS  = 16;
    localparam int TIMEOUT_CYCLES = 750;   // 6 us
    localparam int SLIP_MASK      = 3;     // slip_clr plus two synchroniser stages

    logic signed [3:0] difference;
    logic signed [3:0] sum;
    logic        [4:0] cycle;
    logic        [2:0] clean;
    logic        [4:0] since_lock;
    logic        [9:0] waited;
    logic        [4:0] outside_run;
    logic        [1:0] mask;
    logic              slip_seen;
    logic              dirty;

    assign sum       = difference + $signed({2'b00, advance}) - 4'sd1;
    assign slip_seen = slip && (mask == 2'd0);
    assign dirty     = (sum != 4'sd0) || slip_seen || outside;

    // --------------------------------------------------------------------------
    // Slip flag clear
    // --------------------------------------------------------------------------
    // The pfd flag is held clear while the loop is open. Once seen, it is
    // cleared and ignored until the synchroniser holds the cleared value.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slip_clr <= 1'b1;
            mask     <= '0;
        end else begin
            slip_clr <= !run || slip_seen;
            if (!run)           mask <= '0;
            else if (slip_seen) mask <= 2'(SLIP_MASK);
            else if (mask != 0) mask <= mask - 2'd1;
        end

    // --------------------------------------------------------------------------
    // Windows
    // --------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            locked      <= 1'b0;
            lost        <= 1'b0;
            early       <= 1'b0;
            railed      <= 1'b0;
            timeout     <= 1'b0;
            difference  <= '0;
            cycle       <= '0;
            clean       <= '0;
            since_lock  <= '0;
            waited      <= '0;
            outside_run <= '0;
        end else begin
            lost    <= 1'b0;
            railed  <= 1'b0;
            timeout <= 1'b0;

            if (!run) begin
                locked      <= 1'b0;
                early       <= 1'b0;
                difference  <= '0;
                cycle       <= '0;
                clean       <= '0;
                since_lock  <= '0;
                waited      <= '0;
                outside_run <= '0;

            // acquisition: any difference clears the count and restarts the windows
            end else if (!locked) begin
                if (dirty) begin
                    difference <= '0;
                    cycle      <= '0;
                    clean      <= '0;
                end else begin
                    difference <= sum;
                    cycle      <= cycle + 5'd1;
                    if (cycle == 5'(WINDOW - 1)) begin
                        clean <= clean + 3'd1;
                        if (clean == 3'(LOCK_WINDOWS - 1)) begin
                            locked     <= 1'b1;
                            since_lock <= '0;
                            waited     <= '0;
                        end
                    end
                end

                outside_run <= outside ? outside_run + 5'd1 : '0;
                if (outside && outside_run == 5'(WINDOW - 1))
                    railed <= 1'b1;

                if (waited == 10'(TIMEOUT_CYCLES - 1)) begin
                    timeout <= 1'b1;
                    waited  <= '0;
                end else begin
                    waited <= waited + 10'd1;
                end

            // tracking: the difference accumulates from closure
            end else begin
                difference <= sum;
                cycle      <= cycle + 5'd1;
                if (cycle == 5'(WINDOW - 1) && since_lock != 5'(EARLY_WINDOWS))
                    since_lock <= since_lock + 5'd1;

                if (dirty) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                    early  <= since_lock < 5'(EARLY_WINDOWS);
                end
            end
        end

endmodule
