// ============================================================================
// gs_lock_det.sv          Lock detector on windowed fb counts
// ============================================================================

`timescale 1ns / 1ps

module gs_lock_det #(
    parameter bit RESET_LOCKED = 1'b0
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              fb,
    input  logic              enable,
    output logic [7:0]        fb_count,
    output logic              locked,
    output logic              lost,
    output logic signed [7:0] carried
);

    localparam int WINDOW = 64;

    // ------------------------------------------------------------------------
    // Gray-coded fb counter
    // ------------------------------------------------------------------------

    logic [7:0] fb_binary;
    logic [7:0] fb_gray;
    logic [7:0] fb_next;

    assign fb_next = fb_binary + 8'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Falling-edge synchroniser
    // ------------------------------------------------------------------------
    // fb rises within a DTC range of the rising reference edge, so a sample
    // on the falling edge never sees a count that depends on this cycle's
    // code or on the reference clock tree.

    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [7:0] sync_binary;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb
        for (int i = 0; i < 8; i++)
            sync_binary[i] = ^(gray_sync >> i);

    // The count is decoded on the half cycle after the falling edge and held
    // at the rising edge, since the decoding and the window arithmetic behind
    // it together outlast a half cycle at the slow corner. Every count comes
    // one cycle later, which moves a window's start and end alike.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            fb_count <= '0;
        else
            fb_count <= sync_binary;
    end

    // ------------------------------------------------------------------------
    // Windows of 64 reference cycles
    // ------------------------------------------------------------------------

    logic [5:0]        window_count;
    logic [7:0]        window_start;
    logic              primed;
    logic [1:0]        equal_windows;
    logic signed [7:0] difference;
    logic signed [7:0] carried_next;
    logic              window_end;

    assign window_end   = (window_count == 6'(WINDOW - 1));
    assign difference   = $signed(fb_count - window_start - 8'(WINDOW));
    assign carried_next = carried + difference;

    // A reset into tracking has no count at a window's start, so its first
    // window takes one and judges nothing; judged from zero, the fb edges
    // before the first reference edge and the synchroniser's lag read as a
    // loss of lock at the 64th cycle.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count  <= '0;
            window_start  <= '0;
            primed        <= 1'b0;
            equal_windows <= '0;
            locked        <= RESET_LOCKED;
            lost          <= 1'b0;
            carried       <= '0;
        end else if (!enable) begin
            window_count  <= '0;
            window_start  <= fb_count;
            primed        <= 1'b1;
            equal_windows <= '0;
            locked        <= 1'b0;
            lost          <= 1'b0;
            carried       <= '0;
        end else begin
            window_count <= window_count + 6'd1;
            lost         <= 1'b0;
            if (window_end) begin
                window_start <= fb_count;
                primed       <= 1'b1;
                if (!primed) begin
                    equal_windows <= '0;
                end else if (locked) begin
                    carried <= carried_next;
                    if (carried_next >= 8'sd2 || carried_next <= -8'sd2) begin
                        locked        <= 1'b0;
                        lost          <= 1'b1;
                        equal_windows <= '0;
                        carried       <= '0;
                    end
                end else if (difference == 8'sd0) begin
                    equal_windows <= equal_windows + 2'd1;
                    if (equal_windows == 2'd1) begin
                        locked  <= 1'b1;
                        carried <= '0;
                    end
                end else begin
                    equal_windows <= '0;
                end
            end
        end
    end

endmodule
