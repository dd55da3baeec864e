// Switched-capacitor integrator whose leak and gain error follow its OTA's gain at the output it settles to.
`timescale 1ns / 1ps

module leaky_integrator #(
    parameter string NAME = "int1"   // prefix of its parameters
) (
    input  logic clk,
    input  real  u,                  // input sampled in phase 1, V
    input  real  noise,              // input-referred noise of this cycle, V
    input  real  feedback,           // vref times the decision, V
    output real  x                   // output held from the end of phase 2, V
);
    import model_parameters::*;

    // OTA GAIN AGAINST DIFFERENTIAL OUTPUT
    localparam int POINTS = 23;
    localparam int REST = 11;         // index of 0 V
    int  millivolts [0:POINTS-1];
    real swing [0:POINTS-1];          // V
    real gain_db [0:POINTS-1];

    initial x = 0.0;

    function automatic string table_name(int index);
        int mv = millivolts[index];
        if (mv == 0) return {NAME, "_a_db_0"};
        return $sformatf("%s_a_db_%s%0d", NAME, mv < 0 ? "m" : "p", mv < 0 ? -mv : mv);
    endfunction

    // Linear in dB between the points, held at the end points beyond them
    function automatic real ota_gain(real output_voltage);
        real db = gain_db[POINTS-1];
        if (output_voltage <= swing[0]) begin
            db = gain_db[0];
        end else begin
            for (int i = 1; i < POINTS; i++) begin
                if (output_voltage <= swing[i]) begin
                    db = gain_db[i-1] + (gain_db[i] - gain_db[i-1])
                         * (output_voltage - swing[i-1]) / (swing[i] - swing[i-1]);
                    break;
                end
            end
        end
        return 10.0 ** (db / 20.0);
    endfunction

    // LEAKY-INTEGRATOR PARAMETERS
    real gain;                        // alpha gamma, fitted at rest
    real pole;                        // gamma eta, fitted at rest
    real share;                       // Cp/Cs
    real a_rest;
    real k;                           // first-order gain-error factor

    // The top calls this at time 0, so the table's points are set here and not
    // in an initial block, whose order against the caller is not defined.
    task automatic configure();
        millivolts = '{-750, -700, -650, -600, -550, -500, -450, -400, -300, -200, -100, 0,
                       100, 200, 300, 400, 450, 500, 550, 600, 650, 700, 750};
        foreach (millivolts[i]) swing[i] = millivolts[i] / 1000.0;

        gain = lookup({NAME, "_gain"});
        pole = lookup({NAME, "_pole"});
        share = lookup({NAME, "_share"});
        foreach (gain_db[i]) gain_db[i] = lookup(table_name(i));
        a_rest = 10.0 ** (gain_db[REST] / 20.0);
        k = 1.0 + gain * (1.0 + share);
    endtask

    task automatic check();
        require(gain > 0.0 && gain < 1.0, $sformatf("%s_gain = %g is outside 0 to 1", NAME, gain));
        require(pole > 0.0 && pole <= 1.0, $sformatf("%s_pole = %g is outside 0 to 1", NAME, pole));
        require(share >= 0.0, $sformatf("%s_share = %g is negative", NAME, share));
        foreach (gain_db[i]) begin
            require(10.0 ** (gain_db[i] / 20.0) > 2.0 * k,
                    $sformatf("%s = %g dB is too low for the first-order gain error", table_name(i), gain_db[i]));
            require(leak(10.0 ** (gain_db[i] / 20.0)) < 1.0,
                    $sformatf("%s = %g dB gives a leak of 1 or more with %s_pole", table_name(i), gain_db[i], NAME));
        end
    endtask

    function automatic real leak(real a);
        return (1.0 - pole) * a_rest / a;
    endfunction

    function automatic real charge_gain(real a);
        return gain * (1.0 - k / a) / (1.0 - k / a_rest);
    endfunction

    // INTEGRATION IN PHASE 2
    // The gain error is set where the output settles, so the step is first
    // predicted with the gain at rest and then taken at the predicted output.
    always @(posedge clk) begin : integrate
        real step;
        real settled;
        real a;
        step = u + noise - feedback;
        settled = pole * x + gain * step;
        a = ota_gain(settled);
        x <= (1.0 - leak(a)) * x + charge_gain(a) * step;
    end

endmodule
