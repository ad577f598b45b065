// d_cosim sees one vector each way because vlnggen reorders named ports.
// Element 0 of each ngspice vector is the most significant bit.
module bowcap_cal_cosim (
    input  wire [3:0]  in,
    output wire [11:0] out
);

    bowcap_cal core (
        .clk    (in[0]),
        .rst_n  (in[1]),
        .en     (in[2]),
        .cmp    (in[3]),
        .code   (out[5:0]),
        .half   (out[6]),
        .cal_en (out[7]),
        .step   (out[8]),
        .az     (out[9]),
        .strobe (out[10]),
        .done   (out[11])
    );

endmodule
