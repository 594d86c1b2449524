// ----------------------------------------------------------------------------
// tb_model_ramp.sv    STOP ramp through the model and encoder
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// START and CLK are one 50 % clock. Conversion n has its START on rising
// edge n and is read half a period after rising edge n + 2, as in the
// transistor ramp. Each read is printed as "dt_ps code".

module tb_model_ramp;

    logic       start = 1'b0;
    logic       stop  = 1'b0;
    logic       rng   = 1'b0;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] code;

    tdc_model model (.*);

    real period = 4000.0;
    real dtlo;
    real dthi;
    real step;
    int  range;
    int  count;
    real offsets [$];

    initial begin
        if (!$value$plusargs("dtlo=%f", dtlo) || !$value$plusargs("dthi=%f", dthi) || !$value$plusargs("step=%f", step))
            $fatal(1, "tb_model_ramp: +dtlo, +dthi and +step (ps) are needed");
        if (!$value$plusargs("rng=%d", range)) range = 0;
        if (step <= 0.0 || dthi < dtlo) $fatal(1, "tb_model_ramp: empty ramp");
        rng   = range[0];
        count = $rtoi((dthi - dtlo) / step + 0.5) + 1;
    end

    // START and CLK, two periods of reset first
    initial begin
        #(period / 2);
        rst_n = 1'b1;
        #(period * 1.5);
        forever begin
            start = 1'b1;
            clk   = 1'b1;
            #(period / 2);
            start = 1'b0;
            clk   = 1'b0;
            #(period / 2);
        end
    end

    // STOP, one pulse a conversion, a quarter period wide. The loop runs half
    // a period ahead of START, so that dt may be negative.
    initial begin
        real dt;
        #(period * 1.5);
        for (int n = 0; n < count; n++) begin
            dt = dtlo + n * step;
            offsets.push_back(dt);
            fork
                begin
                    #(period / 2 + dt);
                    stop = 1'b1;
                    #(period / 4);
                    stop = 1'b0;
                end
            join_none
            #(period);
        end
        #(period * 3);
        $finish;
    end

    // reads, half a period after rising edge n + 2
    int rises = 0;
    always @(posedge clk) begin
        rises++;
        if (rises >= 3 && offsets.size() > 0) begin
            #(period / 2);
            if ($isunknown(code)) $fatal(1, "tb_model_ramp: unknown code at %t", $realtime);
            $display("%.4f %0d", offsets.pop_front(), code);
        end
    end

endmodule
