// ==============================================================================
// pll_ctrl.sv            lugtank PLL controller, top level
// ==============================================================================

module pll_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       fbf,

    output logic       enable,
    output logic       amp_fast,
    output logic [3:0] band,
    output logic       hold,
    output logic       pump_en,
    output logic       div_rst,
    output logic [1:0] out_sel,

    output logic       frac_en,
    output logic [3:0] ratio,
    output logic       cp_eighth,
    output logic       cp_offset,
    output logic       lf_r1x,
    output logic       lf_c1x,
    output logic       lf_r3,

    input  logic       vlow,
    input  logic       vhigh,
    input  logic       slip,
    output logic       slip_clr,

    output logic       locked,
    output logic       cal_fail,

    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

    // --------------------------------------------------------------------------
    // Reset and asynchronous inputs
    // --------------------------------------------------------------------------
    logic       ref_rst_n;
    logic       slip_synced;
    logic       vlow_synced;
    logic       vhigh_synced;
    logic [1:0] advance;

    pll_reset_sync u_reset (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    pll_sync #(.WIDTH(3)) u_sync (
        .clk   (clk_ref),
        .rst_n (ref_rst_n),
        .d     ({slip, vlow, vhigh}),
        .q     ({slip_synced, vlow_synced, vhigh_synced})
    );

    pll_fbcount u_fbcount (
        .clk_ref     (clk_ref),
        .rst_n       (ref_rst_n),
        .rst_async_n (rst_n),
        .fb          (fb),
        .advance     (advance)
    );

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------
    logic        ctrl_enable;
    logic        relock_request;
    logic        search_request;
    logic        band_write;
    logic [3:0]  band_wdata;
    logic        searching;
    logic [3:0]  stored;
    logic        frac_mode;
    logic        ssc_en;
    logic        spread;
    logic [29:0] committed;
    logic        profile_write;

    pll_regs u_regs (
        .clk            (clk_ref),
        .rst_n          (ref_rst_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_we         (reg_we),
        .reg_rdata      (reg_rdata),
        .locked         (locked),
        .cal_fail       (cal_fail),
        .searching      (searching),
        .stored         (stored),
        .ctrl_enable    (ctrl_enable),
        .relock_request (relock_request),
        .search_request (search_request),
        .band_write     (band_write),
        .band_wdata     (band_wdata),
        .out_sel        (out_sel),
        .frac_mode      (frac_mode),
        .ssc_en         (ssc_en),
        .spread         (spread),
        .committed      (committed),
        .profile_write  (profile_write)
    );

    // --------------------------------------------------------------------------
    // Sequencer, search and lock detector
    // --------------------------------------------------------------------------
    logic       search_start;
    logic       search_done;
    logic [3:0] search_trial;
    logic       run;
    logic       lost;
    logic       early;
    logic       railed;
    logic       timeout;
    logic       narrow;
    logic       narrow_retimed;

    pll_seq u_seq (
        .clk            (clk_ref),
        .rst_n          (ref_rst_n),
        .ctrl_enable    (ctrl_enable),
        .relock_request (relock_request),
        .search_request (search_request),
        .band_write     (band_write),
        .band_wdata     (band_wdata),
        .advance        (advance),
        .search_done    (search_done),
        .search_trial   (search_trial),
        .lost           (lost),
        .locked         (locked),
        .early          (early),
        .railed         (railed),
        .timeout        (timeout),
        .frac_mode      (frac_mode),
        .enable         (enable),
        .amp_fast       (amp_fast),
        .hold           (hold),
        .pump_en        (pump_en),
        .run            (run),
        .search_start   (search_start),
        .searching      (searching),
        .stored         (stored),
        .band           (band),
        .cal_fail       (cal_fail),
        .frac_en        (frac_en),
        .narrow         (narrow),
        .narrow_retimed (narrow_retimed)
    );

    pll_search u_search (
        .clk     (clk_ref),
        .rst_n   (ref_rst_n),
        .start   (search_start),
        .abort   (!searching),
        .advance (advance),
        .trial   (search_trial),
        .div_rst (div_rst),
        .done    (search_done)
    );

    pll_lockdet u_lockdet (
        .clk      (clk_ref),
        .rst_n    (ref_rst_n),
        .run      (run),
        .advance  (advance),
        .slip     (slip_synced),
        .outside  (vlow_synced || vhigh_synced),
        .locked   (locked),
        .lost     (lost),
        .early    (early),
        .railed   (railed),
        .timeout  (timeout),
        .slip_clr (slip_clr)
    );

    // --------------------------------------------------------------------------
    // Fractional divider control
    // --------------------------------------------------------------------------
    logic [29:0] word;

    pll_ssc u_ssc (
        .clk       (clk_ref),
        .rst_n     (ref_rst_n),
        .committed (committed),
        .enable    (ssc_en),
        .wide      (spread),
        .run       (narrow),
        .changed   (profile_write),
        .word      (word)
    );

    pll_dsm u_dsm (
        .clk_ref   (clk_ref),
        .ref_rst_n (ref_rst_n),
        .rst_n     (rst_n),
        .fbf       (fbf),
        .word      (word),
        .ratio     (ratio)
    );

    assign cp_offset = frac_en;
    assign cp_eighth = narrow_retimed;
    assign lf_r1x    = narrow_retimed;
    assign lf_c1x    = narrow_retimed;
    assign lf_r3     = narrow_retimed;

endmodule
