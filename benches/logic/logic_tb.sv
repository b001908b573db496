`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 20.0;
    localparam real UNIT = 4e-6;
    // A twentieth of a unit (0.2 uA). The ideal model settles far closer,
    // and a wrong cell is off by a unit or more.
    localparam real TOLERANCE = 0.05 * UNIT;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  code = '0;
    logic        walk = 1'b0;
    logic [4:0]  widx = '0;
    logic [18:0] sel;
    real         outp, outn, ioutp, ioutn;

    int failures = 0;
    int vectors = 0;

    always #(PERIOD / 2) clk = ~clk;

    decoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .walk  (walk),
        .widx  (widx),
        .sel   (sel)
    );

    dac_model analog (
        .clk   (clk),
        .sel   (sel),
        .outp  (outp),
        .outn  (outn),
        .ioutp (ioutp),
        .ioutn (ioutn)
    );

    // reference decode
    function automatic logic [18:0] normal_select(input int value);
        logic [14:0] thermometer;
        thermometer = (15'd1 << (value / 16)) - 15'd1;
        return {thermometer, 4'(value % 16)};
    endfunction

    function automatic logic [18:0] walk_select(input int index);
        logic [18:0] expected = '0;
        foreach (expected[k])
            expected[k] = (k == index);
        return expected;
    endfunction

    function automatic int cell_units(input int index);
        if (index < 4) return 2 ** index;
        if (index <= 18) return 16;
        return 0;
    endfunction

    // The drivers take sel at the rising edge, so it must hold still from 1 ns before to 1 ns after.
    int edge_moves = 0;
    logic [18:0] sel_before_edge;

    always @(negedge clk) begin
        #(PERIOD / 2 - 1.0) sel_before_edge = sel;
        #2.0 if (sel !== sel_before_edge) begin
            $display("fail: sel moved across the rising edge at %.1f ns: %b to %b", $realtime - 1.0, sel_before_edge, sel);
            edge_moves++;
        end
    end

    // One vector, applied at a falling edge. sel is read 1 ns before the rising edge on which the model
    // takes it, and OUTP half a period after that edge, when the ideal output has long settled.
    task automatic check(input string label, input logic [18:0] expected_sel, input int expected_units,
                         input int latency);
        logic [18:0] seen;
        real expected_current;
        bit failed = 0;

        repeat (latency - 1) @(negedge clk);
        #(PERIOD / 2 - 1.0);
        seen = sel;
        @(negedge clk);
        expected_current = expected_units * UNIT;

        vectors++;
        if (seen !== expected_sel) begin
            $display("fail: %s: sel %b, expected %b", label, seen, expected_sel);
            failed = 1;
        end
        if (!(ioutp > expected_current - TOLERANCE && ioutp < expected_current + TOLERANCE)) begin
            $display("fail: %s: OUTP %.4f uA, expected %.4f uA", label, ioutp * 1e6, expected_current * 1e6);
            failed = 1;
        end
        if (failed)
            failures++;
    endtask

    initial begin
        $display("OUTP tolerance %.2f uA", TOLERANCE * 1e6);

        // reset, then normal decode of every code
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int value = 0; value < 256; value++) begin
            code = 8'(value);
            check($sformatf("code %0d", value), normal_select(value), value, 1);
        end

        // Each index is held for the two synchroniser flops and the model's own edge. WALK and WIDX
        // change 2 ns after the falling edge, as from the tester, since the synchroniser samples at it.
        code = 8'd170;
        walk <= #2 1'b1;
        for (int index = 0; index < 32; index++) begin
            widx <= #2 5'(index);
            check($sformatf("walk index %0d", index), walk_select(index), cell_units(index), 3);
        end

        // reset leaves walk mode before the next edge
        widx <= #2 5'd6;
        repeat (3) @(negedge clk);
        rst_n <= #3 1'b0;
        check("reset in walk mode", normal_select(170), 170, 1);

        $display("failures = %0d", failures + edge_moves);
        $display("vectors = %0d", vectors);
        $finish;
    end

endmodule
