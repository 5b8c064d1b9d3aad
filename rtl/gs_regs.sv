// ============================================================================
// gs_regs.sv          APB register block
// ============================================================================

`timescale 1ns / 1ps

module gs_regs #(
    parameter bit          RESET_ENABLE    = 1'b0,
    parameter bit          RESET_FRAC_MODE = 1'b1,
    parameter logic [4:0]  RESET_N         = 5'd8,
    parameter logic [15:0] RESET_F         = 16'd0,
    parameter logic [7:0]  RESET_TARGET    = 8'd13
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        integer_mode,
    output logic [4:0]  n_int,
    output logic [15:0] frac,
    output logic        restart,
    output logic [4:0]  hold,            // {bbtrim, cpcode, gain, trim, band}
    output logic [3:0]  band_set,
    output logic [2:0]  trim_set,
    output logic [15:0] gain_set,
    output logic [5:0]  cpcode_set,
    output logic [3:0]  bbtrim_set,
    output logic [7:0]  target,

    input  logic [15:0] status,
    input  logic [3:0]  band,
    input  logic [2:0]  trim,
    input  logic [15:0] gain,
    input  logic [5:0]  cpcode,
    input  logic [3:0]  bbtrim,
    input  logic [7:0]  carried
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [4:0] CTRL       = 5'h00;
    localparam logic [4:0] N_REG      = 5'h01;
    localparam logic [4:0] F_REG      = 5'h02;
    localparam logic [4:0] HOLD       = 5'h03;
    localparam logic [4:0] BAND_SET   = 5'h04;
    localparam logic [4:0] TRIM_SET   = 5'h05;
    localparam logic [4:0] GAIN_SET   = 5'h06;
    localparam logic [4:0] CPCODE_SET = 5'h07;
    localparam logic [4:0] BBTRIM_SET = 5'h08;
    localparam logic [4:0] TARGET     = 5'h09;
    localparam logic [4:0] STATUS     = 5'h10;
    localparam logic [4:0] BAND       = 5'h11;
    localparam logic [4:0] TRIM       = 5'h12;
    localparam logic [4:0] GAIN       = 5'h13;
    localparam logic [4:0] CPCODE     = 5'h14;
    localparam logic [4:0] BBTRIM     = 5'h15;
    localparam logic [4:0] F_ACTIVE   = 5'h16;
    localparam logic [4:0] CARRIED    = 5'h17;

    // ------------------------------------------------------------------------
    // Write checks
    // ------------------------------------------------------------------------
    // F is written into a shadow and takes effect with the next accepted N
    // write, so the pair is checked as one and N = 16 runs with F = 0 in
    // every order of writes.

    logic        write;
    logic        refused;
    logic [15:0] frac_shadow;

    assign write  = psel && penable && pwrite;
    assign pready = 1'b1;

    logic mode_refused;
    logic n_refused;

    assign mode_refused = pwdata[2:1] > 2'd1;
    assign n_refused    = pwdata[4:0] < 5'd8 || pwdata[4:0] > 5'd16 || pwdata[15:5] != 0 ||
                          (pwdata[4:0] == 5'd16 && frac_shadow != 16'd0);

    always_comb begin
        case (paddr)
            CTRL:    refused = mode_refused;
            N_REG:   refused = n_refused;
            F_REG, HOLD, BAND_SET, TRIM_SET, GAIN_SET, CPCODE_SET, BBTRIM_SET, TARGET:
                     refused = 1'b0;
            default: refused = 1'b1;
        endcase
    end

    assign pslverr = write && refused;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= RESET_ENABLE;
            integer_mode <= !RESET_FRAC_MODE;
            n_int        <= RESET_N;
            frac         <= RESET_F;
            frac_shadow  <= RESET_F;
            restart      <= 1'b0;
            hold         <= '0;
            band_set     <= '0;
            trim_set     <= '0;
            gain_set     <= '0;
            cpcode_set   <= '0;
            bbtrim_set   <= '0;
            target       <= RESET_TARGET;
        end else begin
            restart <= 1'b0;
            if (write && !refused) begin
                case (paddr)
                    CTRL: begin
                        enable       <= pwdata[0];
                        integer_mode <= pwdata[1];
                        restart      <= pwdata[0] && (pwdata[1] != integer_mode || !enable);
                    end
                    N_REG: begin
                        n_int   <= pwdata[4:0];
                        frac    <= frac_shadow;
                        restart <= 1'b1;
                    end
                    F_REG:      frac_shadow <= pwdata;
                    HOLD:       hold        <= pwdata[4:0];
                    BAND_SET:   band_set    <= pwdata[3:0];
                    TRIM_SET:   trim_set    <= pwdata[2:0];
                    GAIN_SET:   gain_set    <= pwdata;
                    CPCODE_SET: cpcode_set  <= pwdata[5:0];
                    BBTRIM_SET: bbtrim_set  <= pwdata[3:0];
                    TARGET:     target      <= pwdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Read-back
    // ------------------------------------------------------------------------

    logic [15:0] carried_wide;

    assign carried_wide = {{8{carried[7]}}, carried};

    always_comb begin
        case (paddr)
            CTRL:       prdata = {13'd0, 1'b0, integer_mode, enable};
            N_REG:      prdata = {11'd0, n_int};
            F_REG:      prdata = frac_shadow;
            HOLD:       prdata = {11'd0, hold};
            BAND_SET:   prdata = {12'd0, band_set};
            TRIM_SET:   prdata = {13'd0, trim_set};
            GAIN_SET:   prdata = gain_set;
            CPCODE_SET: prdata = {10'd0, cpcode_set};
            BBTRIM_SET: prdata = {12'd0, bbtrim_set};
            TARGET:     prdata = {8'd0, target};
            STATUS:     prdata = status;
            BAND:       prdata = {12'd0, band};
            TRIM:       prdata = {13'd0, trim};
            GAIN:       prdata = gain;
            CPCODE:     prdata = {10'd0, cpcode};
            BBTRIM:     prdata = {12'd0, bbtrim};
            F_ACTIVE:   prdata = frac;
            CARRIED:    prdata = carried_wide;
            default:    prdata = 16'd0;
        endcase
    end

endmodule
