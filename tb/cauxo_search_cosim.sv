// cauxo_search packed into one input and one output vector for d_cosim.
// vlnggen lists a module's ports in its own order, and d_cosim maps bits from
// the most significant down, so the SPICE instance reads
//   [dwell1 dwell0 above rst_n clk] [fine weak done code4 code3 code2 code1 code0]

module cauxo_search_cosim (
    input  logic [4:0] pins_in,
    output logic [7:0] pins_out
);

    cauxo_search search (
        .clk          (pins_in[0]),
        .rst_n        (pins_in[1]),
        .above        (pins_in[2]),
        .dwell        (pins_in[4:3]),
        .code         (pins_out[4:0]),
        .done         (pins_out[5]),
        .weak_crystal (pins_out[6]),
        .fine         (pins_out[7])
    );

endmodule
