// ------------------------------------------------------------------------------
// wake_ctrl.sv: enable, precharge and ready logic of the VCO
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module wake_ctrl (
    input  wire EN,
    input  wire AMP_OK,
    input  wire BIAS_OK,
    output wire READY,
    output wire PRE,
    output wire PRE_B,
    output wire BIAS_EN,
    output wire BIAS_EN_B,
    output wire DET_EN,
    output wire DET_EN_B
);

    wire en_d1;
    wire en_d2;
    wire settled;

    // ready and precharge
    // The precharge opens only once the amplitude and the bias are both
    // there, so every slow node is released at its running level.
    assign settled = AMP_OK & BIAS_OK;
    assign READY   = EN & settled;
    assign PRE     = EN & ~settled;
    assign PRE_B   = ~PRE;

    // detector clear
    assign DET_EN   = EN;
    assign DET_EN_B = ~EN;

    // bias release, late
    // READY must be low before the buffered amplitude can fall, so the bias
    // falls two kit delay cells after EN. Their delay is analog timing that
    // synthesis cannot see: they are instantiated and kept by the flow.
    sg13g2_dlygate4sd3_1 u_release_1 (.A(EN),    .X(en_d1));
    sg13g2_dlygate4sd3_1 u_release_2 (.A(en_d1), .X(en_d2));

    assign BIAS_EN   = EN | en_d2;
    assign BIAS_EN_B = ~BIAS_EN;

endmodule
