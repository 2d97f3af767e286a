// ============================================================================
// klaro_ctrl_cosim.sv  klaro_ctrl with one vector each way
// ============================================================================
`timescale 1ns / 1ps

// d_cosim maps its node lists onto the ports in order and each vector MSB
// first, so the first input node is in[6] (fine) and the first output node
// is out[11] (fault).
module klaro_ctrl_cosim (
    input  logic [6:0]  in,
    output logic [11:0] out
);

    klaro_ctrl ctrl (
        .clk   (in[0]),
        .rst_n (in[1]),
        .en    (in[2]),
        .start (in[3]),
        .clk_p (in[4]),
        .clk_n (in[5]),
        .fine  (in[6]),
        .code  (out[7:0]),
        .valid (out[8]),
        .busy  (out[9]),
        .ready (out[10]),
        .fault (out[11])
    );

endmodule
