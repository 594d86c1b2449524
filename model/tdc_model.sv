// ----------------------------------------------------------------------------
// tdc_model.sv    Real-number model of the flash TDC
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// The analog top is reduced to four sets of times, all in ps and all read
// from one parameter file:
//
//   S       START insertion, START pin crossing to the line input crossing
//   d[r][j] delay of cell j in range r, d[r][0] from the line input to tap 0
//   P       STOP insertion, STOP pin crossing to the tree input crossing
//   L[k]    tree input crossing to the rising clock at sampler k
//   a[k]    aperture time of sampler k, its clock crossing less the tap
//           crossing at which the decision is even, the tap crossing taken
//           as the line run gives it (every sampler in precharge); it holds
//           the delay that the samplers, all fired at once, add to the tap
//
// With D[r][k] = d[r][0] + ... + d[r][k], a START pin edge at ts reaches tap k
// at ts + S + D[r][k], and the clock of sampler k arrives at tp + P + L[k]
// for a STOP pin edge at tp. The sampler reads 1 when the last START edge
// that has crossed its tap by tp + P + L[k] - a[k] was a rising one. For a
// STOP at dt = tp - ts after a rising START edge, bit k therefore flips at
//
//   e[k] = S + D[r][k] + a[k] - P - L[k]
//
// and code k starts at e[k]. START is a 50 % clock, so a STOP that comes
// early finds the previous falling edge in the line and reads 0 at tap 0,
// which the encoder turns into code 0, as the transistors do.
//
// Each latch takes its new value "latch" ps after its clock, or at the
// decision instant if that is later. The latches start at 0; the real ones
// power up in either state. rng is read at each rising STOP edge and holds
// for that conversion, while the bias of the transistors settles within two
// conversions.
//
// The times come from the file named by PARAMS, relative to the folder that
// the simulator runs in. An instance that leaves PARAMS at its default takes
// the file of the plusarg +tdc_params=FILE where one is given, so one
// plusarg sets every such instance; an instance given any other PARAMS keeps
// its own file. Model and encoder share one timescale, 1ps/1fs.

module tdc_model #(
    parameter string PARAMS = "model/params/tt.params"
) (
    input  logic       start,
    input  logic       stop,
    input  logic       rng,
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] code
);

    localparam int TAPS    = 16;
    localparam int HISTORY = 8;

    real start_insertion;
    real stop_insertion;
    real delay    [2][TAPS];
    real leaf     [TAPS];
    real aperture [TAPS];
    real latch;
    real reach    [2][TAPS];

    real edge_time  [HISTORY];
    bit  edge_level [HISTORY];
    int  edge_count;

    logic [TAPS-1:0] therm;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Lines of "name value ..." with the per-tap names taking 16 values;
    // lines that start with # are comments. Every name but latch (150 ps
    // when absent) must be present.
    task automatic load(input string path);
        int    file;
        int    got;
        string word;
        string rest;
        int    seen;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tdc_model: cannot open parameter file %s", path);
        latch = 150.0;
        seen  = 0;
        while (!$feof(file)) begin
            got = $fscanf(file, "%s", word);
            if (got != 1) break;
            if (word.substr(0, 0) == "#") begin
                got = $fgets(rest, file);
                continue;
            end
            if      (word == "start_insertion") begin read_values(file, word, 1, 0);    seen |= 1;  end
            else if (word == "stop_insertion")  begin read_values(file, word, 1, 1);    seen |= 2;  end
            else if (word == "delay_fine")      begin read_values(file, word, TAPS, 2); seen |= 4;  end
            else if (word == "delay_coarse")    begin read_values(file, word, TAPS, 3); seen |= 8;  end
            else if (word == "leaf")            begin read_values(file, word, TAPS, 4); seen |= 16; end
            else if (word == "aperture")        begin read_values(file, word, TAPS, 5); seen |= 32; end
            else if (word == "latch")           read_values(file, word, 1, 6);
            else $fatal(1, "tdc_model: unknown name '%s' in %s", word, path);
        end
        $fclose(file);
        if (seen != 63) $fatal(1, "tdc_model: %s lacks a parameter (found set %b)", path, seen[5:0]);
        settle();
    endtask

    task automatic read_values(input int file, input string name, input int count, input int target);
        real value;
        for (int j = 0; j < count; j++) begin
            if ($fscanf(file, "%f", value) != 1)
                $fatal(1, "tdc_model: '%s' needs %0d numbers", name, count);
            case (target)
                0: start_insertion = value;
                1: stop_insertion  = value;
                2: delay[0][j]     = value;
                3: delay[1][j]     = value;
                4: leaf[j]         = value;
                5: aperture[j]     = value;
                6: latch           = value;
            endcase
        end
    endtask

    // Cumulative delays, START pin to each tap; call after any change
    task automatic settle();
        for (int r = 0; r < 2; r++) begin
            reach[r][0] = start_insertion + delay[r][0];
            for (int k = 1; k < TAPS; k++) begin
                if (delay[r][k] <= 0.0) $fatal(1, "tdc_model: delay %0d of range %0d is %f ps", k, r, delay[r][k]);
                reach[r][k] = reach[r][k-1] + delay[r][k];
            end
        end
    endtask

    // STOP minus START at the pins where bit k flips, in ps
    function automatic real code_edge(input int k, input int range);
        return reach[range][k] + aperture[k] - stop_insertion - leaf[k];
    endfunction

    // Icarus cannot compare string parameters of unequal length, so both
    // are copied to string variables first.
    initial begin
        string path;
        string fallback;
        path     = PARAMS;
        fallback = "model/params/tt.params";
        if (path == fallback) void'($value$plusargs("tdc_params=%s", path));
        load(path);
    end

    // ------------------------------------------------------------------------
    // START edges
    // ------------------------------------------------------------------------

    initial edge_count = 0;

    always @(start) begin
        if (start === 1'b0 || start === 1'b1) begin
            edge_time[edge_count % HISTORY]  = $realtime;
            edge_level[edge_count % HISTORY] = start;
            edge_count++;
        end
    end

    // Level of tap k at a given instant: that of the last START pin edge to
    // have reached it, 0 before the first edge
    function automatic bit tap_level(input int k, input int range, input real instant);
        for (int n = edge_count - 1; n >= 0 && n >= edge_count - HISTORY; n--)
            if (edge_time[n % HISTORY] + reach[range][k] < instant)
                return edge_level[n % HISTORY];
        return 1'b0;
    endfunction

    // ------------------------------------------------------------------------
    // Samplers
    // ------------------------------------------------------------------------

    initial therm = '0;

    for (genvar k = 0; k < TAPS; k++) begin : g_sampler
        always @(posedge stop) begin : decide
            real clocked;
            real instant;
            real settled;
            int  range;
            bit  level;

            range   = (rng === 1'b1);
            clocked = $realtime + stop_insertion + leaf[k];
            instant = clocked - aperture[k];
            settled = (clocked + latch > instant) ? clocked + latch : instant;
            if (instant < $realtime) $fatal(1, "tdc_model: sampler %0d decides before its STOP", k);

            #(instant - $realtime);
            level = tap_level(k, range, instant);
            #(settled - $realtime);
            therm[k] = level;
        end
    end

    // ------------------------------------------------------------------------
    // Encoder
    // ------------------------------------------------------------------------

    tdc_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

endmodule
