// ==============================================================================
// pll_search.sv          binary band search on fb counts
// ==============================================================================

module pll_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [1:0] advance,
    output logic [3:0] trial,
    output logic       div_rst,
    output logic       done
);

    // --------------------------------------------------------------------------
    // Step timing
    // --------------------------------------------------------------------------
    localparam int WAIT_CYCLES  = 4;
    localparam int SYNC_LATENCY = 2;       // falling-edge sample to advance
    localparam int COUNT_CYCLES = 128;
    localparam int THRESHOLD    = 128;

    typedef enum logic [1:0] {
        IDLE,
        RESTART,
        SETTLE,
        COUNT
    } state_t;

    state_t     state;
    logic [1:0] position;
    logic [6:0] cycles;
    logic [8:0] count;
    logic [8:0] total;
    logic       fast;

    assign total = count + 9'(advance);
    assign fast  = total >= 9'(THRESHOLD);

    // --------------------------------------------------------------------------
    // Trials, MSB first
    // --------------------------------------------------------------------------
    // A count at or above the threshold means the oscillator is fast, so the
    // trial bit stays set and adds capacitance.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state    <= IDLE;
            trial    <= 4'b1000;
            position <= 2'd3;
            cycles   <= '0;
            count    <= '0;
            div_rst  <= 1'b0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                state   <= IDLE;
                div_rst <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        trial    <= 4'b1000;
                        position <= 2'd3;
                        if (start) begin
                            div_rst <= 1'b1;
                            state   <= RESTART;
                        end
                    end

                    RESTART: begin
                        div_rst <= 1'b0;
                        cycles  <= '0;
                        state   <= SETTLE;
                    end

                    // the window opens at the falling edge of the last wait cycle
                    SETTLE:
                        if (cycles == 7'(WAIT_CYCLES + SYNC_LATENCY - 1)) begin
                            cycles <= '0;
                            count  <= '0;
                            state  <= COUNT;
                        end else begin
                            cycles <= cycles + 7'd1;
                        end

                    COUNT:
                        if (cycles == 7'(COUNT_CYCLES - 1)) begin
                            trial[position] <= fast;
                            if (position == 2'd0) begin
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                trial[position - 2'd1] <= 1'b1;
                                position <= position - 2'd1;
                                div_rst  <= 1'b1;
                                state    <= RESTART;
                            end
                        end else begin
                            count  <= total;
                            cycles <= cycles + 7'd1;
                        end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
