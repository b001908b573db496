tresdac pd: power-down supply current

.include spice/tresdac.spice
.include spice/dac_core.spice
.include spice/decoder.spice
.include benches/harness.sp
.include build/stimulus/pd.sp

* decoder as kit gates on VDDD with its inputs held, for its leakage
xdecoder_gates 0 vddd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 gates_sel0 gates_sel1 gates_sel2 gates_sel3 gates_sel4 gates_sel5 gates_sel6 gates_sel7 gates_sel8 gates_sel9 gates_sel10 gates_sel11 gates_sel12 gates_sel13 gates_sel14 gates_sel15 gates_sel16 gates_sel17 gates_sel18 vddd 0 decoder_gates
.include build/decoder/decoder_gates.spice

.save v(outp) v(outn) v(vdda) i(vdda) i(vddd) i(viref)
* gear integration: trapezoidal ringing on the supply current swamps the microamps of leakage
.option method=gear
.tran 0.1n {tstop} 0 0.5n

.control
run
let vsupply = v(vdda)
let isupply = -i(vdda) - i(vddd) + i(viref)

set wr_singlescale
set wr_vecnames
wrdata pd.txt outp outn vsupply isupply
.endc
.end
