// ============================================================================
// gs_accum_dump.sv          gs_accum outputs at every falling edge
// ============================================================================

`timescale 1ns / 1ps

module gs_accum_dump #(
    parameter int N_INT  = 12,
    parameter int FRAC   = 16384,
    parameter int GAIN   = 200 * 256,
    parameter int CYCLES = 1000,
    parameter int RELEASE = 15
);

    logic        ref_clk = 1'b1;
    logic        rst_n   = 1'b0;
    logic [4:0]  ratio;
    logic [7:0]  code;
    logic [15:0] residue;

    gs_accum #(
        .RESET_GAIN (16'(GAIN))
    ) accum (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .frac_en (1'b1),
        .n_int   (5'(N_INT)),
        .frac    (16'(FRAC)),
        .gain    (16'(GAIN)),
        .ratio   (ratio),
        .code    (code),
        .residue (residue)
    );

    always #10 ref_clk = ~ref_clk;

    initial begin
        #RELEASE rst_n = 1'b1;
        repeat (CYCLES) begin
            @(negedge ref_clk);
            #1 $display("%0d %0d %0d", ratio, code, residue);
        end
        $finish;
    end

endmodule
