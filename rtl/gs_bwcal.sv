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
    input  logic [7:0] target,           // correction SETTLE cycles after a step, codes
    output logic       flip,
    output logic [8:0] offset,
    output logic [5:0] cpcode,
    output logic       done
);

    localparam int SPACING  = 65;
    localparam int READINGS = 8;
    localparam int SETTLE   = 4;

    // The step enters the code at the falling edge after flip, the trailing
    // correction SETTLE cycles later, and the sign of that cycle leaves the
    // synchroniser two rising edges after its own, when the timer reads
    // SETTLE + 3. Four cycles let the proportional charge pass from C2 to
    // C1, so one target holds the bandwidth at every corner. The odd spacing
    // moves the residue from step to step, so the readings average the DTC's
    // periodic error instead of taking it at one residue.
    localparam int READ_AT = SETTLE + 3;

    logic       running;
    logic [6:0] timer;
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
            timer  <= (timer == 7'(SPACING - 1)) ? 7'd0 : timer + 7'd1;
            flip   <= (timer == 7'(SPACING - 1));
            offset <= '0;

            // direction of the step, from the code it flipped
            if (timer == 7'd0 && flip)
                step_up <= code[7];

            // trailing correction with the sign of the step
            if (timer == 7'(SETTLE - 1) && step_taken)
                offset <= step_up ? {1'b0, target} : 9'd0 - {1'b0, target};

            // one reading per step, a binary decision per pump-code bit
            if (timer == 7'(READ_AT) && bit_mask != 6'd0 && step_taken) begin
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
