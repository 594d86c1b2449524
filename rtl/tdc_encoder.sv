// ----------------------------------------------------------------------------
// tdc_encoder.sv    Bubble-correcting thermometer-to-binary encoder
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// Latency: therm is captured on the falling edge after rising edge n (START
// in phase with clk), retimed on rising edge n + 1 and registered as code on
// rising edge n + 2, so a register clocked by clk takes conversion n on
// rising edge n + 3.

module tdc_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] therm,
    output logic [3:0]  code
);

    logic [15:0] captured;
    logic [15:0] sampled;
    logic [15:1] below;
    logic [15:1] above;
    logic [15:1] majority;
    logic [15:0] corrected;
    logic [15:0] run;
    logic [15:0] top;
    logic [3:0]  decoded;

    // ------------------------------------------------------------------------
    // Capture and retime
    // ------------------------------------------------------------------------

    // No logic may be placed between these two registers. The falling-edge
    // capture leaves only half a cycle to the rising edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) captured <= '0;
        else        captured <= therm;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sampled <= '0;
        else        sampled <= captured;

    // ------------------------------------------------------------------------
    // Bubble correction
    // ------------------------------------------------------------------------

    // A constant 0 stands above bit 15. Tap 0 qualifies the code and passes
    // uncorrected.
    assign below     = sampled[14:0];
    assign above     = {1'b0, sampled[15:2]};
    assign majority  = (below & sampled[15:1]) | (sampled[15:1] & above)
                     | (below & above);
    assign corrected = {majority, sampled[0]};

    // ------------------------------------------------------------------------
    // First-zero decode
    // ------------------------------------------------------------------------

    // Ones from tap 0 up to the first zero
    for (genvar k = 0; k < 16; k++) begin : g_run
        assign run[k] = &corrected[k:0];
    end

    // Last one of the run, one-hot, then its binary weight
    assign top = run & ~(run >> 1);

    assign decoded[0] = |(top & 16'hAAAA);
    assign decoded[1] = |(top & 16'hCCCC);
    assign decoded[2] = |(top & 16'hF0F0);
    assign decoded[3] = |(top & 16'hFF00);

    // ------------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) code <= '0;
        else        code <= decoded;

endmodule
