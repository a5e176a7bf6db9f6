// ==============================================================================
// pll_dsm.sv             MASH 1-1-1 modulator of the fractional divider
// ==============================================================================

module pll_dsm #(
    parameter bit DITHER = 1'b1
) (
    input  logic        clk_ref,
    input  logic        ref_rst_n,
    input  logic        rst_n,
    input  logic        fbf,
    input  logic [29:0] word,
    output logic [3:0]  ratio
);

    // --------------------------------------------------------------------------
    // Formats
    // --------------------------------------------------------------------------
    localparam logic [22:0] SEED       = 23'h5D2B1;
    localparam logic [3:0]  WORD_NI_31 = 4'd3;          // ratio 31 less 28

    // NI is 31 or 32, so bit 29 of an NI.F word tells them apart and the
    // transfer carries 25 bits.
    logic [24:0] wanted;

    assign wanted = {word[29], word[23:0]};

    // --------------------------------------------------------------------------
    // Word transfer, clk_ref side
    // --------------------------------------------------------------------------
    // A word is held from the toggle of request until the fbf side returns
    // it, and a word that changes meanwhile is sent next (newest wins).
    logic [24:0] held;
    logic        request;
    logic        returned;
    logic        acknowledge;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            held    <= {1'b1, 24'd0};
            request <= 1'b0;
        end else if (acknowledge == request && wanted != held) begin
            held    <= wanted;
            request <= !request;
        end

    pll_sync u_acknowledge (
        .clk   (clk_ref),
        .rst_n (ref_rst_n),
        .d     (returned),
        .q     (acknowledge)
    );

    // --------------------------------------------------------------------------
    // Word transfer, fbf side
    // --------------------------------------------------------------------------
    // fbf stops in integer mode, so every flop of this domain takes rst_n
    // asynchronously and leaves reset on the second fbf edge.
    logic       fbf_rst_n;
    logic       request_meta;
    logic [1:0] request_line;
    logic       load;

    pll_reset_sync u_fbf_reset (
        .clk        (fbf),
        .rst_n      (rst_n),
        .rst_sync_n (fbf_rst_n)
    );

    pll_capture u_request (
        .clk   (fbf),
        .rst_n (fbf_rst_n),
        .d     (request),
        .q     (request_meta)
    );

    always_ff @(posedge fbf or negedge fbf_rst_n)
        if (!fbf_rst_n) request_line <= '0;
        else            request_line <= {request_line[0], request_meta};

    assign load     = request_line[1] != request_line[0];
    assign returned = request_line[1];

    // --------------------------------------------------------------------------
    // Accumulators and cancellation
    // --------------------------------------------------------------------------
    logic        ni_high;
    logic [2:0]  ni_line;
    logic [23:0] fraction;
    logic [23:0] acc1;
    logic [23:0] acc2;
    logic [23:0] acc3;
    logic        carry1;
    logic        carry2;
    logic        carry3;
    logic [1:0]  line1;
    logic [1:0]  line2;
    logic [1:0]  line3;
    logic [22:0] lfsr;
    logic        dither;
    logic [24:0] sum1;
    logic [24:0] sum2;
    logic [24:0] sum3;
    logic [3:0]  rising;
    logic [3:0]  falling;

    assign dither = DITHER ? lfsr[0] : 1'b0;

    assign sum1 = {1'b0, acc1} + {1'b0, fraction} + {24'd0, dither};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    // A loaded F reaches y through the first stage and c1's two delays, three
    // edges after NI would, so NI takes the same three edges. Otherwise a word
    // that crosses an integer (a spread step from 32.0 to 31.99) puts a
    // cycle of phase into three divisions in a row.
    //
    // NI + y - 28, with y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2]
    assign rising  = WORD_NI_31 + {3'd0, ni_line[2]} + {3'd0, line1[1]} + {3'd0, line2[0]}
                     + {3'd0, carry3} + {3'd0, line3[1]};
    assign falling = {3'd0, line2[1]} + {2'd0, line3[0], 1'b0};

    always_ff @(posedge fbf or negedge fbf_rst_n)
        if (!fbf_rst_n) begin
            ratio    <= WORD_NI_31 + 4'd1;
            ni_high  <= 1'b1;
            ni_line  <= 3'b111;
            fraction <= '0;
            acc1     <= '0;
            acc2     <= '0;
            acc3     <= '0;
            carry1   <= 1'b0;
            carry2   <= 1'b0;
            carry3   <= 1'b0;
            line1    <= '0;
            line2    <= '0;
            line3    <= '0;
            lfsr     <= SEED;
        end else begin
            ratio <= rising - falling;

            {carry1, acc1} <= sum1;
            {carry2, acc2} <= sum2;
            {carry3, acc3} <= sum3;

            line1 <= {line1[0], carry1};
            line2 <= {line2[0], carry2};
            line3 <= {line3[0], carry3};

            lfsr    <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            ni_line <= {ni_line[1:0], ni_high};

            // a loaded word counts from the next edge on
            if (load)
                {ni_high, fraction} <= held;
        end

endmodule
