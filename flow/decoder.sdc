set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# skew between the decoder's clock pin and the switch drivers', which share clk_int
set_clock_uncertainty 0.1 [get_clocks clk]

# derate at every corner
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early 0.95 $kind
    set_timing_derate -late 1.05 $kind
}

# code from the input latches, launched at the falling edge
# (clock to output 0.53 ns at ff_hot to 1.15 ns at ss_cold on the drawn latch row)
set code [get_ports {code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $code
set_input_delay -clock clk -clock_fall -max 1.2 $code
set_input_delay -clock clk -clock_fall -min 0.25 $code

# sel into the switch drivers, taken at the rising edge
# (set-up taken as 0.3 ns, hold 0.2 ns)
set sel [get_ports {sel[*]}]
set_load 0.02 $sel
set_output_delay -clock clk -max 0.3 $sel
set_output_delay -clock clk -min -0.2 $sel

# asynchronous inputs
set asynchronous [get_ports {walk widx[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $asynchronous
set_input_delay -clock clk 0 $asynchronous

# walk and widx enter two-flop synchronisers. When rst_n is released, each flop
# either has its reset value at D or is a synchroniser's first stage, so a
# release near the edge delays walk mode by one clock at most. These inputs
# keep a bound of a quarter period and have no hold or removal check.
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
