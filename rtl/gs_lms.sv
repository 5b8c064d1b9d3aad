// ============================================================================
// gs_lms.sv          Sampling-flop offset servo and DTC gain LMS
// ============================================================================

`timescale 1ns / 1ps

module gs_lms #(
    parameter logic [15:0] RESET_GAIN   = 16'd205 << 8,
    parameter logic [2:0]  RESET_TRIM   = 3'd4,
    parameter logic [3:0]  RESET_BBTRIM = 4'd8,
    parameter bit          RESET_GEARED = 1'b0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        sign,          // after the two-flop synchroniser
    input  logic [15:0] residue_ahead, // a cycle ahead of sign
    input  logic        init,
    input  logic        offset_run,
    input  logic        gain_run,
    input  logic        track_run,
    input  logic        scale_start,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic        hold_gain,
    input  logic        hold_trim,
    input  logic        hold_bbtrim,
    output logic [15:0] gain,
    output logic [2:0]  trim,
    output logic [3:0]  bbtrim,
    output logic [4:0]  cal_n_int,
    output logic [15:0] cal_frac,
    output logic        near_integer,
    output logic        offset_done,
    output logic        gain_done,
    output logic        scale_done,
    output logic        geared,
    output logic        cal_fail
);

    localparam int          OFFSET_WINDOW = 128;
    localparam int          ONE_SIDED     = 4;
    localparam int          BALANCE       = 16;
    localparam int          BLOCK         = 32;
    localparam int          REVERSALS     = 8;
    localparam int          COARSE_LIMIT  = 4096;
    localparam int          FINE_CHECK    = 1024;
    localparam int          FINE_CYCLES   = 4096;
    localparam logic [15:0] NEAR          = 16'd4096;     // 1/16
    localparam logic [15:0] EIGHTH        = 16'd8192;     // 1/8
    localparam logic [15:0] CREEP         = 16'd16;       // 1/4096
    localparam logic [7:0]  WINDOW_LOW    = 8'd169;
    localparam logic [7:0]  WINDOW_HIGH   = 8'd241;
    localparam logic [7:0]  FAIL_LOW      = 8'd160;
    localparam logic [7:0]  FAIL_HIGH     = 8'd254;
    localparam logic [7:0]  PINNED_LOW    = 8'd100;
    localparam logic [15:0] MEAN_START    = 16'h8000;

    // ------------------------------------------------------------------------
    // Near-integer rule
    // ------------------------------------------------------------------------
    // F within 1/16 of an integer M, strictly, calibrates at M - 1/8 + 1/4096,
    // or at M + 1/8 + 1/4096 where M - 1/8 lies below N = 8. At exactly 1/8
    // the residue takes eight values and the LMS fits the DTC on eight codes
    // g/8 apart. The creep moves those eight values by 128 a turn, under one
    // code, so every code from 0 to g is visited every 512 cycles.

    logic near_low;
    logic near_high;

    assign near_low     = (frac < NEAR);
    assign near_high    = (frac > 16'hffff - NEAR + 16'd1);
    assign near_integer = near_low || near_high;

    always_comb begin
        if (near_high) begin
            cal_n_int = n_int;
            cal_frac  = 16'hffff - EIGHTH + 16'd1 + CREEP;
        end else if (near_low && n_int > 5'd8) begin
            cal_n_int = n_int - 5'd1;
            cal_frac  = 16'hffff - EIGHTH + 16'd1 + CREEP;
        end else if (near_low) begin
            cal_n_int = n_int;
            cal_frac  = EIGHTH + CREEP;
        end else begin
            cal_n_int = n_int;
            cal_frac  = frac;
        end
    end

    // ------------------------------------------------------------------------
    // Running mean of the sign
    // ------------------------------------------------------------------------

    logic [15:0] mean;
    logic [15:0] mean_next;
    logic [16:0] mean_target;
    logic [16:0] error_weight;         // sign less its mean, magnitude

    assign mean_target  = sign ? 17'h0ffff : 17'h0;
    assign mean_next    = init ? MEAN_START
                               : 16'($signed({1'b0, mean}) + ($signed(mean_target - {1'b0, mean}) >>> 5));
    assign error_weight = sign ? 17'h10000 - {1'b0, mean} : {1'b0, mean};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            mean <= MEAN_START;
        else
            mean <= mean_next;
    end

    // ------------------------------------------------------------------------
    // Offset servo on the sampling-flop trim
    // ------------------------------------------------------------------------
    // A later flop clock makes ones more likely, so a majority of ones steps
    // the trim down. The servo stops at the first reversal or at a limit.
    // While the gain LMS runs, a window of almost one sign value means the
    // switch point has left the error's span, where the mean-removed LMS
    // stands still; the trim then steps once towards balance. The servo's
    // first run sees the error of the reset gain, and its skew can leave
    // the switch point outside the span of the calibrated error. In tracking
    // by jumps the trim keeps the dithered sign near balance, so that a jump
    // either way stays inside the dither's span.

    logic [7:0] offset_timer;
    logic [7:0] ones;
    logic [1:0] last_move;             // 01 up, 10 down
    logic       move_up;
    logic       move_down;
    logic       gain_servo;
    logic [3:0] bbtrim_base;
    logic       jump_mode;

    assign move_down  = (ones > 8'(OFFSET_WINDOW / 2));
    assign move_up    = (ones < 8'(OFFSET_WINDOW / 2));
    assign gain_servo = gain_run && !gain_done && !hold_bbtrim;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            bbtrim_base  <= RESET_BBTRIM;
            offset_timer <= '0;
            ones         <= '0;
            last_move    <= '0;
            offset_done  <= 1'b0;
        end else if (init) begin
            offset_timer <= '0;
            ones         <= '0;
            last_move    <= '0;
            offset_done  <= 1'b0;
        end else if (gain_servo) begin
            offset_timer <= offset_timer + 8'd1;
            ones         <= ones + {7'd0, sign};
            offset_done  <= 1'b0;
            if (offset_timer == 8'(OFFSET_WINDOW - 1)) begin
                offset_timer <= '0;
                ones         <= '0;
                if (ones > 8'(OFFSET_WINDOW - ONE_SIDED) && bbtrim_base != 4'd0)
                    bbtrim_base <= bbtrim_base - 4'd1;
                else if (ones < 8'(ONE_SIDED) && bbtrim_base != 4'd15)
                    bbtrim_base <= bbtrim_base + 4'd1;
            end
        end else if (jump_mode && !hold_bbtrim) begin
            offset_timer <= offset_timer + 8'd1;
            ones         <= ones + {7'd0, sign};
            if (offset_timer == 8'(OFFSET_WINDOW - 1)) begin
                offset_timer <= '0;
                ones         <= '0;
                if (ones > 8'(OFFSET_WINDOW / 2 + BALANCE) && bbtrim_base != 4'd0)
                    bbtrim_base <= bbtrim_base - 4'd1;
                else if (ones < 8'(OFFSET_WINDOW / 2 - BALANCE) && bbtrim_base != 4'd15)
                    bbtrim_base <= bbtrim_base + 4'd1;
            end
        end else if (!offset_run || hold_bbtrim) begin
            offset_timer <= '0;
            ones         <= '0;
            offset_done  <= offset_run;
        end else if (!offset_done) begin
            offset_timer <= offset_timer + 8'd1;
            ones         <= ones + {7'd0, sign};
            if (offset_timer == 8'(OFFSET_WINDOW - 1)) begin
                offset_timer <= '0;
                ones         <= '0;
                if (move_down && last_move != 2'b01 && bbtrim_base != 4'd0) begin
                    bbtrim_base <= bbtrim_base - 4'd1;
                    last_move <= 2'b10;
                end else if (move_up && last_move != 2'b10 && bbtrim_base != 4'd15) begin
                    bbtrim_base <= bbtrim_base + 4'd1;
                    last_move <= 2'b01;
                end else begin
                    offset_done <= 1'b1;
                    last_move   <= '0;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Residue jumps, for tracking at a near-integer fraction
    // ------------------------------------------------------------------------
    // There the residue's fundamental lies inside the loop bandwidth, and the
    // loop turns the correlation of the sign with the residue round. The
    // cycle after a jump of the residue is read before the loop responds, so
    // the LMS updates only there, by the sign of the jump and at the coarse
    // step, since jumps are rare.

    logic [15:0] residue;              // matched to sign
    logic [15:0] residue_last;
    logic [16:0] jump;                 // bit 16 set: the residue jumped down
    logic        jumped;

    assign jump      = {1'b0, residue} - {1'b0, residue_last};
    assign jumped    = jump[16] ? (jump[15:0] < 16'h8000) : (jump[15:0] > 16'h8000);
    assign jump_mode = track_run && near_integer;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            residue      <= '0;
            residue_last <= '0;
        end else begin
            residue      <= residue_ahead;
            residue_last <= residue;
        end
    end

    // ------------------------------------------------------------------------
    // Threshold dither in the fine gain run and in tracking by jumps
    // ------------------------------------------------------------------------
    // The flop's threshold steps over eight trims, -4 to +3 about the servo's,
    // chosen by a 9-bit LFSR each cycle, and over sixteen, -8 to +7, in
    // tracking by jumps. The bow's error after the best line
    // spans a few trim steps and the jitter is smaller, so without the dither
    // the LMS settles where the signs balance, not on the least-squares slope.
    // Tracking by jumps keeps the dither, so that the sign at a jump reads
    // the jump's error in proportion. The dither only moves the sampling
    // flop, never the loop.

    logic [8:0] lfsr;
    logic       dithering;
    logic [5:0] dithered;

    assign dithering = ((gain_run && geared && !gain_done) || jump_mode) && !hold_bbtrim;
    assign dithered  = jump_mode ? {2'b0, bbtrim_base} + {{2{lfsr[3]}}, lfsr[3:0]}
                                 : {2'b0, bbtrim_base} + {{3{lfsr[2]}}, lfsr[2:0]};
    assign bbtrim    = !dithering    ? bbtrim_base :
                       dithered[5]   ? 4'd0        :
                       dithered[4]   ? 4'd15       : dithered[3:0];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= 9'h1;
        else
            lfsr <= {lfsr[7:0], lfsr[8] ^ lfsr[4]};
    end

    // ------------------------------------------------------------------------
    // Jump statistic after ready
    // ------------------------------------------------------------------------
    // A jump reads the chord over codes 0 to g, which lies 0.5 to 1.1 % from
    // the least-squares slope that the calibration found. The jump's cycle
    // and the three after it, before the loop has answered, are each read as
    // the sign less its mean, signed by the jump. Over the first 128 jumps the
    // gain is held and these reads are summed. After that each read steps the
    // gain by its value less their learned average, so the gain keeps the
    // jump error it had at the calibrated slope and follows the chord's drift
    // from there.

    localparam int LEARN_READS = 512;

    logic signed [17:0] jump_value;    // 2^16 is one
    logic signed [27:0] jump_sum;
    logic signed [18:0] jump_update;
    logic [9:0]         jump_reads;
    logic [1:0]         jump_after;
    logic               jump_down;
    logic               jump_read;
    logic               learned;

    assign jump_read   = jumped || (jump_after != 2'd0);
    assign jump_value  = (sign ^ (jumped ? jump[16] : jump_down)) ? $signed({1'b0, error_weight})
                                                                   : -$signed({1'b0, error_weight});
    assign learned     = (jump_reads == 10'(LEARN_READS));
    assign jump_update = 19'(jump_value - (jump_sum >>> 9));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            jump_sum   <= '0;
            jump_reads <= '0;
            jump_after <= '0;
            jump_down  <= 1'b0;
        end else if (init || !jump_mode) begin
            jump_sum   <= '0;
            jump_reads <= '0;
            jump_after <= '0;
        end else begin
            if (jumped) begin
                jump_after <= 2'd3;
                jump_down  <= jump[16];
            end else if (jump_after != 2'd0) begin
                jump_after <= jump_after - 2'd1;
            end
            if (jump_read && !learned && !hold_gain) begin
                jump_sum   <= jump_sum + 28'(jump_value);
                jump_reads <= jump_reads + 10'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // LMS of the DTC gain
    // ------------------------------------------------------------------------
    // The gain grows when a late residue meets a sign of one. Each step is
    // scaled by the sign less its running mean, so a sampling-flop offset
    // that holds the sign still moves nothing.
    //
    // The step's multiply would not fit the cycle together with the
    // saturating add at the slow corner. The mean and the residue's distance
    // of the next cycle are known a cycle ahead, so their product is
    // registered then, and the sign's cycle forms the step as that product
    // or 2^16 times the distance less it. The step is the same, bit for bit,
    // and is applied in the same cycle as before.

    logic [31:0] gain_fine;            // 24 fraction bits
    logic [31:0] step;
    logic [15:0] distance;             // residue from one half
    logic [15:0] distance_ahead;
    logic [31:0] mean_product;         // mean x distance
    logic [33:0] weighted;
    logic        step_up;
    logic        updating;
    logic [31:0] gain_added;
    logic [31:0] gain_taken;
    logic [31:0] gain_moved;
    logic signed [33:0] jump_moved;
    logic [31:0] gain_jumped;
    logic signed [15:0] trend;
    logic [4:0]  block_timer;
    logic        trend_up;
    logic        trend_valid;
    logic [3:0]  reversals;
    logic [12:0] phase_timer;
    logic [3:0]  trim_moves;
    logic [15:0] gain_up;
    logic [15:0] gain_down;
    logic [7:0]  gain_code;
    logic        gain_done_hold;
    logic        pinned;
    logic        trim_due;

    assign gain           = gain_fine[31:16];
    assign gain_code      = gain[15:8];
    assign pinned         = (gain_code == 8'd255) || (gain_code < PINNED_LOW);
    assign distance       = distance_of(residue);
    assign distance_ahead = distance_of(residue_ahead);
    assign weighted       = sign ? {2'b0, distance, 16'd0} - {2'b0, mean_product} : {2'b0, mean_product};
    assign step           = geared ? {10'd0, weighted[33:12]} : {6'd0, weighted[33:8]};
    assign step_up        = sign ~^ residue[15];
    assign gain_done_hold = gain_done && !track_run;

    // A gain outside the window after the first 1024 fine cycles moves the
    // trim at once. Only the last trim's fine run takes the whole 4096
    // cycles, which it needs to converge, so ready is not delayed further.
    assign trim_due       = !hold_trim && trim_moves != 4'd15 &&
                            ((gain_code < WINDOW_LOW && trim != 3'd7) || (gain_code > WINDOW_HIGH && trim != 3'd0));
    assign updating       = (gain_run || track_run) && !hold_gain && !gain_done_hold &&
                            (!jump_mode || (jump_read && learned));
    assign gain_added     = (gain_fine > 32'hffffffff - step) ? 32'hffffffff : gain_fine + step;
    assign gain_taken     = (gain_fine < step) ? 32'd0 : gain_fine - step;
    assign gain_moved     = jump_mode ? gain_jumped : step_up ? gain_added : gain_taken;
    assign jump_moved     = $signed({2'b0, gain_fine}) + (34'(jump_update) <<< 4);
    assign gain_jumped    = jump_moved[33] ? 32'd0 : jump_moved[32] ? 32'hffffffff : jump_moved[31:0];

    function automatic logic [15:0] distance_of(input logic [15:0] value);
        return value[15] ? {1'b0, value[14:0]} : 16'h8000 - {1'b0, value[14:0]};
    endfunction

    // the reset mean times the distance of residue 0
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            mean_product <= {1'b0, MEAN_START, 15'd0};
        else
            mean_product <= {16'd0, mean_next} * {16'd0, distance_ahead};
    end

    // trim steps scale the ramp current by about 1.22
    assign gain_up   = gain + (gain >> 2) - (gain >> 5);
    assign gain_down = gain - (gain >> 3) - (gain >> 4) + (gain >> 6);

    // ------------------------------------------------------------------------
    // Sequential divider for the near-integer scaling
    // ------------------------------------------------------------------------

    logic [20:0] ratio_cal;
    logic [20:0] ratio_programmed;
    logic [36:0] dividend;
    logic [36:0] quotient;
    logic [21:0] remainder;
    logic [21:0] remainder_shifted;
    logic [5:0]  divide_bit;
    logic        dividing;
    logic        fits;
    logic [36:0] quotient_next;

    assign ratio_cal         = {cal_n_int, cal_frac};
    assign ratio_programmed  = {n_int, frac};
    assign remainder_shifted = {remainder[20:0], dividend[36]};
    assign fits              = (remainder_shifted >= {1'b0, ratio_programmed});
    assign quotient_next     = {quotient[35:0], fits};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_fine   <= {RESET_GAIN, 16'd0};
            trim        <= RESET_TRIM;
            geared      <= RESET_GEARED;
            trend       <= '0;
            block_timer <= '0;
            trend_up    <= 1'b0;
            trend_valid <= 1'b0;
            reversals   <= RESET_GEARED ? 4'(REVERSALS) : 4'd0;
            phase_timer <= '0;
            trim_moves  <= '0;
            gain_done   <= 1'b0;
            cal_fail    <= 1'b0;
            dividend    <= '0;
            quotient    <= '0;
            remainder   <= '0;
            divide_bit  <= '0;
            dividing    <= 1'b0;
            scale_done  <= 1'b0;
        end else if (init) begin
            gain_fine   <= {RESET_GAIN, 16'd0};
            trim        <= (n_int < 5'd10) ? 3'd2 : (n_int < 5'd12) ? 3'd3 :
                           (n_int < 5'd14) ? 3'd4 : 3'd5;
            geared      <= 1'b0;
            trend       <= '0;
            block_timer <= '0;
            trend_valid <= 1'b0;
            reversals   <= '0;
            phase_timer <= '0;
            trim_moves  <= '0;
            gain_done   <= 1'b0;
            cal_fail    <= 1'b0;
            dividing    <= 1'b0;
            scale_done  <= 1'b0;
        end else begin

            // update
            if (updating) begin
                gain_fine   <= gain_moved;
                block_timer <= block_timer + 5'd1;
                trend       <= trend + (step_up ? 16'sd1 : -16'sd1);
                if (block_timer == 5'(BLOCK - 1)) begin
                    trend       <= '0;
                    trend_up    <= (trend > 0);
                    trend_valid <= (trend != 0);
                    if (trend != 0 && trend_valid && ((trend > 0) != trend_up) && !geared)
                        reversals <= reversals + 4'd1;
                end
            end

            // gear down, then slope trim check after the fine run
            if (gain_run && !gain_done && !hold_gain) begin
                phase_timer <= phase_timer + 13'd1;
                if (!geared && pinned) begin
                    // a gain pinned far outside the window moves the trim at once
                    phase_timer <= '0;
                    if (!hold_trim && gain_code < WINDOW_LOW && trim != 3'd7 && trim_moves != 4'd15) begin
                        trim        <= trim + 3'd1;
                        gain_fine   <= {gain_up, 16'd0};
                        trend_valid <= 1'b0;
                        trim_moves  <= trim_moves + 4'd1;
                    end else if (!hold_trim && gain_code > WINDOW_HIGH && trim != 3'd0 && trim_moves != 4'd15) begin
                        trim        <= trim - 3'd1;
                        gain_fine   <= {gain_down, 16'd0};
                        trend_valid <= 1'b0;
                        trim_moves  <= trim_moves + 4'd1;
                    end else begin
                        gain_done <= 1'b1;
                        cal_fail  <= 1'b1;
                    end
                end else if (!geared && (reversals >= 4'(REVERSALS) || phase_timer == 13'(COARSE_LIMIT - 1))) begin
                    geared      <= 1'b1;
                    phase_timer <= '0;
                end else if (geared && (phase_timer == 13'(FINE_CYCLES - 1) ||
                                        (phase_timer == 13'(FINE_CHECK - 1) && trim_due))) begin
                    phase_timer <= '0;
                    if (!hold_trim && gain_code < WINDOW_LOW && trim != 3'd7 && trim_moves != 4'd15) begin
                        trim        <= trim + 3'd1;
                        gain_fine   <= {gain_up, 16'd0};
                        geared      <= 1'b0;
                        reversals   <= '0;
                        trend_valid <= 1'b0;
                        trim_moves  <= trim_moves + 4'd1;
                    end else if (!hold_trim && gain_code > WINDOW_HIGH && trim != 3'd0 && trim_moves != 4'd15) begin
                        trim        <= trim - 3'd1;
                        gain_fine   <= {gain_down, 16'd0};
                        geared      <= 1'b0;
                        reversals   <= '0;
                        trend_valid <= 1'b0;
                        trim_moves  <= trim_moves + 4'd1;
                    end else begin
                        gain_done <= 1'b1;
                        cal_fail  <= (gain_code < FAIL_LOW) || (gain_code > FAIL_HIGH);
                    end
                end
            end else if (gain_run && hold_gain) begin
                gain_done <= 1'b1;
            end

            // g x (N_cal + F_cal) / (N + F), one quotient bit a cycle
            if (scale_start) begin
                dividend   <= {16'd0, gain} * {16'd0, ratio_cal};
                remainder  <= '0;
                quotient   <= '0;
                divide_bit <= 6'd36;
                dividing   <= 1'b1;
                scale_done <= 1'b0;
            end else if (dividing) begin
                dividend   <= dividend << 1;
                remainder  <= fits ? remainder_shifted - {1'b0, ratio_programmed} : remainder_shifted;
                quotient   <= quotient_next;
                divide_bit <= divide_bit - 6'd1;
                if (divide_bit == 6'd0) begin
                    dividing   <= 1'b0;
                    scale_done <= 1'b1;
                    gain_fine  <= (quotient_next[36:16] != 21'd0) ? 32'hffff0000
                                                                  : {quotient_next[15:0], 16'd0};
                end
            end
        end
    end

endmodule
