// ==============================================================================
// pll_regs.sv            register block and output select stepping
// ==============================================================================

module pll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic       locked,
    input  logic       cal_fail,
    input  logic       searching,
    input  logic [3:0] stored,

    output logic       ctrl_enable,
    output logic       relock_request,
    output logic       search_request,
    output logic       band_write,
    output logic [3:0] band_wdata,
    output logic [1:0] out_sel
);

    // --------------------------------------------------------------------------
    // Register map
    // --------------------------------------------------------------------------
    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_STATUS = 2'd1;
    localparam logic [1:0] ADDR_BAND   = 2'd2;

    localparam int SELECT_GAP = 4;         // postdiv synchroniser time

    logic [1:0] select;
    logic [1:0] gap;
    logic       write_ctrl;

    assign write_ctrl = reg_we && reg_addr == ADDR_CTRL;
    assign band_write = reg_we && reg_addr == ADDR_BAND;
    assign band_wdata = reg_wdata[3:0];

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
            relock_request <= write_ctrl && reg_wdata[1];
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
    // Read back
    // --------------------------------------------------------------------------
    always_comb
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {2'b00, select, 3'b000, ctrl_enable};
            ADDR_STATUS: reg_rdata = {2'b00, out_sel, 1'b0, searching, cal_fail, locked};
            ADDR_BAND:   reg_rdata = {4'b0000, stored};
            default:     reg_rdata = 8'h00;
        endcase

endmodule
