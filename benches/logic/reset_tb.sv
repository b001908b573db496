`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  code = '0;
    logic        walk = 1'bx;
    logic [4:0]  widx = 'x;
    logic [18:0] sel;

    int unknowns = 0;
    int checks = 0;

    always #(PERIOD / 2) clk = ~clk;

    decoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .walk  (walk),
        .widx  (widx),
        .sel   (sel)
    );

    task automatic check(input string label);
        int count = 0;
        foreach (sel[k])
            if (sel[k] !== 1'b0 && sel[k] !== 1'b1)
                count++;
        checks++;
        if (count > 0) begin
            unknowns += count;
            $display("unknown: %s at %.1f ns: sel %b", label, $realtime, sel);
        end
    endtask

    // sel is checked 1 ns before and 1 ns after each rising edge
    task automatic run_codes(input string phase);
        for (int value = 0; value < 256; value++) begin
            @(negedge clk);
            code = 8'(value);
            #(PERIOD / 2 - 1.0) check($sformatf("%s, code %0d, before the edge", phase, value));
            #2.0 check($sformatf("%s, code %0d, after the edge", phase, value));
        end
    endtask

    initial begin
        logic [18:0] power_up;

        // Every flop powers up unknown and WALK and WIDX float. A known sel here
        // would mean that the netlist has no unknown to clear, so the test would prove nothing.
        code = 8'd85;
        repeat (3) @(posedge clk);
        #1 power_up = sel;
        if (^power_up !== 1'bx)
            $fatal(1, "sel is known before reset (%b), so the reset test cannot show anything", power_up);

        // reset asserted between edges, clock running, WALK and WIDX still floating
        #4 rst_n = 1'b0;
        #1 check("reset asserted");
        run_codes("in reset, WALK and WIDX unknown");

        // The tester drives WALK low before release. WIDX still floats, which normal mode must ignore.
        @(negedge clk) walk = 1'b0;
        @(posedge clk) #5 rst_n = 1'b1;
        #1 check("reset released");
        run_codes("after release, WIDX unknown");

        // Reset again from walk mode, floating WALK and WIDX with it.
        @(negedge clk);
        walk = 1'b1;
        widx = 5'd7;
        repeat (3) @(negedge clk);
        walk = 1'bx;
        widx = 'x;
        #3 rst_n = 1'b0;
        #1 check("reset asserted in walk mode");
        run_codes("in reset from walk mode, WALK and WIDX unknown");

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
