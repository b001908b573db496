`timescale 1ns / 1ps

module decoder_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  code = '0;
    logic        walk = 1'b0;
    logic [4:0]  widx = '0;
    logic [18:0] sel;
    int          failures = 0;
    int          vectors = 0;

    decoder dut (.*);

    always #10 clk = ~clk;

    function automatic logic [18:0] thermometer(input logic [7:0] value);
        logic [18:0] expected;
        expected[3:0] = value[3:0];
        for (int j = 1; j <= 15; j++)
            expected[3 + j] = (value[7:4] >= j);
        return expected;
    endfunction

    task automatic check(input logic [18:0] expected, input string what);
        vectors++;
        if (sel !== expected) begin
            failures++;
            $display("mismatch: %s sel=%b expected=%b", what, sel, expected);
        end
    endtask

    initial begin
        // reset holds normal decoding even with walk asserted
        walk = 1'b1;
        widx = 5'd3;
        code = 8'd77;
        repeat (3) @(posedge clk);
        #1 check(thermometer(code), "walk under reset");
        walk = 1'b0;
        @(negedge clk) #2 rst_n = 1'b1;

        // every code in normal mode
        for (int value = 0; value < 256; value++) begin
            @(negedge clk) code = 8'(value);
            #1 check(thermometer(code), $sformatf("code %0d", value));
        end

        // every index in walk mode, after two falling edges of synchroniser delay; WALK and WIDX
        // change 2 ns after a falling edge and sel is read 1 ns after one
        code = 8'd255;
        for (int index = 0; index < 32; index++) begin
            @(negedge clk);
            #2 walk = 1'b1;
            widx = 5'(index);
            @(negedge clk) #1 check(index == 0 ? thermometer(code) : 19'd1 << (index - 1),
                                 $sformatf("index %0d after one edge", index));
            @(negedge clk) #1 check(index <= 18 ? 19'd1 << index : '0,
                                 $sformatf("index %0d", index));
        end

        // reset leaves walk mode at once
        #3 rst_n = 1'b0;
        #1 check(thermometer(code), "asynchronous reset");

        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $finish;
    end

endmodule
