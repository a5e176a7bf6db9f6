// ==============================================================================
// pll_seq.sv             start-up sequencer, stored band and relock
// ==============================================================================

module pll_seq (
    input  logic       clk,
    input  logic       rst_n,

    // register requests
    input  logic       ctrl_enable,
    input  logic       relock_request,
    input  logic       search_request,
    input  logic       band_write,
    input  logic [3:0] band_wdata,

    // loop status
    input  logic [1:0] advance,
    input  logic       search_done,
    input  logic [3:0] search_trial,
    input  logic       lost,
    input  logic       locked,
    input  logic       early,
    input  logic       railed,
    input  logic       timeout,
    input  logic       frac_mode,

    // controls
    output logic       enable,
    output logic       amp_fast,
    output logic       hold,
    output logic       pump_en,
    output logic       run,
    output logic       search_start,
    output logic       searching,
    output logic [3:0] stored,
    output logic [3:0] band,
    output logic       cal_fail,
    output logic       frac_en,
    output logic       narrow,
    output logic       narrow_retimed
);

    // --------------------------------------------------------------------------
    // States and limits
    // --------------------------------------------------------------------------
    localparam int START_COUNTS  = 8;
    localparam int HOLD_CYCLES   = 13;     // 0.1 us
    localparam int NARROW_CYCLES = 250;    // 2 us from loop closure

    typedef enum logic [2:0] {
        OFF,
        START,
        SEARCH,
        TRACK,
        RELOCK
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [3:0] started;
    logic [3:0] held;
    logic       failures;
    logic       failure;
    logic       from_search;
    logic       override;
    logic       starting;
    logic [7:0] closed;

    // a relock that ends early or railed counts as failed
    assign failure = (lost && early) || (railed && !from_search);

    // --------------------------------------------------------------------------
    // Next state
    // --------------------------------------------------------------------------
    always_comb begin
        state_next = state;

        if (!ctrl_enable)
            state_next = OFF;
        else
            case (state)
                OFF:
                    state_next = START;

                START:
                    if (started >= 4'(START_COUNTS)) begin
                        if (override || band_write) state_next = RELOCK;
                        else                        state_next = SEARCH;
                    end

                SEARCH:
                    if (band_write)       state_next = RELOCK;
                    else if (search_done) state_next = TRACK;

                TRACK:
                    if (search_request)                     state_next = SEARCH;
                    else if (relock_request || band_write)  state_next = RELOCK;
                    else if (failure && failures)           state_next = SEARCH;
                    else if (failure || lost)               state_next = RELOCK;
                    else if (timeout)                       state_next = SEARCH;

                RELOCK:
                    if (search_request)                    state_next = SEARCH;
                    else if (held == 4'(HOLD_CYCLES - 1)) state_next = TRACK;

                default:
                    state_next = OFF;
            endcase
    end

    // --------------------------------------------------------------------------
    // State, counters and stored band
    // --------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= OFF;
            started      <= '0;
            held         <= '0;
            failures     <= 1'b0;
            from_search  <= 1'b0;
            override     <= 1'b0;
            starting     <= 1'b1;
            stored       <= 4'b1000;
            cal_fail     <= 1'b0;
            search_start <= 1'b0;
        end else begin
            state        <= state_next;
            search_start <= (state_next == SEARCH) && (state != SEARCH);

            // start-up: fb must have advanced before the first count window
            if (state == START)
                started <= (started >= 4'(START_COUNTS)) ? started : started + 4'(advance);
            else
                started <= '0;

            if (state_next == RELOCK && (state != RELOCK || band_write))
                held <= '0;
            else if (held != 4'(HOLD_CYCLES - 1))
                held <= held + 4'd1;

            // band writes override the stored code and relock from it
            if (band_write)
                stored <= band_wdata;
            else if (state == SEARCH && search_done)
                stored <= search_trial;

            // boost from the rise of enable until hold first falls
            if (state_next == OFF)
                starting <= 1'b1;
            else if (state_next == TRACK)
                starting <= 1'b0;

            if (state == OFF)
                override <= 1'b0;
            else if (band_write && state == START)
                override <= 1'b1;

            // relock failures since the last lock that held
            if (state_next == SEARCH || relock_request || band_write)
                failures <= 1'b0;
            else if (state == TRACK && failure)
                failures <= 1'b1;
            else if (state == TRACK && lost)
                failures <= 1'b0;

            if (state_next == TRACK && state != TRACK)
                from_search <= (state == SEARCH);

            // a search not followed by lock within the timeout
            if (locked || state == OFF)
                cal_fail <= 1'b0;
            else if (state == TRACK && timeout && from_search)
                cal_fail <= 1'b1;
        end

    // --------------------------------------------------------------------------
    // Loop controls
    // --------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable    <= 1'b0;
            amp_fast  <= 1'b0;
            hold      <= 1'b1;
            pump_en   <= 1'b0;
            run       <= 1'b0;
            searching <= 1'b0;
        end else begin
            enable    <= state_next != OFF;
            amp_fast  <= state_next == SEARCH
                         || (starting && state_next != OFF && state_next != TRACK);
            hold      <= state_next != TRACK;
            pump_en   <= state_next == TRACK;
            run       <= state_next == TRACK;
            searching <= state_next == SEARCH;
        end

    assign band = searching ? search_trial : stored;

    // --------------------------------------------------------------------------
    // Fractional mode and narrow loop settings
    // --------------------------------------------------------------------------
    // frac_en follows MODE one cycle late, so it moves on the edge where the
    // relock that its write requests raises hold. The narrow settings come in
    // by count from loop closure, not at the lock flag, and drop as soon as
    // the loop stops running closed.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            frac_en <= 1'b0;
            closed  <= '0;
            narrow  <= 1'b0;
        end else begin
            frac_en <= frac_mode;
            if (state_next != TRACK || !frac_en) begin
                closed <= '0;
                narrow <= 1'b0;
            end else if (closed == 8'(NARROW_CYCLES)) begin
                narrow <= 1'b1;
            end else begin
                closed <= closed + 8'd1;
            end
        end

    // The switches move 4 ns after the reference edge, where no pump current
    // flows in either setting.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) narrow_retimed <= 1'b0;
        else        narrow_retimed <= narrow;

endmodule
