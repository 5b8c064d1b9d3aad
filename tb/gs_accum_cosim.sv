// ============================================================================
// gs_accum_cosim.sv    gs_accum wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// One input vector and one output vector, because some d_cosim back ends
// reorder separate ports. The programmed word comes in as parameters.
module gs_accum_cosim #(
    parameter int N_INT = 12,
    parameter int FRAC  = 16384,
    parameter int GAIN  = 190 * 256
) (
    input  logic [1:0]  ctl,       // {rst_n, ref_clk}
    output logic [12:0] q          // {code, ratio}
);

    logic [4:0] ratio;
    logic [7:0] code;
    logic [15:0] residue;

    gs_accum #(
        .RESET_GAIN (16'(GAIN))
    ) accum (
        .ref_clk (ctl[0]),
        .rst_n   (ctl[1]),
        .frac_en (1'b1),
        .n_int   (5'(N_INT)),
        .frac    (16'(FRAC)),
        .gain    (16'(GAIN)),
        .flip    (1'b0),
        .offset  (9'd0),
        .ratio   (ratio),
        .code    (code),
        .residue (residue)
    );

    assign q = {code, ratio};

endmodule
