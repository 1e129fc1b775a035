// ----------------------------------------------------------------------------
// channel_tb.sv  tone testbench of the channel model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module channel_tb;

    localparam real FCLK = 60e3;
    localparam real HALF = 0.5e9 / FCLK;
    localparam real PI   = 3.141592653589793;

    localparam int  COUNT   = 39;
    localparam int  CAPS1   = 7;
    localparam int  CAPS2   = 17;
    localparam int  BRANCH  = 27;
    localparam int  C2_Q    = 31;
    localparam int  ALPHA_Q = 35;

    string NAMES [0:COUNT-1] = '{
        "amp_a1", "amp_a2", "amp_a3", "amp_swing", "amp_gbw", "amp_slew", "unit_c",
        "s1_c1", "s1_s01", "s1_s21", "s1_c2", "s1_n02", "s1_alpha", "s1_beta", "s1_i12", "s1_s22", "s1_cr",
        "s2_c1", "s2_s01", "s2_s21", "s2_c2", "s2_n02", "s2_alpha", "s2_beta", "s2_i12", "s2_s22", "s2_cr",
        "branch_q0", "branch_q1", "branch_q2", "branch_q3",
        "c2_q0", "c2_q1", "c2_q2", "c2_q3", "alpha_q0", "alpha_q1", "alpha_q2", "alpha_q3"
    };

    // ph1 is clk high. Starting high keeps time 0 free of a clock edge.
    bit  clk = 1'b1;
    real vin;
    real vout;

    real values  [0:COUNT-1];
    bit  seen    [0:COUNT-1];
    real caps1   [0:9];
    real caps2   [0:9];
    real amp     [0:5];
    real branch  [0:3];
    real c2_q    [0:3];
    real alpha_q [0:3];
    real unit_c;

    channel #(.FCLK(FCLK)) dut (
        .clk     (clk),
        .vin     (vin),
        .vout    (vout),
        .caps1   (caps1),
        .caps2   (caps2),
        .amp     (amp),
        .unit_c  (unit_c),
        .branch  (branch),
        .c2_q    (c2_q),
        .alpha_q (alpha_q)
    );

    // ========================================================================
    // Parameter file
    // ========================================================================
    task automatic read_params(input string path);
        int    file, number, words, found;
        string line, name, word, extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the parameter file %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;

            // comment
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end

            words = $sscanf(line, "%s %s %s", name, word, extra);
            if (words <= 0)
                continue;
            if (words != 2)
                $fatal(1, "%s:%0d: expected a name and a value", path, number);

            found = -1;
            for (int k = 0; k < COUNT; k++)
                if (NAMES[k] == name)
                    found = k;
            if (found < 0)
                $fatal(1, "%s:%0d: unknown name %s", path, number, name);
            if (seen[found])
                $fatal(1, "%s:%0d: %s given twice", path, number, name);

            // one finite number and nothing after it
            if ($sscanf(word, "%f%s", value, extra) != 1 || value != value || value - value != 0.0)
                $fatal(1, "%s:%0d: %s is not a finite number: %s", path, number, name, word);
            values[found] = value;
            seen[found] = 1'b1;
        end
        $fclose(file);

        for (int k = 0; k < COUNT; k++)
            if (!seen[k])
                $fatal(1, "%s: no %s", path, NAMES[k]);

        // swing, gbw, slew, the unit and every capacitor
        for (int k = 3; k < BRANCH; k++)
            if (!(values[k] > 0.0))
                $fatal(1, "%s: %s must be positive", path, NAMES[k]);
    endtask

    // ========================================================================
    // Input samples
    // ========================================================================
    real samples [$];

    task automatic read_samples(input string path);
        int    file, number;
        string line, extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the input file %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            if ($sscanf(line, "%f%s", value, extra) != 1 || value != value || value - value != 0.0)
                $fatal(1, "%s:%0d: not one finite number: %s", path, number, line);
            samples.push_back(value);
        end
        $fclose(file);
    endtask

    // ========================================================================
    // Run
    // ========================================================================
    initial begin
        string params, out_path, input_path;
        real   freq, amplitude, instant, sample;
        int    periods, out;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params=PATH");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=PATH");
        // input: a sine, or one sample a period from a file
        if ($value$plusargs("input=%s", input_path))
            read_samples(input_path);
        else begin
            if (!$value$plusargs("freq=%f", freq))
                $fatal(1, "no +freq=HZ");
            if (!$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "no +amplitude=V");
        end
        if (!$value$plusargs("periods=%d", periods))
            $fatal(1, "no +periods=N");
        if (periods < 1)
            $fatal(1, "+periods must be at least 1");
        if (input_path != "" && periods != samples.size())
            $fatal(1, "+periods=%0d but %s holds %0d samples", periods, input_path, samples.size());

        read_params(params);
        foreach (amp[k])
            amp[k] = values[k];
        unit_c = values[6];
        foreach (caps1[k]) begin
            caps1[k] = values[CAPS1 + k];
            caps2[k] = values[CAPS2 + k];
        end
        foreach (branch[k]) begin
            branch[k] = values[BRANCH + k];
            c2_q[k] = values[C2_Q + k];
            alpha_q[k] = values[ALPHA_Q + k];
        end

        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "cannot write %s", out_path);

        // The input is set for the whole period and sampled at the end of
        // ph1. The output is read just ahead of the falling edge, where the
        // resampler still holds it.
        for (int n = 0; n < periods; n++) begin
            instant = (n + 0.5) / FCLK;
            vin = input_path != "" ? samples[n] : amplitude * $sin(2.0 * PI * freq * instant);
            #(HALF);
            sample = vout;
            clk = 1'b0;
            $fdisplay(out, "%.17e %.17e %.17e", instant, vin, sample);
            #(HALF);
            clk = 1'b1;
        end
        $fclose(out);
        $finish;
    end

endmodule
