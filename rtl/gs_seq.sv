// ============================================================================
// gs_seq.sv          Start-up sequencer and ready flag
// ============================================================================

`timescale 1ns / 1ps

module gs_seq #(
    parameter int WAIT_CYCLES    = 100,       // 2 us for bias and preset
    parameter bit RESET_TRACKING = 1'b0
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       integer_run,
    input  logic       near_integer,
    input  logic       hold_band,
    input  logic       hold_cpcode,
    input  logic       band_done,
    input  logic       band_edge,
    input  logic       locked,
    input  logic       lost,
    input  logic       offset_done,
    input  logic       gain_done,
    input  logic       gain_fail,
    input  logic       bwcal_done,
    input  logic       scale_done,
    output logic [3:0] state_code,
    output logic       en,
    output logic       preset,
    output logic       bypass,
    output logic       programmed,
    output logic       frac_en,
    output logic       lock_enable,
    output logic       cal_init,
    output logic       band_start,
    output logic       offset_run,
    output logic       gain_run,
    output logic       bwcal_start,
    output logic       scale_start,
    output logic       track_run,
    output logic       ready,
    output logic       band_fail,
    output logic       lock_fail
);

    localparam int ACQUIRE       = 200;      // 4 us
    localparam int LOCK_TIMEOUT  = 1024;
    localparam int SCALE_TIMEOUT = 64;       // divide and handshake take 39
    localparam int SETTLE        = 128;
    localparam int EDGE_TRIES    = 2;
    localparam int RESTARTS      = 4;

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        BIAS      = 4'd1,
        BAND      = 4'd2,
        ACQUIRING = 4'd3,
        LOCK      = 4'd4,
        OFFSET    = 4'd5,
        GAIN      = 4'd6,
        RETRIM    = 4'd7,
        BWCAL     = 4'd8,
        SCALE     = 4'd9,
        SETTLING  = 4'd10,
        TRACK     = 4'd11,
        FAIL      = 4'd12
    } state_t;

    state_t      state;
    logic [10:0] timer;
    logic [1:0]  edge_failures;
    logic [2:0]  failures;
    logic [13:0] held;                       // 2^14 cycles, 328 us
    logic        held_long;
    logic [2:0]  counted;
    logic        scaling;
    logic        lock_failure;
    logic        scale_failure;
    logic        failure;
    logic        closed;

    assign state_code  = state;
    assign en          = (state != IDLE);
    assign preset      = (state == IDLE) || (state == BIAS) || (state == BAND) || (state == FAIL);
    assign programmed  = (state == SETTLING) || (state == TRACK);
    assign bypass      = programmed && integer_run;
    assign frac_en     = (state != IDLE) && !(programmed && integer_run);
    assign closed      = (state >= LOCK) && (state <= TRACK);
    assign lock_enable = closed;
    assign offset_run  = (state == OFFSET) || (state == RETRIM);
    assign gain_run    = (state == GAIN);
    assign track_run   = (state == TRACK) && !integer_run;
    assign ready       = (state == TRACK);

    // A loss of lock counts towards lock_fail only until the loop has held
    // lock for 2^14 cycles, so that rare losses spread over a long run never
    // add up. A write that restarts the sequence clears the count.
    assign held_long = (held == '1);
    assign counted   = held_long ? 3'd0 : failures;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            held <= '0;
        else if (closed && locked && !restart)
            held <= held + 1'b1;
        else
            held <= '0;
    end

    // a lock that never comes, a loss of lock after it, a scaling that never ends
    assign lock_failure  = ((state == LOCK) && timer == 11'(LOCK_TIMEOUT - 1)) ||
                           (closed && state != LOCK && lost);
    assign scale_failure = (state == SCALE) && scaling && timer == 11'(SCALE_TIMEOUT - 1);
    assign failure       = lock_failure || scale_failure;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET_TRACKING ? TRACK : IDLE;
            timer         <= '0;
            edge_failures <= '0;
            failures      <= '0;
            scaling       <= 1'b0;
            cal_init      <= 1'b0;
            band_start    <= 1'b0;
            bwcal_start   <= 1'b0;
            scale_start   <= 1'b0;
            band_fail     <= 1'b0;
            lock_fail     <= 1'b0;
        end else begin
            timer       <= timer + 11'd1;
            cal_init    <= 1'b0;
            band_start  <= 1'b0;
            bwcal_start <= 1'b0;
            scale_start <= 1'b0;
            if (held_long)
                failures <= '0;

            // Every exit clears scaling. A restart clears gs_lms's
            // scale_done, so a scaling left set would wait for it for ever.
            if (!enable) begin
                state     <= IDLE;
                timer     <= '0;
                scaling   <= 1'b0;
                band_fail <= 1'b0;
                lock_fail <= 1'b0;
            end else if (restart || state == IDLE) begin
                state         <= BIAS;
                timer         <= '0;
                edge_failures <= '0;
                failures      <= '0;
                scaling       <= 1'b0;
                band_fail     <= 1'b0;
                lock_fail     <= 1'b0;
                cal_init      <= 1'b1;
            end else if (failure) begin
                // band 0 or 15 may fail lock twice, any band four times in a row
                timer    <= '0;
                scaling  <= 1'b0;
                failures <= counted + 3'd1;
                if (band_edge && lock_failure)
                    edge_failures <= edge_failures + 2'd1;
                if (band_edge && lock_failure && edge_failures == 2'(EDGE_TRIES - 1)) begin
                    state     <= FAIL;
                    band_fail <= 1'b1;
                end else if (counted == 3'(RESTARTS - 1)) begin
                    state     <= FAIL;
                    lock_fail <= 1'b1;
                end else begin
                    state    <= BIAS;
                    cal_init <= 1'b1;
                end
            end else begin
                case (state)

                    // steps 1 to 3: bias and preset, band search
                    BIAS: if (timer == 11'(WAIT_CYCLES - 1)) begin
                        timer      <= '0;
                        state      <= state_t'(hold_band ? ACQUIRING : BAND);
                        band_start <= !hold_band;
                    end

                    BAND: if (band_done && !band_start) begin
                        timer <= '0;
                        state <= ACQUIRING;
                    end

                    // steps 4 and 5: acquisition and lock
                    ACQUIRING: if (timer == 11'(ACQUIRE - 1)) begin
                        timer <= '0;
                        state <= LOCK;
                    end

                    LOCK: if (locked) begin
                        timer <= '0;
                        state <= OFFSET;
                    end

                    // step 6: offset servo, gain LMS and slope trim, offset again
                    OFFSET: if (offset_done) begin
                        state <= GAIN;
                    end

                    GAIN: if (gain_done) begin
                        state <= state_t'(gain_fail ? FAIL : RETRIM);
                    end

                    RETRIM: if (offset_done) begin
                        state       <= state_t'(hold_cpcode ? SCALE : BWCAL);
                        bwcal_start <= !hold_cpcode;
                    end

                    // step 7: loop gain, near-integer scaling, programmed mode
                    BWCAL: if (bwcal_done && !bwcal_start) begin
                        state <= SCALE;
                    end

                    SCALE: begin
                        if (!scaling && near_integer && !integer_run) begin
                            scale_start <= 1'b1;
                            scaling     <= 1'b1;
                            timer       <= '0;
                        end else if (!scaling || (scale_done && !scale_start)) begin
                            scaling <= 1'b0;
                            timer   <= '0;
                            state   <= SETTLING;
                        end
                    end

                    SETTLING: if (timer == 11'(SETTLE - 1)) begin
                        state         <= TRACK;
                        edge_failures <= '0;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
