// cauxo_search packed into one input and one output vector for d_cosim.
// vlnggen lists a module's ports in its own order, and d_cosim maps bits from
// the most significant down, so the SPICE instance reads
//   [start_fine start_code4 start_code3 start_code2 start_code1 start_code0 warm bypass en
//    dwell1 dwell0 above rst_n clk] [fine weak done code4 code3 code2 code1 code0]

module cauxo_search_cosim (
    input  logic [13:0] pins_in,
    output logic [7:0]  pins_out
);

    cauxo_search search (
        .clk          (pins_in[0]),
        .rst_n        (pins_in[1]),
        .above        (pins_in[2]),
        .dwell        (pins_in[4:3]),
        .en           (pins_in[5]),
        .bypass       (pins_in[6]),
        .warm         (pins_in[7]),
        .start_code   (pins_in[12:8]),
        .start_fine   (pins_in[13]),
        .code         (pins_out[4:0]),
        .done         (pins_out[5]),
        .weak_crystal (pins_out[6]),
        .fine         (pins_out[7])
    );

endmodule
