// Cycle-by-cycle real-number model of the second-order loop with two leaky integrators and a 1-bit quantizer.
`timescale 1ns / 1ps

module emmsd_model;
    import model_parameters::*;

    localparam real FS = 1.024e6;     // Hz
    localparam real HALF_PERIOD = 0.5e9 / FS;
    localparam real PI = 3.14159265358979323846;

    // LOOP
    logic clk = 1'b0;
    real  vin = 0.0;                  // differential input, V
    real  noise1 = 0.0;
    real  noise2 = 0.0;
    real  x1;
    real  x2;
    real  vref;
    real  comp_offset;                // V
    real  feedback;
    logic decision;                   // 1 for y = +1

    leaky_integrator #(.NAME("int1")) int1 (.clk, .u(vin), .noise(noise1), .feedback, .x(x1));
    leaky_integrator #(.NAME("int2")) int2 (.clk, .u(x1), .noise(noise2), .feedback, .x(x2));

    // The comparator fires at the start of phase 1 on integrator 2's held output.
    assign decision = x2 > comp_offset;
    assign feedback = decision ? vref : -vref;

    // RUN SETTINGS
    string params_file;
    string bits_file;
    int    cycles = 0;
    int    seed = 1;
    real   dc = 0.0;                  // V
    real   level = 0.0;               // sine amplitude over vref
    real   frequency = 1000.0;        // Hz
    real   amplitude = 0.0;           // V
    real   noise1_rms;                // V
    real   noise2_rms;                // V

    function automatic real real_plusarg(string name, real default_value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if (!is_number(text)) $fatal(1, "+%s=%s is no finite number", name, text);
        return to_real(text);
    endfunction

    function automatic int count_plusarg(string name, int default_value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if (text.len() == 0) $fatal(1, "+%s= needs a whole number", name);
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i]) || i > 8) $fatal(1, "+%s=%s is no whole number", name, text);
        return text.atoi();
    endfunction

    function automatic real larger(real peak, real value);
        return value > peak ? value : -value > peak ? -value : peak;
    endfunction

    // RUN
    int   channel;
    real  x1_peak = 0.0;
    real  x2_peak = 0.0;

    initial begin
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "no +bits=FILE");
        cycles = count_plusarg("cycles", 0);
        if (cycles < 1) $fatal(1, "no +cycles=N");
        seed = count_plusarg("seed", 1);
        dc = real_plusarg("dc", 0.0);
        level = real_plusarg("amplitude", 0.0);
        frequency = real_plusarg("frequency", 1000.0);

        load(params_file);
        vref = lookup("vref");
        comp_offset = 1.0e-3 * lookup("comp_offset_mv");
        noise1_rms = 1.0e-6 * lookup("noise1_uv");
        noise2_rms = 1.0e-6 * lookup("noise2_uv");
        int1.configure();
        int2.configure();
        finish_lookup();

        int1.check();
        int2.check();
        require(vref > 0.0, $sformatf("vref = %g is not positive", vref));
        require(noise1_rms >= 0.0 && noise2_rms >= 0.0, "noise1_uv and noise2_uv must not be negative");
        stop_on_errors();
        amplitude = level * vref;

        channel = $fopen(bits_file, "w");
        if (channel == 0) $fatal(1, "cannot write %s", bits_file);

        // The inputs of cycle n are set and its decision written before the
        // clock edge, at which both integrators take their step.
        for (int n = 0; n < cycles; n++) begin
            vin = dc + amplitude * $sin(2.0 * PI * frequency * n / FS);
            noise1 = noise1_rms * $dist_normal(seed, 0, 1000000) * 1.0e-6;
            noise2 = noise2_rms * $dist_normal(seed, 0, 1000000) * 1.0e-6;
            $fwrite(channel, "%0d\n", decision);
            x1_peak = larger(x1_peak, x1);
            x2_peak = larger(x2_peak, x2);
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
        $fclose(channel);
        x1_peak = larger(x1_peak, x1);
        x2_peak = larger(x2_peak, x2);

        $display("x1_peak = %.6f", x1_peak);
        $display("x2_peak = %.6f", x2_peak);
        $finish(0);
    end

endmodule
