`timescale 1ps / 1fs

module model_tb;

    localparam int PERIOD = 20000;
    localparam int LAUNCH = 2000;
    localparam int HOLD = 3;
    localparam int RECORD = 4096;
    localparam int CARRIER_CYCLES = 401;
    localparam int POINTS = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] d = '0;
    logic walk = 1'b0;
    logic [4:0] widx = 5'd31;
    real outp, outn;

    tresdac_model dut (.*);

    // first rising edge at 10 ns
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    task automatic launch(input logic [7:0] code);
        @(posedge clk);
        #LAUNCH d = code;
    endtask

    // mean of the differential output over the clock period that starts now
    task automatic period_mean(output real mean);
        real sum = 0.0;
        for (int i = 0; i < POINTS; i++) begin
            sum += outp - outn;
            if (i < POINTS - 1) #(PERIOD / POINTS);
        end
        mean = sum / POINTS;
    endtask

    function automatic logic [7:0] sine_code(input int sample);
        return 8'($rtoi(127.5 + 127.5 * $sin(2.0 * 3.14159265358979 * CARRIER_CYCLES * sample / RECORD) + 0.5));
    endfunction

    integer codes_file, sine_file;
    string codes_path, sine_path;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "give +codes=FILE");
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "cannot write %s", codes_path);

        // reset with a known code
        launch(8'd0);
        launch(8'd0);
        @(posedge clk);
        #LAUNCH rst_n = 1'b1;

        // every code, held three periods and read just before the next launch edge
        $fdisplay(codes_file, "code value_v");
        for (int code = 0; code < 256; code++) begin
            launch(code[7:0]);
            repeat (HOLD - 1) @(posedge clk);
            #(PERIOD - 1000);
            $fdisplay(codes_file, "%0d %.12e", code, outp - outn);
        end

        $fclose(codes_file);

        // coherent sine, one mean a period; the output of a sample launched at one edge holds from the next,
        // and the last samples of the record run first, so the first recorded edge is the record's own wrap
        if ($value$plusargs("sine=%s", sine_path)) begin
            sine_file = $fopen(sine_path, "w");
            if (sine_file == 0) $fatal(1, "cannot write %s", sine_path);
            $fdisplay(sine_file, "sample value_v");
            for (int sample = -8; sample <= RECORD; sample++) begin
                real mean;
                @(posedge clk);
                d <= #LAUNCH sine_code((sample + RECORD) % RECORD);
                if (sample > 0) begin
                    period_mean(mean);
                    $fdisplay(sine_file, "%0d %.12e", sample - 1, mean);
                end
            end
            $fclose(sine_file);
        end

        $finish;
    end

endmodule
