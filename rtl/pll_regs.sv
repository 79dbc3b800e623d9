// APB register block

`timescale 1ps / 1ps

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        auto_recal,
    output logic        manual,
    output logic        force_oe,
    output logic [4:0]  divn,
    output logic [4:0]  divn_old,
    output logic        divn_write,
    output logic [3:0]  band_log2,
    output logic [3:0]  trim_log2,
    output logic [9:0]  band_step,
    output logic [2:0]  ki_acquire,
    output logic [2:0]  ki_lock,
    output logic [3:0]  lock_log2,
    output logic [3:0]  lock_tolerance,
    output logic        band_write,
    output logic        fine_write,
    output logic        icp_write,
    output logic [9:0]  code_value,

    input  logic        lock,
    input  logic        lol_event,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        fine_sat,
    input  logic [3:0]  state,
    input  logic [4:0]  band,
    input  logic [9:0]  fine,
    input  logic [5:0]  icp,
    input  logic [15:0] count,
    input  logic [15:0] trim_up,
    input  logic [15:0] trim_down
);

    localparam logic [7:0] AddressCtrl    = 8'h00;
    localparam logic [7:0] AddressDivn    = 8'h04;
    localparam logic [7:0] AddressStatus  = 8'h08;
    localparam logic [7:0] AddressBand    = 8'h0c;
    localparam logic [7:0] AddressFine    = 8'h10;
    localparam logic [7:0] AddressIcp     = 8'h14;
    localparam logic [7:0] AddressCalcfg  = 8'h18;
    localparam logic [7:0] AddressLoopcfg = 8'h1c;
    localparam logic [7:0] AddressCount   = 8'h20;
    localparam logic [7:0] AddressTrimup  = 8'h24;
    localparam logic [7:0] AddressTrimdn  = 8'h28;

    localparam logic [4:0] ResetRatio = 5'd16;

    logic        lol_sticky;
    logic        mapped;
    logic        ratio_legal;
    logic        access;
    logic        write;
    logic [31:0] read_value;

    assign pready = 1'b1;

    // Decode
    assign mapped      = paddr[1:0] == 2'b00 && paddr <= AddressTrimdn;
    assign ratio_legal = pwdata >= 32'd12 && pwdata <= 32'd20;
    assign access      = psel && penable;
    assign pslverr     = access && (!mapped || (pwrite && paddr == AddressDivn && !ratio_legal));
    assign write       = access && pwrite && !pslverr;

    // Drive read data in the access phase
    assign prdata = access && !pwrite ? read_value : '0;

    always_comb
        case (paddr)
            AddressCtrl:    read_value = {28'd0, force_oe, manual, auto_recal, enable};
            AddressDivn:    read_value = {27'd0, divn};
            AddressStatus:  read_value = {20'd0, state, 3'd0, fine_sat, cal_fail, cal_done, lol_sticky, lock};
            AddressBand:    read_value = {27'd0, band};
            AddressFine:    read_value = {22'd0, fine};
            AddressIcp:     read_value = {26'd0, icp};
            AddressCalcfg:  read_value = {6'd0, band_step, 8'd0, trim_log2, band_log2};
            AddressLoopcfg: read_value = {16'd0, lock_tolerance, lock_log2, 1'b0, ki_lock, 1'b0, ki_acquire};
            AddressCount:   read_value = {16'd0, count};
            AddressTrimup:  read_value = {16'd0, trim_up};
            AddressTrimdn:  read_value = {16'd0, trim_down};
            default:        read_value = '0;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable         <= 1'b0;
            auto_recal     <= 1'b0;
            manual         <= 1'b0;
            force_oe       <= 1'b0;
            divn           <= ResetRatio;
            divn_write     <= 1'b0;
            band_log2      <= 4'd6;
            trim_log2      <= 4'd8;
            band_step      <= 10'd256;
            ki_acquire     <= 3'd0;
            ki_lock        <= 3'd7;
            lock_log2      <= 4'd6;
            lock_tolerance <= 4'd2;
            band_write     <= 1'b0;
            fine_write     <= 1'b0;
            icp_write      <= 1'b0;
            lol_sticky     <= 1'b0;
        end else begin
            divn_write <= 1'b0;
            band_write <= 1'b0;
            fine_write <= 1'b0;
            icp_write  <= 1'b0;

            if (write) begin
                case (paddr)
                    AddressCtrl: {force_oe, manual, auto_recal, enable} <= pwdata[3:0];
                    AddressDivn: begin
                        divn       <= pwdata[4:0];
                        divn_write <= 1'b1;
                    end
                    AddressBand: band_write <= 1'b1;
                    AddressFine: fine_write <= 1'b1;
                    AddressIcp:  icp_write  <= 1'b1;
                    AddressCalcfg: {band_step, trim_log2, band_log2} <= {pwdata[25:16], pwdata[7:4], pwdata[3:0]};
                    AddressLoopcfg: begin
                        ki_acquire     <= pwdata[2:0];
                        ki_lock        <= pwdata[6:4];
                        lock_log2      <= pwdata[11:8];
                        lock_tolerance <= pwdata[15:12];
                    end
                    default: ;
                endcase
            end

            // Sticky loss of lock, write 1 to clear, a new event wins
            if (write && paddr == AddressStatus && pwdata[1]) lol_sticky <= 1'b0;
            if (lol_event)                                     lol_sticky <= 1'b1;
        end

    // Keep the old ratio and the written code without reset, because each is
    // loaded in the cycle before the pulse that reads it
    always_ff @(posedge clk)
        if (write && paddr == AddressDivn) divn_old <= divn;

    always_ff @(posedge clk)
        if (write && (paddr == AddressBand || paddr == AddressFine || paddr == AddressIcp)) code_value <= pwdata[9:0];

endmodule
