// Single-vector wrapper that lets ngspice's d_cosim run the controller in Icarus.
`timescale 1ns / 1ps

module emmsd_ctrl_cosim (
    input  logic [21:0] in_bits,   // clk rst_n tm dout win_lo[8:0] win_hi[8:0]
    output logic [11:0] out_bits   // test_en count[8:0] done pass
);

    emmsd_ctrl ctrl (
        .clk     (in_bits[21]),
        .rst_n   (in_bits[20]),
        .tm      (in_bits[19]),
        .dout    (in_bits[18]),
        .win_lo  (in_bits[17:9]),
        .win_hi  (in_bits[8:0]),
        .test_en (out_bits[11]),
        .count   (out_bits[10:2]),
        .done    (out_bits[1]),
        .pass    (out_bits[0])
    );

endmodule
