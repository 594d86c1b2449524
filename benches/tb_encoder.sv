// ----------------------------------------------------------------------------
// tb_encoder.sv    Self-checking bench of the model and encoder
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_encoder;

    localparam real PERIOD    = 4000.0;
    localparam real WIDTH     = 500.0;    // STOP pulse
    localparam real READ      = 1000.0;   // register read, after the rising edge
    localparam real GUARD     = 0.5;      // least distance of dt from an edge
    localparam real MARGIN    = 50.0;     // latches settled ahead of capture
    localparam int  READ_EDGE = 3;        // rising edges from START to read
    localparam int  REPORT    = 20;

    logic       start = 1'b0;
    logic       stop  = 1'b0;
    logic       rng   = 1'b0;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] code;
    logic [3:0] loop_code;
    logic [3:0] corner_code;

    tdc_model dut (
        .start (start),
        .stop  (stop),
        .rng   (rng),
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code)
    );

    // An instance given its own parameter file keeps it under the plusarg
    tdc_model #(.PARAMS("model/params/ss_cold.params")) corner (
        .start (start),
        .stop  (stop),
        .rng   (rng),
        .clk   (clk),
        .rst_n (rst_n),
        .code  (corner_code)
    );

    int    checks   = 0;
    int    failures = 0;
    int    skipped  = 0;
    int    printed  = 0;
    int    next_slot;
    string label;

    // Intervals with rst_n low, the last one open until its release
    real   low_from [$];
    real   low_to   [$];

    // Conversions waiting for their read
    int    pending_slot  [$];
    real   pending_dt    [$];
    bit    pending_range [$];
    int    pending_code  [$];
    string pending_label [$];

    // ------------------------------------------------------------------------
    // CLK and START
    // ------------------------------------------------------------------------

    // Rising edge n at n periods, from n = 1
    initial begin
        #(PERIOD);
        forever begin
            clk   = 1'b1;
            start = 1'b1;
            #(PERIOD / 2);
            clk   = 1'b0;
            start = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Loop filter register, as a PLL takes the code. Conversion n must reach
    // it on rising edge n + 3.
    always @(posedge clk) loop_code <= code;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    function automatic real code_edge(input int k, input bit range);
        return dut.code_edge(k, range);
    endfunction

    function automatic real lsb(input bit range);
        return (code_edge(15, range) - code_edge(0, range)) / 15.0;
    endfunction

    // Middle of code c, with code 15 half an LSB above its edge
    function automatic real middle(input int c, input bit range);
        if (c < 15) return (code_edge(c, range) + code_edge(c + 1, range)) / 2.0;
        return code_edge(15, range) + lsb(range) / 2.0;
    endfunction

    // START level at t after its rising edge, high for the first half period
    function automatic bit start_level(input real t);
        real phase;
        phase = t - PERIOD * $floor(t / PERIOD);
        return phase < PERIOD / 2.0;
    endfunction

    function automatic logic [15:0] thermometer(input real dt, input bit range);
        logic [15:0] bits;
        for (int k = 0; k < 16; k++) bits[k] = start_level(dt - code_edge(k, range));
        return bits;
    endfunction

    function automatic int decode(input logic [15:0] bits);
        logic [15:0] corrected;
        int          votes;
        int          result;

        // Majority of three, a constant 0 above bit 15, tap 0 as it is
        corrected[0] = bits[0];
        for (int k = 1; k < 16; k++) begin
            votes = bits[k - 1] + bits[k] + ((k < 15) ? bits[k + 1] : 1'b0);
            corrected[k] = (votes >= 2);
        end

        // Last one of the run from tap 0
        result = 0;
        if (corrected[0])
            for (int k = 1; k < 16 && corrected[k]; k++) result = k;
        return result;
    endfunction

    // Within GUARD of a rising or falling START edge at some tap
    function automatic bit near_edge(input real dt, input bit range);
        real offset;
        for (int k = 0; k < 16; k++) begin
            offset = dt - code_edge(k, range);
            offset = offset - (PERIOD / 2.0) * $floor(offset / (PERIOD / 2.0) + 0.5);
            if (offset < GUARD && offset > -GUARD) return 1'b1;
        end
        return 1'b0;
    endfunction

    // Every latch of a STOP at dt must settle after the capture of the
    // slot before and ahead of the capture of its own slot
    function automatic bit in_window(input real dt);
        real settle;
        real first;
        real last;
        first = 1.0e9;
        last  = -1.0e9;
        for (int k = 0; k < 16; k++) begin
            settle = dut.stop_insertion + dut.leaf[k]
                   + ((dut.latch > -dut.aperture[k]) ? dut.latch : -dut.aperture[k]);
            if (settle < first) first = settle;
            if (settle > last)  last  = settle;
        end
        return dt + first > -PERIOD / 2.0 + MARGIN && dt + last < PERIOD / 2.0 - MARGIN;
    endfunction

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------

    task automatic report(input string text);
        if (printed < REPORT) $display("FAIL %s", text);
        printed++;
    endtask

    // A case that must produce one thermometer pattern
    task automatic expect_pattern(input real dt, input bit range, input logic [15:0] pattern);
        logic [15:0] bits;
        bits = thermometer(dt, range);
        checks++;
        if (bits !== pattern) begin
            failures++;
            report($sformatf("%s: dt %.3f ps range %0d gives thermometer %b, not the intended %b",
                             label, dt, range, bits, pattern));
        end
    endtask

    // ------------------------------------------------------------------------
    // Conversion
    // ------------------------------------------------------------------------

    // One STOP pulse at dt from the START edge of the next free slot, with
    // rng changed once the STOP before it has fallen
    task automatic convert(input real dt, input bit range);
        real stop_at;

        if (near_edge(dt, range)) begin
            skipped++;
            $display("skipped %s: dt %.3f ps range %0d is within %.1f ps of a code edge",
                     label, dt, range, GUARD);
            return;
        end
        if (!in_window(dt))
            $fatal(1, "tb_encoder: %s: dt %.3f ps leaves the latches unsettled at a capture", label, dt);

        while (next_slot * PERIOD + dt - WIDTH <= $realtime) next_slot++;
        stop_at = next_slot * PERIOD + dt;

        pending_slot.push_back(next_slot);
        pending_dt.push_back(dt);
        pending_range.push_back(range);
        pending_code.push_back(decode(thermometer(dt, range)));
        pending_label.push_back(label);
        next_slot++;

        rng = range;
        #(stop_at - $realtime);
        stop = 1'b1;
        #(WIDTH);
        stop = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Read and compare
    // ------------------------------------------------------------------------

    function automatic int unknown_bits(input logic [3:0] value);
        int count;
        count = 0;
        for (int j = 0; j < 4; j++) if (value[j] !== 1'b0 && value[j] !== 1'b1) count++;
        return count;
    endfunction

    function automatic bit reset_within(input real from, input real to);
        for (int j = 0; j < low_from.size(); j++)
            if (low_from[j] <= to && low_to[j] >= from) return 1'b1;
        return 1'b0;
    endfunction

    // Expect 0 where rst_n was low at any time from the capture of the
    // conversion to the rising edge on which the register takes it
    task automatic read(input int slot);
        int expected;
        int unknown;

        while (pending_slot.size() > 0 && pending_slot[0] < slot) begin
            failures++;
            report($sformatf("%s: conversion of slot %0d was never read", pending_label[0], pending_slot[0]));
            drop();
        end
        if (pending_slot.size() == 0 || pending_slot[0] != slot) return;

        expected = pending_code[0];
        if (reset_within(slot * PERIOD + PERIOD / 2.0, (slot + READ_EDGE) * PERIOD)) expected = 0;
        unknown = unknown_bits(loop_code);

        checks++;
        if (unknown > 0 || loop_code != expected) begin
            failures += (unknown > 0) ? unknown : 1;
            report($sformatf("%s: slot %0d dt %.3f ps range %0d expected %0d, register %b",
                             pending_label[0], slot, pending_dt[0], pending_range[0], expected, loop_code));
        end
        drop();
    endtask

    task automatic drop;
        void'(pending_slot.pop_front());
        void'(pending_dt.pop_front());
        void'(pending_range.pop_front());
        void'(pending_code.pop_front());
        void'(pending_label.pop_front());
    endtask

    initial forever begin
        @(posedge clk);
        #(READ);
        read($rtoi(($realtime - READ) / PERIOD + 0.5) - READ_EDGE);
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // From 20 ps below the lowest edge to 20 ps above the highest, with the
    // range changed every run conversions when run is above 0
    task automatic ramp(input bit range, input real step, input int run);
        real low;
        real high;
        int  count;
        low  = 1.0e9;
        high = -1.0e9;
        for (int r = 0; r < 2; r++)
            for (int k = 0; k < 16; k++)
                if (r == range || run > 0) begin
                    if (code_edge(k, r) < low)  low  = code_edge(k, r);
                    if (code_edge(k, r) > high) high = code_edge(k, r);
                end
        count = 0;
        for (real dt = $floor(low) - 20.0; dt <= high + 20.0; dt += step) begin
            convert(dt, (run > 0) ? range ^ ((count / run) % 2) : range);
            count++;
        end
    endtask

    task automatic jumps(input bit range);
        for (int low = 0; low < 8; low++) begin
            expect_pattern(middle(low, range), range, (17'd2 << low) - 17'd1);
            expect_pattern(middle(15 - low, range), range, (17'd2 << (15 - low)) - 17'd1);
            repeat (3) begin
                convert(middle(low, range), range);
                convert(middle(15 - low, range), range);
            end
        end
    endtask

    // Move code edge k by way of its aperture, convert at dt with the
    // intended thermometer, and put the aperture back
    task automatic bubble(input int k, input real moved, input real dt, input bit range,
                          input logic [15:0] pattern);
        real kept;
        kept = dut.aperture[k];
        dut.aperture[k] = kept + moved - code_edge(k, range);
        dut.settle();
        expect_pattern(dt, range, pattern);
        convert(dt, range);
        dut.aperture[k] = kept;
        dut.settle();
    endtask

    task automatic bubbles(input bit range);
        real part;
        part = 0.4 * lsb(range);

        // Bit k late by part of an LSB against bit k + 1
        label = $sformatf("bubble range %0d", range);
        for (int k = 1; k < 15; k++)
            bubble(k, code_edge(k + 1, range) + part, code_edge(k + 1, range) + part / 2.0, range,
                   ((16'd1 << k) - 16'd1) | (16'd1 << (k + 1)));

        // Bit 15 early, one and two bits above the run
        label = $sformatf("top bubble range %0d", range);
        bubble(15, code_edge(14, range) - part, code_edge(14, range) - part / 2.0, range, 16'hbfff);
        bubble(15, code_edge(13, range) - part, code_edge(13, range) - part / 2.0, range, 16'h9fff);

        // Tap 0 late, below one and two set bits
        label = $sformatf("tap 0 bubble range %0d", range);
        bubble(0, code_edge(1, range) + part, code_edge(1, range) + part / 2.0, range, 16'h0002);
        bubble(0, code_edge(2, range) + part, code_edge(2, range) + part / 2.0, range, 16'h0006);
    endtask

    task automatic reset_pulse(input real low_at, input real high_at);
        #(low_at - $realtime);
        rst_n = 1'b0;
        low_from.push_back($realtime);
        low_to.push_back(1.0e30);
        #(high_at - $realtime);
        rst_n = 1'b1;
        low_to[low_to.size() - 1] = $realtime;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        int          first;
        int          hollow;
        logic [15:0] pattern;
        real         limit;

        // Reset released ahead of the first capture
        next_slot = 3;
        reset_pulse(0.0, 2.25 * PERIOD);

        checks++;
        if (corner.stop_insertion == dut.stop_insertion) begin
            failures++;
            report("parameters: an instance with its own PARAMS took the plusarg's file");
        end

        for (int range = 0; range < 2; range++) begin
            label = $sformatf("ramp range %0d", range);
            ramp(range, 1.0, 0);
        end

        for (int range = 0; range < 2; range++) begin
            label = $sformatf("jumps range %0d", range);
            jumps(range);
        end

        for (int range = 0; range < 2; range++) bubbles(range);

        // Previous falling START edge inside the line. At least one point
        // must leave tap 0 low with ones above it.
        for (int range = 0; range < 2; range++) begin
            label = $sformatf("early stop range %0d", range);
            hollow = 0;
            for (int j = 0; j <= 16; j++) begin
                pattern = thermometer(-1700.0 + 50.0 * j, range);
                if (!pattern[0] && pattern != '0) hollow++;
                convert(-1700.0 + 50.0 * j, range);
            end
            checks++;
            if (hollow == 0) begin
                failures++;
                report($sformatf("%s: no point has tap 0 low with ones above", label));
            end
        end

        // Span of both ranges with the range changed every seventh conversion
        label = "range change";
        ramp(0, 2.5, 7);

        // Resets with conversions running. The first two last a few cycles.
        // One is asserted just after a capture and released just before
        // one, and the other is placed the other way round. The last two
        // fall between clock edges, so that every register must clear
        // without a clock.
        label = "reset";
        first = next_slot;
        fork
            begin
                reset_pulse((first + 3.625) * PERIOD, (first + 6.375) * PERIOD);
                reset_pulse((first + 12.125) * PERIOD, (first + 14.875) * PERIOD);
                reset_pulse((first + 18.125) * PERIOD, (first + 18.375) * PERIOD);
                reset_pulse((first + 21.625) * PERIOD, (first + 21.875) * PERIOD);
            end
            for (int j = 0; j < 28; j++) convert(middle(1 + (7 * j) % 15, j % 2), j % 2);
        join

        // Drain the pipeline
        limit = $realtime + (READ_EDGE + 2) * PERIOD;
        while (pending_slot.size() > 0 && $realtime < limit) @(posedge clk);
        #(PERIOD);
        while (pending_slot.size() > 0) begin
            failures++;
            report($sformatf("%s: conversion of slot %0d was never read", pending_label[0], pending_slot[0]));
            drop();
        end

        $display("skipped %0d points within %.1f ps of a code edge", skipped, GUARD);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
