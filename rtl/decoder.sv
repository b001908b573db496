module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic        walk,
    input  logic [4:0]  widx,
    output logic [18:0] sel
);

    // walk synchroniser on the falling edge, so a walk change reaches sel in the low phase as a code does
    logic [1:0] walk_sync;
    logic [4:0] widx_meta;
    logic [4:0] widx_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walk_sync <= '0;
            widx_meta <= '0;
            widx_sync <= '0;
        end else begin
            walk_sync <= {walk_sync[0], walk};
            widx_meta <= widx;
            widx_sync <= widx_meta;
        end
    end

    // normal decode
    logic [18:0] normal_sel;

    always_comb begin
        normal_sel[3:0] = code[3:0];
        for (int j = 1; j <= 15; j++)
            normal_sel[3 + j] = code[7:4] >= 4'(j);
    end

    // an index above 18 shifts the one out, so no cell is selected
    logic [18:0] walk_sel;

    assign walk_sel = 19'd1 << widx_sync;

    assign sel = walk_sync[1] ? walk_sel : normal_sel;

endmodule
