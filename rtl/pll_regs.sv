// ==============================================================================
// pll_regs.sv            register block and output select stepping
// ==============================================================================

module pll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    input  logic        locked,
    input  logic        cal_fail,
    input  logic        searching,
    input  logic [3:0]  stored,

    output logic        ctrl_enable,
    output logic        relock_request,
    output logic        search_request,
    output logic        band_write,
    output logic [3:0]  band_wdata,
    output logic [1:0]  out_sel,

    output logic        frac_mode,
    output logic        ssc_en,
    output logic        spread,
    output logic [29:0] committed,
    output logic        profile_write
);

    // --------------------------------------------------------------------------
    // Register map
    // --------------------------------------------------------------------------
    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_STATUS = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_FRAC0  = 3'd3;
    localparam logic [2:0] ADDR_FRAC1  = 3'd4;
    localparam logic [2:0] ADDR_FRAC2  = 3'd5;
    localparam logic [2:0] ADDR_NINT   = 3'd6;
    localparam logic [2:0] ADDR_MODE   = 3'd7;

    localparam int SELECT_GAP = 4;         // postdiv synchroniser time
    localparam int NI_LOW     = 31;
    localparam int NI_HIGH    = 32;

    logic [1:0] select;
    logic [1:0] gap;
    logic       write_ctrl;
    logic       write_frac2;
    logic       write_mode;

    assign write_ctrl  = reg_we && reg_addr == ADDR_CTRL;
    assign write_frac2 = reg_we && reg_addr == ADDR_FRAC2;
    assign write_mode  = reg_we && reg_addr == ADDR_MODE;
    assign band_write  = reg_we && reg_addr == ADDR_BAND;
    assign band_wdata  = reg_wdata[3:0];

    assign profile_write = write_frac2 || write_mode;

    // --------------------------------------------------------------------------
    // CTRL
    // --------------------------------------------------------------------------
    // A write of 10 is stored as 11, which the postdiv also decodes as 500 MHz,
    // so out_sel only ever moves along 00, 01, 11.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ctrl_enable    <= 1'b1;
            relock_request <= 1'b0;
            search_request <= 1'b0;
            select         <= 2'b11;
        end else begin
            relock_request <= (write_ctrl && reg_wdata[1])
                              || (write_mode && reg_wdata[0] != frac_mode);
            search_request <= write_ctrl && reg_wdata[2];
            if (write_ctrl) begin
                ctrl_enable <= reg_wdata[0];
                select      <= (reg_wdata[5:4] == 2'b10) ? 2'b11 : reg_wdata[5:4];
            end
        end

    // --------------------------------------------------------------------------
    // out_sel stepping
    // --------------------------------------------------------------------------
    // One bit changes a step, with SELECT_GAP cycles between steps, so the
    // postdiv never samples two bits in flight.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            out_sel <= 2'b11;
            gap     <= '0;
        end else if (gap != 2'd0) begin
            gap <= gap - 2'd1;
        end else if (out_sel != select) begin
            gap <= 2'(SELECT_GAP - 1);
            case (out_sel)
                2'b00:   out_sel <= 2'b01;
                2'b11:   out_sel <= 2'b01;
                default: out_sel <= select;
            endcase
        end

    // --------------------------------------------------------------------------
    // Fraction, integer part and mode
    // --------------------------------------------------------------------------
    // FRAC0, FRAC1 and NINT are staged, and a write of FRAC2 commits F and NI
    // together, so the modulator never sees a torn word. NINT keeps a write
    // below 31 as 31 and above 32 as 32.
    logic [7:0]  frac0_staged;
    logic [7:0]  frac1_staged;
    logic        ni_staged;
    logic        ni_high;
    logic [23:0] fraction;
    logic [7:0]  frac2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            frac0_staged <= '0;
            frac1_staged <= '0;
            ni_staged    <= 1'b1;
            ni_high      <= 1'b1;
            fraction     <= '0;
            frac_mode    <= 1'b0;
            ssc_en       <= 1'b0;
            spread       <= 1'b0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_FRAC0: frac0_staged <= reg_wdata;
                ADDR_FRAC1: frac1_staged <= reg_wdata;
                ADDR_NINT:  ni_staged    <= reg_wdata >= 8'(NI_HIGH);
                ADDR_FRAC2: begin
                    fraction <= {reg_wdata, frac1_staged, frac0_staged};
                    ni_high  <= ni_staged;
                end
                ADDR_MODE:  {spread, ssc_en, frac_mode} <= reg_wdata[2:0];
                default:    ;
            endcase
        end

    assign committed = {(ni_high ? 6'(NI_HIGH) : 6'(NI_LOW)), fraction};
    assign frac2     = fraction[23:16];

    // --------------------------------------------------------------------------
    // Read back
    // --------------------------------------------------------------------------
    always_comb
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {2'b00, select, 3'b000, ctrl_enable};
            ADDR_STATUS: reg_rdata = {2'b00, out_sel, 1'b0, searching, cal_fail, locked};
            ADDR_BAND:   reg_rdata = {4'b0000, stored};
            ADDR_FRAC0:  reg_rdata = frac0_staged;
            ADDR_FRAC1:  reg_rdata = frac1_staged;
            ADDR_FRAC2:  reg_rdata = frac2;
            ADDR_NINT:   reg_rdata = ni_staged ? 8'(NI_HIGH) : 8'(NI_LOW);
            ADDR_MODE:   reg_rdata = {5'b00000, spread, ssc_en, frac_mode};
            default:     reg_rdata = 8'h00;
        endcase

endmodule
