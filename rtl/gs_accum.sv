// ============================================================================
// gs_accum.sv          Fractional accumulator, divider ratio and DTC code
// ============================================================================

`timescale 1ns / 1ps

module gs_accum #(
    parameter logic [15:0] RESET_GAIN = 16'd205 << 8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        frac_en,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic [15:0] gain,      // DTC codes per VCO period, 8 fraction bits
    input  logic        flip   = 1'b0,  // loop-gain step of 128 codes
    input  logic [8:0]  offset = 9'd0,  // signed codes added after shaping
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
    //
    // A sixteen-bit addition in either half cycle outlasts it at the slow
    // corner, so the sum is split. Its two bytes are added at the rising edge
    // between two falling edges, and the low byte's carry enters the high byte
    // in the half cycle after. N is taken with them, so a new N or F starts
    // one cycle later, with both parts together.
    //
    // A reset released in the high phase leaves no rising edge before the
    // first falling edge, so until primed is set that edge adds the fraction
    // to the cleared accumulator directly. Without it the first cycle repeats
    // residue 0 at ratio 8, a step of several VCO periods.

    logic [15:0] acc;
    logic [8:0]  low_sum;
    logic [8:0]  high_sum;
    logic [8:0]  high_carried;
    logic [16:0] acc_sum;
    logic [4:0]  sum_n_int;
    logic        primed;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            low_sum   <= '0;
            high_sum  <= '0;
            sum_n_int <= 5'd8;
            primed    <= 1'b0;
        end else begin
            low_sum   <= {1'b0, acc[7:0]} + {1'b0, frac[7:0]};
            high_sum  <= {1'b0, acc[15:8]} + {1'b0, frac[15:8]};
            sum_n_int <= n_int;
            primed    <= 1'b1;
        end
    end

    assign high_carried = high_sum + {8'd0, low_sum[8]};
    assign acc_sum      = {high_carried, low_sum[7:0]};

    // ------------------------------------------------------------------------
    // Gain, taken at the falling edge
    // ------------------------------------------------------------------------
    // The gain moves at rising edges, and the product with it takes longer
    // than the half cycle to the code's falling edge at the slow corner. This
    // copy gives the product a whole cycle, so a new gain reaches the code
    // one reference cycle later. Its reset value is the gain's own.

    logic [15:0] gain_held;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            gain_held <= RESET_GAIN;
        else
            gain_held <= gain;
    end

    // ------------------------------------------------------------------------
    // DTC code, g x (1 - r) with first-order noise-shaped truncation
    // ------------------------------------------------------------------------

    logic [16:0] complement;
    logic [32:0] product;
    logic [24:0] shaped;
    logic [15:0] shaping_error;
    logic [7:0]  saturated;
    logic [10:0] offset_sum;
    logic [7:0]  stepped;

    assign complement = 17'h10000 - {1'b0, acc};
    assign product    = {16'b0, complement} * {17'b0, gain_held};
    // product carries 24 fraction bits; keep 16 of them for the shaping error
    assign shaped     = product[32:8] + {9'b0, shaping_error};

    // saturate: r = 0 at the top gain plus the shaping carry gives 256
    assign saturated  = (shaped[24:16] > 9'd255) ? 8'd255 : shaped[23:16];

    // ------------------------------------------------------------------------
    // Loop-gain calibration steps
    // ------------------------------------------------------------------------
    // The steps enter this register, not a later adder, so that the code stays
    // a falling-edge flop output. Flipping the top bit is a step of 128 codes
    // whose sign always keeps the code inside 0 to 255.

    assign offset_sum = {3'b0, saturated} + {{2{offset[8]}}, offset};
    assign stepped    = offset_sum[10]         ? 8'd0   :
                        (offset_sum[9:8] != 0) ? 8'd255 : offset_sum[7:0];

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
            acc           <= primed ? acc_sum[15:0] : frac;
            ratio         <= primed ? sum_n_int + {4'b0, acc_sum[16]} : n_int;
            residue       <= acc;
            shaping_error <= shaped[15:0];
            code          <= {stepped[7] ^ flip, stepped[6:0]};
        end
    end

endmodule
