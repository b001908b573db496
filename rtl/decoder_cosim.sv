// vlnggen reorders ports, so d_cosim sees one packed vector each way.
// d_cosim lists the bits of a vector from the most significant down, so
// its first input node is packed_in[15] and its first output node is
// packed_out[18].
//
//   packed_in[15]     clk
//   packed_in[14]     rst_n
//   packed_in[13]     walk
//   packed_in[12:8]   widx[4:0]
//   packed_in[7:0]    code[7:0]
//   packed_out[18:0]  sel[18:0]
module decoder_cosim (
    input  logic [15:0] packed_in,
    output logic [18:0] packed_out
);

    decoder core (
        .clk   (packed_in[15]),
        .rst_n (packed_in[14]),
        .walk  (packed_in[13]),
        .widx  (packed_in[12:8]),
        .code  (packed_in[7:0]),
        .sel   (packed_out)
    );

endmodule
