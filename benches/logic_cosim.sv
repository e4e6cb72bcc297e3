// ------------------------------------------------------------------------------
// logic_cosim.sv: wake logic on d_cosim's input and output vectors
// ------------------------------------------------------------------------------
`timescale 1ps / 1ps

// d_cosim gives the first node of each bracket list to the leftmost bit, so
// both vectors ascend. The release delay cells take their kit timing from
// release.sdf, written by the bench into the run folder.
module wake_cosim (
    input  wire [0:2] inputs,    // EN, AMP_OK, BIAS_OK
    output wire [0:6] outputs    // READY, PRE, PRE_B, BIAS_EN, BIAS_EN_B, DET_EN, DET_EN_B
);

    wake_ctrl dut (
        .EN        (inputs[0]),
        .AMP_OK    (inputs[1]),
        .BIAS_OK   (inputs[2]),
        .READY     (outputs[0]),
        .PRE       (outputs[1]),
        .PRE_B     (outputs[2]),
        .BIAS_EN   (outputs[3]),
        .BIAS_EN_B (outputs[4]),
        .DET_EN    (outputs[5]),
        .DET_EN_B  (outputs[6])
    );

    initial $sdf_annotate("release.sdf", dut);

endmodule
