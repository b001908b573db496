yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/decoder

read_liberty -lib $liberty
read_slang rtl/decoder.sv --top decoder
synth -flatten -top decoder

# probe and multi-supply cells are excluded, as in the flow's sky130hd platform
dfflibmap -liberty $liberty -dont_use *probe* -dont_use *lpflow*
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow*

setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert

tee -o $out/decoder_gates.stat stat -liberty $liberty
write_json $out/decoder_gates.json
write_verilog -noattr $out/decoder_gates.v
