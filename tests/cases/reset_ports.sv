// ------------------------------------------------------------------------------
// reset_ports.sv: port headers for the reset test's output list
// ------------------------------------------------------------------------------

module other (
    input  wire A,
    output wire Z
);
endmodule

module ports (
    input  wire       EN,
    input  wire       AMP_OK, BIAS_OK,
    // output wire    OLD,
    output wire       READY,
    output wire [1:0] PRE, PRE_B,
    output logic      DONE
);
endmodule

module quiet (
    input wire A
);
endmodule
