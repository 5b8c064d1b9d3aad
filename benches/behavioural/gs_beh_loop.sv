// ============================================================================
// gs_beh_loop.sv          Behavioural DTC, divider and PFD around gs_accum
// ============================================================================

`timescale 1ns / 1ps

// Stand-ins for bring-up and for the fallback settling run. The accumulator
// is the product RTL; the DTC, divider and PFD are timing models whose
// numbers are fitted to their transistor benches.
module gs_beh_loop #(
    parameter int  N_INT        = 12,
    parameter int  FRAC         = 16384,
    parameter int  GAIN         = 190 * 256,
    parameter real DTC_ZERO_NS  = 1.0,         // delay at code 0
    parameter real DTC_LSB_NS   = 1.633 / 190, // one VCO period over the gain
    parameter real MMD_DELAY_NS = 0.3,         // ck edge to fb edge
    parameter real PFD_RESET_NS = 0.25         // reset path delay
) (
    input  logic [2:0] in,    // {rst_n, vco, ref}
    output logic [3:0] out    // {up, dn, refd, fb}
);

    logic ref_clk, vco, rst_n;
    logic up, dn, refd, fb;

    assign {rst_n, vco, ref_clk} = in;
    assign out = {up, dn, refd, fb};

    // ------------------------------------------------------------------------
    // Accumulator (product RTL)
    // ------------------------------------------------------------------------

    logic [4:0] ratio;
    logic [7:0] code;

    gs_accum_cosim #(
        .N_INT (N_INT),
        .FRAC  (FRAC),
        .GAIN  (GAIN)
    ) accum (
        .ctl ({rst_n, ref_clk}),
        .q   ({code, ratio})
    );

    // ------------------------------------------------------------------------
    // DTC
    // ------------------------------------------------------------------------

    initial refd = 1'b0;

    always @(posedge ref_clk)
        refd <= #(DTC_ZERO_NS + DTC_LSB_NS * code) 1'b1;

    always @(negedge ref_clk)
        refd <= #(DTC_ZERO_NS) 1'b0;

    // ------------------------------------------------------------------------
    // Divider, ratio taken at each reload
    // ------------------------------------------------------------------------

    int count;
    int length;

    // the first reload comes a full cycle in, after the first ratio launch
    initial begin
        count  = N_INT;
        length = N_INT;
        fb     = 1'b0;
    end

    always @(posedge vco) begin
        if (count == 1) begin
            fb     <= #(MMD_DELAY_NS) 1'b1;
            length  = ratio;
            count   = ratio;
        end else begin
            count = count - 1;
            if (count == length / 2)
                fb <= #(MMD_DELAY_NS) 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Phase-frequency detector
    // ------------------------------------------------------------------------

    logic up_set, dn_set, clear;

    initial begin
        up_set = 1'b0;
        dn_set = 1'b0;
        clear  = 1'b0;
    end

    always @(posedge refd or posedge clear)
        up_set <= clear ? 1'b0 : 1'b1;

    always @(posedge fb or posedge clear)
        dn_set <= clear ? 1'b0 : 1'b1;

    always @(up_set or dn_set)
        clear <= #(PFD_RESET_NS) (up_set & dn_set);

    assign up = up_set;
    assign dn = dn_set;

endmodule
