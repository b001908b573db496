`timescale 1ps / 1fs

module tresdac_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] d,
    input  logic       walk,
    input  logic [4:0] widx,
    output real        outp,
    output real        outn
);

    // input latches take D on the falling edge
    logic [7:0] code = '0;
    logic [18:0] sel;

    always @(negedge clk)
        code <= d;

    decoder core (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .walk  (walk),
        .widx  (widx),
        .sel   (sel)
    );

    dac_model analog (
        .clk  (clk),
        .sel  (sel),
        .outp (outp),
        .outn (outn)
    );

endmodule
