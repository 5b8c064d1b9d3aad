// ============================================================================
// gs_bwcal.sv          Loop-gain calibration of the charge-pump code
// ============================================================================

`timescale 1ns / 1ps

module gs_bwcal #(
    parameter logic [5:0] RESET_CPCODE = 6'd24
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sign,             // after the two-flop synchroniser
    input  logic [7:0] code,             // launched DTC code
    input  logic [7:0] target,           // first-cycle correction, codes
    output logic       flip,
    output logic [8:0] offset,
    output logic [5:0] cpcode,
    output logic       done
);

    localparam int SPACING  = 64;
    localparam int READINGS = 8;

    // The step enters the code at the falling edge after flip, the trailing
    // correction one cycle later, and the sign of that cycle leaves the
    // synchroniser two rising edges after its own, when the timer reads 4.
    localparam int READ_AT = 4;

    logic       running;
    logic [5:0] timer;
    logic [5:0] result;
    logic [5:0] bit_mask;
    logic [2:0] reading;
    logic [3:0] strong_count;
    logic       step_up;
    logic       too_strong;
    logic       decided;
    logic       step_taken;

    // stepped up, a correction larger than the target leaves fb late
    assign too_strong = sign ^ step_up;
    assign decided    = (strong_count + {3'd0, too_strong}) > 4'(READINGS / 2);

    // the first pass through the timer has taken no step yet
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            step_taken <= 1'b0;
        else if (start)
            step_taken <= 1'b0;
        else if (flip)
            step_taken <= 1'b1;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            running      <= 1'b0;
            timer        <= '0;
            result       <= '0;
            bit_mask     <= '0;
            reading      <= '0;
            strong_count <= '0;
            step_up      <= 1'b0;
            flip         <= 1'b0;
            offset       <= '0;
            cpcode       <= RESET_CPCODE;
            done         <= 1'b0;
        end else if (start) begin
            running      <= 1'b1;
            timer        <= '0;
            result       <= '0;
            bit_mask     <= 6'b100000;
            reading      <= '0;
            strong_count <= '0;
            cpcode       <= 6'b100000;
            flip         <= 1'b0;
            offset       <= '0;
            done         <= 1'b0;
        end else if (running) begin
            timer  <= timer + 6'd1;
            flip   <= (timer == 6'(SPACING - 1));
            offset <= '0;

            // trailing correction with the sign of the step
            if (timer == 6'd0 && flip) begin
                step_up <= code[7];
                offset  <= code[7] ? {1'b0, target} : 9'd0 - {1'b0, target};
            end

            // one reading per step, a binary decision per pump-code bit
            if (timer == 6'(READ_AT) && bit_mask != 6'd0 && step_taken) begin
                strong_count <= strong_count + {3'd0, too_strong};
                reading      <= reading + 3'd1;
                if (reading == 3'(READINGS - 1)) begin
                    reading      <= '0;
                    strong_count <= '0;
                    if (!decided)
                        result <= result | bit_mask;
                    bit_mask <= bit_mask >> 1;
                    cpcode   <= (decided ? result : result | bit_mask) | (bit_mask >> 1);
                    if (bit_mask == 6'b000001) begin
                        running <= 1'b0;
                        done    <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
