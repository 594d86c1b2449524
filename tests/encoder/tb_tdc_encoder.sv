// ----------------------------------------------------------------------------
// tb_tdc_encoder.sv    Self-checking testbench for the TDC encoder
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_tdc_encoder;

    localparam int PERIOD = 4000;   // 250 MHz
    localparam int SETTLE = 100;    // check and drive after the rising edge

    logic        clk   = 1'b0;
    logic        rst_n;
    logic [15:0] pattern  = '0;
    logic        scramble = 1'b0;
    logic [15:0] therm;
    logic [3:0]  code;

    int passed = 0;
    int failed = 0;

    // Expected codes in flight, index 1 is due on this rising edge
    logic [3:0]  expected_code [2];
    logic [15:0] applied       [2];

    tdc_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // The pattern is inverted from just after each falling edge until just
    // after the next rising edge, so only a falling-edge capture reads it.
    always @(negedge clk) #(SETTLE) scramble = 1'b1;
    always @(posedge clk) #(SETTLE / 2) scramble = 1'b0;

    assign therm = scramble ? ~pattern : pattern;

    // ------------------------------------------------------------------------
    // Patterns
    // ------------------------------------------------------------------------

    // Tap 0 set and taps 1 to n set
    function automatic logic [15:0] clean(input int n);
        clean = 16'h0001;
        for (int k = 1; k <= n; k++) clean[k] = 1'b1;
    endfunction

    // Taps first to last set
    function automatic logic [15:0] block(input int first, input int last);
        block = '0;
        for (int k = first; k <= last; k++) block[k] = 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Checking
    // ------------------------------------------------------------------------

    task automatic check(input logic [3:0] expected, input logic [15:0] source);
        if ($isunknown(code) || code !== expected) begin
            failed++;
            $display("FAIL at %0t ps: therm %b expected %0d got %b",
                     $time, source, expected, code);
        end else begin
            passed++;
        end
    endtask

    // One clock cycle: check the code due now, then drive the next pattern
    task automatic cycle(input logic [15:0] next, input logic [3:0] expected);
        @(posedge clk);
        #(SETTLE);
        check(expected_code[1], applied[1]);
        expected_code[1] = expected_code[0];
        applied[1]       = applied[0];
        expected_code[0] = expected;
        applied[0]       = next;
        pattern          = next;
    endtask

    task automatic flush;
        repeat (2) cycle('0, 4'd0);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        // Reset from time zero
        rst_n = 1'b0;
        expected_code[0] = '0;
        expected_code[1] = '0;
        applied[0]       = '0;
        applied[1]       = '0;
        #(SETTLE);
        check(4'd0, pattern);
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // Clean codes, rising then falling so that latency errors show
        cycle('0, 4'd0);
        for (int n = 0; n < 16; n++) cycle(clean(n), 4'(n));
        for (int n = 15; n >= 0; n--) cycle(clean(n), 4'(n));

        // Single zero inside the run of ones. A zero just below the top of
        // the run (1010 at the edge) is one flip from two codes and reads
        // the code between them.
        for (int n = 2; n < 16; n++)
            for (int j = 1; j < n; j++) begin
                cycle(clean(n) & ~(16'd1 << j), (j == n - 1) ? 4'(n - 1) : 4'(n));
                cycle('0, 4'd0);
            end

        // Single one above the run, with the same edge case
        for (int n = 0; n < 14; n++)
            for (int j = n + 2; j < 16; j++) begin
                cycle(clean(n) | (16'd1 << j), (j == n + 2) ? 4'(n + 1) : 4'(n));
                cycle(clean(15), 4'd15);
            end

        // Single one on the all-zero pattern
        for (int j = 1; j < 16; j++) begin
            cycle(16'd1 << j, 4'd0);
            cycle(clean(15), 4'd15);
        end

        // Tap 0 low with a block of ones above
        for (int first = 1; first < 16; first++)
            for (int last = first; last < 16; last++) begin
                cycle(block(first, last), 4'd0);
                cycle(clean(15), 4'd15);
            end

        // Block of ones above the first zero
        for (int n = 0; n < 11; n += 2) begin
            cycle(clean(n) | block(n + 3, 15), 4'(n));
            cycle(clean(n) | block(n + 3, n + 4), 4'(n));
        end

        // Reset asserted between edges with codes in flight
        cycle(clean(9), 4'd9);
        cycle(clean(5), 4'd5);
        #(PERIOD / 4) rst_n = 1'b0;
        #(SETTLE) check(4'd0, pattern);
        expected_code[0] = '0;
        expected_code[1] = '0;
        cycle(clean(12), 4'd0);
        cycle(clean(13), 4'd0);

        // Release after a falling edge, so a register that missed the reset
        // shows its stale code
        #(3 * PERIOD / 4 - SETTLE) rst_n = 1'b1;
        cycle(clean(7), 4'd7);
        cycle(clean(3), 4'd3);
        cycle(clean(11), 4'd11);
        flush;

        $display("encoder: %0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "encoder test failed");
        $finish;
    end

endmodule
