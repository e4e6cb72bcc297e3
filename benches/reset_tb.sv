// ------------------------------------------------------------------------------
// reset_tb.sv: wake logic held in reset, every output checked
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    logic EN;
    logic AMP_OK;
    logic BIAS_OK;
    wire  READY, PRE, PRE_B, BIAS_EN, BIAS_EN_B, DET_EN, DET_EN_B;

    int checks = 0;

    wake_ctrl dut (
        .EN        (EN),
        .AMP_OK    (AMP_OK),
        .BIAS_OK   (BIAS_OK),
        .READY     (READY),
        .PRE       (PRE),
        .PRE_B     (PRE_B),
        .BIAS_EN   (BIAS_EN),
        .BIAS_EN_B (BIAS_EN_B),
        .DET_EN    (DET_EN),
        .DET_EN_B  (DET_EN_B)
    );

    // one line an output: check TIME_NS NAME VALUE
    task automatic check_outputs;
        $display("check %0.3f READY %b",     $realtime, READY);
        $display("check %0.3f PRE %b",       $realtime, PRE);
        $display("check %0.3f PRE_B %b",     $realtime, PRE_B);
        $display("check %0.3f BIAS_EN %b",   $realtime, BIAS_EN);
        $display("check %0.3f BIAS_EN_B %b", $realtime, BIAS_EN_B);
        $display("check %0.3f DET_EN %b",    $realtime, DET_EN);
        $display("check %0.3f DET_EN_B %b",  $realtime, DET_EN_B);
        checks += 7;
    endtask

    // EN is the reset and is low from power-up. The detector's AMP_OK and
    // the bias block's BIAS_OK are unknown until their own bias settles, so
    // each is checked unknown and low. Either may settle first: the
    // power-up runs twice, once in each order.
    initial begin
        // ---- AMP_OK first ----
        EN      = 1'b0;
        AMP_OK  = 1'bx;
        BIAS_OK = 1'bx;

        // neither settled
        #2    check_outputs;
        #3    check_outputs;
        #5    check_outputs;

        // detector settled low, bias flag not
        #10   AMP_OK = 1'b0;
        #2    check_outputs;
        #8    check_outputs;

        // both settled low
        #10   BIAS_OK = 1'b0;
        #2    check_outputs;
        #80   check_outputs;

        // ---- BIAS_OK first ----
        #8    AMP_OK  = 1'bx;
              BIAS_OK = 1'bx;
        #2    check_outputs;
        #8    check_outputs;

        // bias flag settled low, detector not
        #10   BIAS_OK = 1'b0;
        #2    check_outputs;
        #8    check_outputs;

        // both settled low
        #10   AMP_OK = 1'b0;
        #2    check_outputs;
        #80   check_outputs;

        $display("end %0d", checks);
    end

endmodule
