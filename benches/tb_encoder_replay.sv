// ----------------------------------------------------------------------------
// tb_encoder_replay.sv    encoder driven by a transistor run's thresholds
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// Reads "time_ps bit level" lines, in time order, of the thermometer bits
// (0 to 15), clk (16) and rst_n (17) as the whole-converter deck crossed
// half the supply, and writes "time_ps code" at every change of the code.

module tb_encoder_replay;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] therm = '0;
    logic [3:0]  code;

    tdc_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    integer events;
    integer codes;
    integer fields;
    integer line = 0;
    integer bit_index;
    integer level;
    real    at;
    string  events_path;
    string  codes_path;

    always @(code) if (codes) $fdisplay(codes, "%.4f %0d", $realtime, code);

    initial begin
        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "usage: vvp tb_encoder_replay.vvp +events=FILE +codes=FILE");
        events = $fopen(events_path, "r");
        if (!events) $fatal(1, "cannot read %s", events_path);
        codes = $fopen(codes_path, "w");
        if (!codes) $fatal(1, "cannot write %s", codes_path);

        while (!$feof(events)) begin
            fields = $fscanf(events, "%f %d %d\n", at, bit_index, level);
            line = line + 1;
            if (fields != 3) $fatal(1, "%s line %0d is not 'time bit level'", events_path, line);
            if (at < $realtime - 0.001) $fatal(1, "%s line %0d goes back in time", events_path, line);
            if (bit_index < 0 || bit_index > 17 || level < 0 || level > 1)
                $fatal(1, "%s line %0d names no bit or level", events_path, line);
            if (at > $realtime) #(at - $realtime);
            case (bit_index)
                16:      clk              = level[0];
                17:      rst_n            = level[0];
                default: therm[bit_index] = level[0];
            endcase
        end

        #1000;
        $fclose(codes);
        codes = 0;
        $display("replayed %0d events", line);
        $finish;
    end

endmodule
