`timescale 1ps / 1fs

module dac_model (
    input  logic        clk,
    input  logic [18:0] sel,
    output real         outp,
    output real         outn,
    output real         ioutp,
    output real         ioutn
);

    localparam int CELLS = 19;

    // block-run parameters, ideal until a parameter file is loaded
    real cell_current [CELLS];       // A, at zero output voltage
    real cell_conductance [CELLS];   // S, falling current per volt on the output
    real load_p = 250.0;             // ohm
    real load_n = 250.0;
    real driver_delay = 0.5e-9;      // s, clock edge to the switch's midpoint
    real output_tau = 0.25e-9;       // s, output time constant
    real join_charge = 0.0;          // C, put on the output that a 16-unit cell joins
    real leave_charge = 0.0;         // C, put on the output that it leaves
    real time_step = 10e-12;         // s

    function automatic int units(input int k);
        return k < 4 ? 1 << k : 16;
    endfunction

    // settled voltage of one output: its cells' currents, less their conductance, into its load
    function automatic real settled(input logic [CELLS-1:0] cells, input real load);
        real current = 0.0;
        real conductance = 0.0;
        for (int k = 0; k < CELLS; k++)
            if (cells[k]) begin
                current += cell_current[k];
                conductance += cell_conductance[k];
            end
        return load * current / (1.0 + load * conductance);
    endfunction

    // drivers: select bits taken at the rising edge, switches move a driver delay later
    logic [CELLS-1:0] steered = '0;
    logic [CELLS-1:0] applied = '0;

    always @(posedge clk)
        steered <= #(driver_delay * 1e12) sel;

    // outputs: first-order settling, with each switching cell's charge on both outputs
    real target_p, target_n, fraction;

    initial begin
        string path;

        for (int k = 0; k < CELLS; k++) begin
            cell_current[k] = 4e-6 * units(k);
            cell_conductance[k] = 0.0;
        end
        if ($value$plusargs("model_parameters=%s", path))
            load_parameters(path);

        outp = 0.0;
        outn = 0.0;
        ioutp = 0.0;
        ioutn = 0.0;
        target_p = settled(applied, load_p);
        target_n = settled(~applied, load_n);
        fraction = 1.0 - $exp(-time_step / output_tau);

        forever begin
            #(time_step * 1e12);
            if (steered !== applied) begin
                for (int k = 0; k < CELLS; k++)
                    if (steered[k] !== applied[k]) begin
                        real weight;
                        weight = units(k) / 16.0;
                        if (steered[k]) begin
                            outp += weight * join_charge * load_p / output_tau;
                            outn += weight * leave_charge * load_n / output_tau;
                        end else begin
                            outn += weight * join_charge * load_n / output_tau;
                            outp += weight * leave_charge * load_p / output_tau;
                        end
                    end
                applied = steered;
                target_p = settled(applied, load_p);
                target_n = settled(~applied, load_n);
            end
            outp += (target_p - outp) * fraction;
            outn += (target_n - outn) * fraction;
            ioutp = outp / load_p;
            ioutn = outn / load_n;
        end
    end

    // parameter file: one "name index value" line each
    task automatic load_parameters(string path);
        integer file, count;
        logic [8*24-1:0] name;
        integer index;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open model parameters %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %f\n", name, index, value);
            if (count != 3) $fatal(1, "unreadable line in %s", path);
            if (name == "cell_current") cell_current[index] = value;
            else if (name == "cell_conductance") cell_conductance[index] = value;
            else if (name == "load_p") load_p = value;
            else if (name == "load_n") load_n = value;
            else if (name == "driver_delay") driver_delay = value;
            else if (name == "output_tau") output_tau = value;
            else if (name == "join_charge") join_charge = value;
            else if (name == "leave_charge") leave_charge = value;
            else if (name == "time_step") time_step = value;
            else $fatal(1, "unknown model parameter %0s in %0s", name, path);
        end
        $fclose(file);
    endtask

endmodule
