// ----------------------------------------------------------------------------
// tb_encoder_reset.sv    Power-up reset test of the encoder
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_encoder_reset;

    localparam real PERIOD = 4000.0;
    localparam real READ   = 1000.0;   // code read, after the rising edge
    localparam real SETTLE = 1.0;      // look after a clock edge

    // Every input but the clock is unknown at power-up
    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic        stop;
    logic        rng;
    logic [15:0] therm;
    logic [3:0]  code_model;
    logic [3:0]  code_bare;

    bit  running  = 1'b0;
    bit  armed    = 1'b0;
    int  checks   = 0;
    int  unknowns = 0;

    tdc_model dut (
        .start (start),
        .stop  (stop),
        .rng   (rng),
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code_model)
    );

    tdc_encoder bare (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code_bare)
    );

    // ------------------------------------------------------------------------
    // CLK and START
    // ------------------------------------------------------------------------

    // START joins CLK once the inputs are driven
    initial forever begin
        #(PERIOD / 2);
        clk = ~clk;
        if (running) start = clk;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic look(input logic [3:0] value, input string name);
        int count;
        count = 0;
        for (int j = 0; j < 4; j++) if (value[j] !== 1'b0 && value[j] !== 1'b1) count++;
        checks++;
        if (count > 0) begin
            if (unknowns < 20) $display("UNKNOWN %s code %b at %.1f ps", name, value, $realtime);
            unknowns += count;
        end
    endtask

    task automatic look_both;
        look(code_model, "model");
        look(code_bare, "bare encoder");
    endtask

    // From the first clock edge after rst_n falls, at every edge and read
    initial begin
        @(negedge rst_n);
        @(clk);
        armed = 1'b1;
    end

    always @(clk) begin
        #(SETTLE);
        if (armed) look_both();
    end

    always @(posedge clk) begin
        #(READ);
        if (armed) look_both();
    end

    // ------------------------------------------------------------------------
    // Power-up
    // ------------------------------------------------------------------------

    initial begin
        // Reset asserted while CLK is high, so that the first edge checked
        // is a falling one and a register without an asynchronous reset
        // still shows its power-up state. The inputs stay unknown through
        // the last capture in reset, and the release follows it closely.
        #(2.6 * PERIOD);
        rst_n = 1'b0;
        #(3.4 * PERIOD + 100.0);
        stop    = 1'b0;
        rng     = 1'b0;
        therm   = '0;
        running = 1'b1;
        #(100.0);
        rst_n = 1'b1;

        // Conversions across both ranges, with clean codes on the bare encoder
        for (int j = 0; j < 32; j++) begin
            @(posedge clk);
            rng   = j[4];
            therm = (17'd2 << (j % 16)) - 17'd1;
            #(13.0 + 60.0 * (j % 16));
            stop = 1'b1;
            #(PERIOD / 8);
            stop = 1'b0;
        end
        repeat (4) @(posedge clk);
        #(2 * READ);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_checks = %0d", checks);
        $finish;
    end

endmodule
