// ============================================================================
// gs_band_search.sv          Binary band search on fb counts
// ============================================================================

`timescale 1ns / 1ps

module gs_band_search #(
    parameter logic [3:0] RESET_BAND = 4'd8
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] fb_count,
    output logic [3:0] band,
    output logic       done
);

    localparam int SETTLE = 8;
    localparam int SHORT  = 32;
    localparam int LONG   = 64;

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        NEAR_LOW,
        NEAR_HIGH,
        FINISHED
    } state_t;

    state_t     state;
    logic [6:0] timer;
    logic [7:0] count_start;
    logic [7:0] counted;
    logic [3:0] result;
    logic [3:0] bit_mask;
    logic [3:0] low_band;
    logic [7:0] low_error;
    logic [7:0] high_error;
    logic [6:0] window;

    assign counted   = fb_count - count_start;
    assign window    = (state == COUNTING) ? 7'(SHORT) : 7'(LONG);
    assign high_error = (counted > 8'(LONG)) ? counted - 8'(LONG) : 8'(LONG) - counted;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            count_start <= '0;
            result      <= '0;
            bit_mask    <= '0;
            low_band    <= '0;
            low_error   <= '0;
            band        <= RESET_BAND;
            done        <= 1'b0;
        end else if (start) begin
            state    <= SETTLING;
            timer    <= '0;
            result   <= '0;
            bit_mask <= 4'b1000;
            band     <= 4'b1000;
            done     <= 1'b0;
        end else begin
            case (state)

                // binary steps, 8 settling and 32 counting cycles each
                SETTLING: begin
                    timer <= timer + 7'd1;
                    if (timer == 7'(SETTLE - 1)) begin
                        timer       <= '0;
                        count_start <= fb_count;
                        state       <= state_t'((bit_mask == 4'd0) ? NEAR_LOW : COUNTING);
                    end
                end

                COUNTING: begin
                    timer <= timer + 7'd1;
                    if (timer == window - 7'd1) begin
                        timer <= '0;
                        // more fb edges than reference cycles: the band is too fast
                        if (counted <= 8'(SHORT))
                            result <= band;
                        if (bit_mask == 4'b0001) begin
                            bit_mask <= '0;
                            low_band <= (counted <= 8'(SHORT)) ? ((band == 4'd15) ? 4'd14 : band)
                                                               : band - 4'd1;
                            band     <= (counted <= 8'(SHORT)) ? ((band == 4'd15) ? 4'd14 : band)
                                                               : band - 4'd1;
                        end else begin
                            bit_mask <= bit_mask >> 1;
                            band     <= ((counted <= 8'(SHORT)) ? band : result) | (bit_mask >> 1);
                        end
                        state <= SETTLING;
                    end
                end

                // nearer of the last two bands on 64-cycle counts
                NEAR_LOW: begin
                    timer <= timer + 7'd1;
                    if (timer == window - 7'd1) begin
                        timer     <= '0;
                        low_error <= high_error;
                        band      <= low_band + 4'd1;
                        state     <= NEAR_HIGH;
                    end
                end

                NEAR_HIGH: begin
                    timer <= timer + 7'd1;
                    if (timer == 7'(SETTLE - 1))
                        count_start <= fb_count;
                    if (timer == 7'(SETTLE + LONG - 1)) begin
                        if (high_error >= low_error)
                            band <= low_band;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
