// ----------------------------------------------------------------------------
// tb_model_mc.sv    Monte Carlo of the model's fine-range DNL
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// Each trial draws every cell delay (D1 to D15), every aperture time and
// every STOP tree driver from its own normal distribution around the
// model's nominal times, and reads the code edges from the model. Skew is
// drawn per driver at each level, so leaves under one group or branch move
// together. D0 and the trunk move every edge alike and are not drawn.

module tb_model_mc;

    localparam int TAPS  = 16;
    localparam int FIRST = 1;
    localparam int LAST  = TAPS - 2;

    logic       start = 1'b0;
    logic       stop  = 1'b0;
    logic       rng   = 1'b0;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] code;

    tdc_model model (.*);

    int  trials;
    int  seed;
    real sigma_cell;
    real sigma_aperture;
    real sigma_branch;
    real sigma_group;
    real sigma_leaf;

    real nominal_delay    [TAPS];
    real nominal_aperture [TAPS];
    real nominal_leaf     [TAPS];
    real sum              [TAPS];
    real square           [TAPS];
    real edges            [TAPS];
    real dnl              [TAPS];
    real branch_shift     [2];
    real group_shift      [4];

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    task automatic read_settings(input string path);
        int    file;
        int    seen;
        string word;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tb_model_mc: cannot open %s", path);
        seen = 0;
        while ($fscanf(file, "%s", word) == 1) begin
            if ($fscanf(file, "%f", value) != 1) $fatal(1, "tb_model_mc: '%s' has no value", word);
            if      (word == "trials")         begin trials         = int'(value); seen |= 1;  end
            else if (word == "seed")           begin seed           = int'(value); seen |= 2;  end
            else if (word == "sigma_cell")     begin sigma_cell     = value;       seen |= 4;  end
            else if (word == "sigma_aperture") begin sigma_aperture = value;       seen |= 8;  end
            else if (word == "sigma_branch")   begin sigma_branch   = value;       seen |= 16; end
            else if (word == "sigma_group")    begin sigma_group    = value;       seen |= 32; end
            else if (word == "sigma_leaf")     begin sigma_leaf     = value;       seen |= 64; end
            else $fatal(1, "tb_model_mc: unknown name '%s' in %s", word, path);
        end
        $fclose(file);
        if (seen != 127) $fatal(1, "tb_model_mc: %s lacks a setting (found set %b)", path, seen[6:0]);
        if (trials < 1000) $fatal(1, "tb_model_mc: %0d trials, at least 1000 are needed", trials);
    endtask

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Fine-range DNL of codes FIRST to LAST from the model's edges, against
    // the mean code width of the same trial
    task automatic measure();
        real lsb;
        for (int k = 0; k < TAPS; k++) edges[k] = model.code_edge(k, 0);
        lsb = (edges[LAST + 1] - edges[FIRST]) / (LAST - FIRST + 1);
        for (int k = FIRST; k <= LAST; k++) dnl[k] = (edges[k + 1] - edges[k]) / lsb - 1.0;
    endtask

    // ------------------------------------------------------------------------
    // Trials
    // ------------------------------------------------------------------------

    initial begin
        string path;
        real   worst;
        real   value;
        real   mean;
        real   sigma;
        int    worst_code;

        if (!$value$plusargs("mc=%s", path)) $fatal(1, "tb_model_mc: no +mc=FILE");
        read_settings(path);
        #1;

        for (int k = 0; k < TAPS; k++) begin
            nominal_delay[k]    = model.delay[0][k];
            nominal_aperture[k] = model.aperture[k];
            nominal_leaf[k]     = model.leaf[k];
            sum[k]              = 0.0;
            square[k]           = 0.0;
        end

        // nominal transfer
        measure();
        worst = 0.0;
        for (int k = FIRST; k <= LAST; k++) if ((dnl[k] < 0 ? -dnl[k] : dnl[k]) > worst) worst = dnl[k] < 0 ? -dnl[k] : dnl[k];
        $display("nominal_dnl_abs_max = %.5f", worst);

        for (int trial = 0; trial < trials; trial++) begin
            for (int b = 0; b < 2; b++) branch_shift[b] = sigma_branch * normal();
            for (int g = 0; g < 4; g++) group_shift[g]  = sigma_group * normal();
            for (int k = 1; k < TAPS; k++) model.delay[0][k] = nominal_delay[k] + sigma_cell * normal();
            for (int k = 0; k < TAPS; k++) begin
                model.aperture[k] = nominal_aperture[k] + sigma_aperture * normal();
                model.leaf[k]     = nominal_leaf[k] + branch_shift[k / 8] + group_shift[k / 4] + sigma_leaf * normal();
            end
            model.settle();
            measure();
            for (int k = FIRST; k <= LAST; k++) begin
                sum[k]    += dnl[k];
                square[k] += dnl[k] * dnl[k];
            end
        end

        // ---- report ------------------------------------------------------------
        worst      = -1.0;
        worst_code = 0;
        $display("model_trials = %0d", trials);
        for (int k = FIRST; k <= LAST; k++) begin
            mean  = sum[k] / trials;
            sigma = square[k] / trials - mean * mean;
            sigma = sigma > 0.0 ? $sqrt(sigma * trials / (trials - 1)) : 0.0;
            value = (mean < 0 ? -mean : mean) + 3.0 * sigma;
            $display("dnl%0d_mean = %.5f", k, mean);
            $display("dnl%0d_sigma = %.5f", k, sigma);
            if (value > worst) begin
                worst      = value;
                worst_code = k;
            end
        end
        $display("dnl_3sigma = %.5f", worst);
        $display("dnl_3sigma_code = %0d", worst_code);
        $finish;
    end

endmodule
