// trim_sar for ngspice's d_cosim
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [10:0] pins_in,
    output logic [7:0]  pins_out
);

    logic [4:0] trim;

    // Unpack clk, rst_n, start, cmp, load, pd and code_in[4:0], first bit on top
    trim_sar sar (
        .clk      (pins_in[10]),
        .rst_n    (pins_in[9]),
        .start    (pins_in[8]),
        .cmp      (pins_in[7]),
        .load     (pins_in[6]),
        .pd       (pins_in[5]),
        .code_in  (pins_in[4:0]),
        .trim     (trim),
        .trim_half(pins_out[2]),
        .cmp_clk  (pins_out[1]),
        .done     (pins_out[0])
    );

    // Pack trim[4:0], trim_half, cmp_clk and done
    // d_cosim drives every output low in the operating point, before the logic has run. The deck
    // inverts trim[4] once more on its way out, so the operating point sees code 10000, the
    // code that reset gives.
    assign pins_out[7:3] = {~trim[4], trim[3:0]};

endmodule
