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
    real share;                       // Cp/Cs
    real a_rest;
    real transfer;                    // Cs/Ci over (1 + 1/A), before the leak
    real leak;                        // (Cs + Cp)/Ci over (1 + 1/A)
    real charge;                      // held on Ci, in volts of output at rest gain

    // The top calls this at time 0, so the table's points are set here and not
    // in an initial block, whose order against the caller is not defined.
    task automatic configure();
        millivolts = '{-750, -700, -650, -600, -550, -500, -450, -400, -300, -200, -100, 0,
                       100, 200, 300, 400, 450, 500, 550, 600, 650, 700, 750};
        foreach (millivolts[i]) swing[i] = millivolts[i] / 1000.0;

        gain = lookup({NAME, "_gain"});
        share = lookup({NAME, "_share"});
        foreach (gain_db[i]) gain_db[i] = lookup(table_name(i));
        a_rest = 10.0 ** (gain_db[REST] / 20.0);
        transfer = gain / (1.0 - gain * (1.0 + share) / a_rest);
        leak = transfer * (1.0 + share);
        charge = 0.0;
    endtask

    task automatic check();
        require(gain > 0.0 && gain < 1.0, $sformatf("%s_gain = %g is outside 0 to 1", NAME, gain));
        require(share >= 0.0, $sformatf("%s_share = %g is negative", NAME, share));
        foreach (gain_db[i])
            require(10.0 ** (gain_db[i] / 20.0) > 2.0 * (1.0 + leak),
                    $sformatf("%s = %g dB is too low for the integrator to hold its charge", table_name(i), gain_db[i]));
    endtask

    // Charge on Ci for an output v, where the summing node sits at -v/A(v)
    function automatic real held(real v, real a);
        return v * (1.0 + 1.0 / a) / (1.0 + 1.0 / a_rest);
    endfunction

    // INTEGRATION IN PHASE 2
    // Charge is conserved at the summing node. The step adds transfer times its
    // input, and the charge that Cs and Cp keep at -x/A(x) is lost when phase 1
    // returns them to VCMI. The output that holds the rest is found by three
    // passes, since A depends on it.
    always @(posedge clk) begin : integrate
        real total;
        real settled;
        real a;
        total = charge + transfer * (u + noise - feedback);
        settled = total / (1.0 + leak / a_rest);
        repeat (3) begin
            a = ota_gain(settled);
            settled = total / ((1.0 + 1.0 / a) / (1.0 + 1.0 / a_rest) + leak / a);
        end
        a = ota_gain(settled);
        charge = held(settled, a);
        x <= settled;
    end

endmodule
