// ============================================================================
// gs_ctrl.sv          Control logic top of the synthesizer
// ============================================================================

`timescale 1ns / 1ps

module gs_ctrl #(
    parameter int          WAIT_CYCLES     = 100,
    parameter bit          RESET_TRACKING  = 1'b0,
    parameter logic [4:0]  RESET_N         = 5'd8,
    parameter logic [15:0] RESET_F         = 16'd0,
    parameter bit          RESET_FRAC_MODE = 1'b1,
    parameter logic [3:0]  RESET_BAND      = 4'd8,
    parameter logic [2:0]  RESET_TRIM      = 3'd4,
    parameter logic [15:0] RESET_GAIN      = 16'd205 << 8,
    parameter logic [5:0]  RESET_CPCODE    = 6'd24,
    parameter logic [3:0]  RESET_BBTRIM    = 4'd8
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
    input  logic        fb,
    input  logic        sign,
    output logic        en,
    output logic        preset,
    output logic        bypass,
    output logic [7:0]  code,
    output logic [2:0]  trim,
    output logic [3:0]  bbtrim,
    output logic [5:0]  cpcode,
    output logic [3:0]  band,
    output logic [4:0]  ratio,
    output logic        ready,
    output logic        locked,
    output logic        band_fail,
    output logic        cal_fail
);

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic        enable;
    logic        integer_mode;
    logic [4:0]  n_int;
    logic [15:0] frac;
    logic        restart;
    logic [4:0]  hold;
    logic [3:0]  band_set;
    logic [2:0]  trim_set;
    logic [15:0] gain_set;
    logic [5:0]  cpcode_set;
    logic [3:0]  bbtrim_set;
    logic [7:0]  target;
    logic [15:0] status;
    logic [15:0] dtc_gain;
    logic signed [7:0] carried;

    gs_regs #(
        .RESET_ENABLE    (RESET_TRACKING),
        .RESET_FRAC_MODE (RESET_FRAC_MODE),
        .RESET_N         (RESET_N),
        .RESET_F         (RESET_F)
    ) regs (
        .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .integer_mode, .n_int, .frac, .restart, .hold, .band_set, .trim_set,
        .gain_set, .cpcode_set, .bbtrim_set, .target, .status,
        .band, .trim, .gain (dtc_gain), .cpcode, .bbtrim, .carried (carried)
    );

    // ------------------------------------------------------------------------
    // Sign synchroniser, residue delayed to match
    // ------------------------------------------------------------------------

    logic        sign_meta;
    logic        sign_sync;
    logic [15:0] residue;
    logic [15:0] residue_delay_1;
    logic [15:0] residue_delay_2;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sign_meta       <= 1'b0;
            sign_sync       <= 1'b0;
            residue_delay_1 <= '0;
            residue_delay_2 <= '0;
        end else begin
            sign_meta       <= sign;
            sign_sync       <= sign_meta;
            residue_delay_1 <= residue;
            residue_delay_2 <= residue_delay_1;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic        integer_run;
    logic [15:0] programmed_frac;
    logic        programmed;
    logic        frac_en;
    logic        lock_enable;
    logic        cal_init;
    logic        band_start;
    logic        offset_run;
    logic        gain_run;
    logic        bwcal_start;
    logic        scale_start;
    logic        track_run;
    logic        lock_fail;
    logic [3:0]  state_code;
    logic        band_done;
    logic        band_edge;
    logic        lost;
    logic        offset_done;
    logic        gain_done;
    logic        scale_done;
    logic        bwcal_done;
    logic        near_integer;
    logic        geared;

    // F = 0 always runs as integer mode
    assign integer_run     = integer_mode || frac == 16'd0;
    assign programmed_frac = integer_mode ? 16'd0 : frac;

    gs_seq #(
        .WAIT_CYCLES    (WAIT_CYCLES),
        .RESET_TRACKING (RESET_TRACKING)
    ) seq (
        .ref_clk, .rst_n, .enable, .restart, .integer_run, .near_integer,
        .hold_band (hold[0]), .hold_cpcode (hold[3]),
        .band_done, .band_edge, .locked, .lost, .offset_done, .gain_done,
        .gain_fail (cal_fail), .bwcal_done, .scale_done, .state_code, .en, .preset, .bypass,
        .programmed, .frac_en, .lock_enable, .cal_init, .band_start, .offset_run, .gain_run,
        .bwcal_start, .scale_start, .track_run, .ready, .band_fail, .lock_fail
    );

    // ------------------------------------------------------------------------
    // Band search and lock detector
    // ------------------------------------------------------------------------

    logic [7:0] fb_count;
    logic [3:0] searched_band;

    gs_band_search #(
        .RESET_BAND (RESET_BAND)
    ) band_search (
        .ref_clk, .rst_n, .start (band_start), .fb_count, .band (searched_band),
        .done (band_done)
    );

    assign band      = hold[0] ? band_set : searched_band;
    assign band_edge = (band == 4'd0) || (band == 4'd15);

    gs_lock_det #(
        .RESET_LOCKED (RESET_TRACKING)
    ) lock_det (
        .ref_clk, .rst_n, .fb, .enable (lock_enable), .fb_count, .locked, .lost, .carried
    );

    // ------------------------------------------------------------------------
    // Offset servo, gain LMS and near-integer scaling
    // ------------------------------------------------------------------------

    logic [15:0] lms_gain;
    logic [2:0]  lms_trim;
    logic [3:0]  lms_bbtrim;
    logic [4:0]  cal_n_int;
    logic [15:0] cal_frac;

    gs_lms #(
        .RESET_GAIN   (RESET_GAIN),
        .RESET_TRIM   (RESET_TRIM),
        .RESET_BBTRIM (RESET_BBTRIM),
        .RESET_GEARED (RESET_TRACKING)
    ) lms (
        .ref_clk, .rst_n, .sign (sign_sync), .residue_ahead (residue_delay_2), .init (cal_init),
        .offset_run, .gain_run, .track_run, .scale_start, .n_int, .frac (programmed_frac),
        .hold_gain (hold[2]), .hold_trim (hold[1]), .hold_bbtrim (hold[4]),
        .gain (lms_gain), .trim (lms_trim), .bbtrim (lms_bbtrim), .cal_n_int, .cal_frac,
        .near_integer, .offset_done, .gain_done, .scale_done, .geared, .cal_fail
    );

    assign dtc_gain = hold[2] ? gain_set   : lms_gain;
    assign trim     = hold[1] ? trim_set   : lms_trim;
    assign bbtrim   = hold[4] ? bbtrim_set : lms_bbtrim;

    // ------------------------------------------------------------------------
    // Loop-gain calibration
    // ------------------------------------------------------------------------

    logic       flip;
    logic [8:0] offset;
    logic [5:0] bwcal_cpcode;

    gs_bwcal #(
        .RESET_CPCODE (RESET_CPCODE)
    ) bwcal (
        .ref_clk, .rst_n, .start (bwcal_start), .sign (sign_sync), .code, .target, .flip,
        .offset, .cpcode (bwcal_cpcode), .done (bwcal_done)
    );

    assign cpcode = hold[3] ? cpcode_set : bwcal_cpcode;

    // ------------------------------------------------------------------------
    // Accumulator, at the calibration fraction until the programmed mode
    // ------------------------------------------------------------------------

    gs_accum #(
        .RESET_GAIN (RESET_GAIN)
    ) accum (
        .ref_clk,
        .rst_n,
        .frac_en,
        .n_int   (programmed ? n_int : cal_n_int),
        .frac    (programmed ? programmed_frac : cal_frac),
        .gain    (dtc_gain),
        .flip,
        .offset,
        .ratio,
        .code,
        .residue
    );

    // ------------------------------------------------------------------------
    // Status
    // ------------------------------------------------------------------------

    assign status = {state_code, 3'd0, lock_fail, bypass, near_integer, geared, 1'b0,
                     cal_fail, band_fail, locked, ready};

endmodule
