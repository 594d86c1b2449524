// ----------------------------------------------------------------------------
// tdc_encoder_cosim.sv    Encoder wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// d_cosim maps each port vector onto the instance list most significant bit
// first, so the input list reads rst_n, clk, t15 down to t0 and the output
// list reads code[3] down to code[0].

module tdc_encoder_cosim (
    input  logic [17:0] din,    // {rst_n, clk, therm[15:0]}
    output logic [3:0]  dout    // code[3:0]
);

    logic clk;
    logic rst_n;

    // An adc_bridge drives x between in_low and in_high, and 0 to x to 1
    // counts as two rising edges, which would advance the pipeline twice.
    // Clock and reset therefore switch only on a full 0 or 1.
    always @(din[16]) if (din[16] !== 1'bx) clk   = din[16];
    always @(din[17]) if (din[17] !== 1'bx) rst_n = din[17];

    tdc_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (din[15:0]),
        .code  (dout)
    );

endmodule
