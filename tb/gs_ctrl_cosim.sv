// ============================================================================
// gs_ctrl_cosim.sv    gs_ctrl wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// One input vector, because some d_cosim back ends reorder separate ports.
// The outputs take two vectors in declaration order, because Icarus through
// d_cosim hangs on a vector wider than 32 bits. The programmed word and the reset state come in as
// parameters, and the APB port is idle. d_cosim's outputs read 0 at the
// operating point, so the bits set in FLIP leave inverted and the deck turns
// them back with a kit inverter; that puts the reset levels on the core's
// pins from the operating point on.
module gs_ctrl_cosim #(
    parameter int N_INT     = 12,
    parameter int FRAC      = 16384,
    parameter int FRAC_MODE = 1,
    parameter int TRACKING  = 1,
    parameter int BAND      = 8,
    parameter int TRIM      = 4,
    parameter int GAIN      = 213 * 256,
    parameter int CPCODE    = 8,
    parameter int BBTRIM    = 6,
    parameter longint FLIP  = 0
) (
    input  logic [3:0]  ctl,       // {sign, fb, rst_n, ref_clk}
    output logic [23:0] slow,      // {ready, locked, band_fail, cal_fail, en, preset, bypass,
                                   //  trim, bbtrim, cpcode, band}
    output logic [12:0] fast       // {code, ratio}
);

    logic [15:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        en;
    logic        preset;
    logic        bypass;
    logic [7:0]  code;
    logic [2:0]  trim;
    logic [3:0]  bbtrim;
    logic [5:0]  cpcode;
    logic [3:0]  band;
    logic [4:0]  ratio;
    logic        ready;
    logic        locked;
    logic        band_fail;
    logic        cal_fail;

    gs_ctrl #(
        .RESET_TRACKING  (1'(TRACKING)),
        .RESET_N         (5'(N_INT)),
        .RESET_F         (16'(FRAC)),
        .RESET_FRAC_MODE (1'(FRAC_MODE)),
        .RESET_BAND      (4'(BAND)),
        .RESET_TRIM      (3'(TRIM)),
        .RESET_GAIN      (16'(GAIN)),
        .RESET_CPCODE    (6'(CPCODE)),
        .RESET_BBTRIM    (4'(BBTRIM))
    ) ctrl (
        .ref_clk   (ctl[0]),
        .rst_n     (ctl[1]),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .paddr     (5'd0),
        .pwdata    (16'd0),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .fb        (ctl[2]),
        .sign      (ctl[3]),
        .en        (en),
        .preset    (preset),
        .bypass    (bypass),
        .code      (code),
        .trim      (trim),
        .bbtrim    (bbtrim),
        .cpcode    (cpcode),
        .band      (band),
        .ratio     (ratio),
        .ready     (ready),
        .locked    (locked),
        .band_fail (band_fail),
        .cal_fail  (cal_fail)
    );

    assign {slow, fast} = {ready, locked, band_fail, cal_fail, en, preset, bypass,
                           trim, bbtrim, cpcode, band, code, ratio} ^ 37'(FLIP);

endmodule
