// ============================================================================
// gs_accum.sv          Fractional accumulator, divider ratio and DTC code
// ============================================================================

`timescale 1ns / 1ps

module gs_accum (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        frac_en,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic [15:0] gain,      // DTC codes per VCO period, 8 fraction bits
    output logic [4:0]  ratio,
    output logic [7:0]  code,
    output logic [15:0] residue
);

    // ------------------------------------------------------------------------
    // Accumulator
    // ------------------------------------------------------------------------
    // The ratio leads the code by one addition: the ratio set at this falling
    // edge is taken at the divider's next reload, one cycle after the
    // reference edge that uses this code.

    logic [15:0] acc;
    logic [16:0] acc_sum;

    assign acc_sum = {1'b0, acc} + {1'b0, frac};

    // ------------------------------------------------------------------------
    // DTC code, g x (1 - r) with first-order noise-shaped truncation
    // ------------------------------------------------------------------------

    logic [16:0] complement;
    logic [32:0] product;
    logic [24:0] shaped;
    logic [15:0] shaping_error;

    assign complement = 17'h10000 - {1'b0, acc};
    assign product    = {16'b0, complement} * {17'b0, gain};
    // product carries 24 fraction bits; keep 16 of them for the shaping error
    assign shaped     = product[32:8] + {9'b0, shaping_error};

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc           <= '0;
            shaping_error <= '0;
            ratio         <= 5'd8;
            code          <= '0;
            residue       <= '0;
        end else if (!frac_en) begin
            acc           <= '0;
            shaping_error <= '0;
            ratio         <= n_int;
            code          <= '0;
            residue       <= '0;
        end else begin
            acc           <= acc_sum[15:0];
            ratio         <= n_int + {4'b0, acc_sum[16]};
            residue       <= acc;
            shaping_error <= shaped[15:0];
            // saturate: r = 0 at the top gain plus the shaping carry gives 256
            code          <= (shaped[24:16] > 9'd255) ? 8'd255 : shaped[23:16];
        end
    end

endmodule
