tresdac function: 36 samples of a 4.9 MHz full-scale sine at 50 MS/s

.include spice/tresdac.spice
.include spice/dac_core.spice
.include spice/decoder.spice
.include benches/harness.sp
.include build/stimulus/function.sp

.save v(outp) v(outn) v(vdda) i(vdda) i(vddd) i(viref)
.tran 0.1n {tstop} 0 0.5n

.control
run
let vsupply = v(vdda)
let isupply = -i(vdda) - i(vddd) + i(viref)

set wr_singlescale
set wr_vecnames
wrdata function.txt outp outn vsupply isupply
.endc
.end
