tresdac wake: power-down entry and release at mid-code

.include spice/tresdac.spice
.include spice/dac_core.spice
.include spice/decoder.spice
.include benches/harness.sp
.include build/stimulus/wake.sp

.save v(outp) v(outn) v(vdda) i(vdda) i(vddd) i(viref)
.tran 0.1n {tstop} 0 0.5n

.control
run
let vsupply = v(vdda)
let isupply = -i(vdda) - i(vddd) + i(viref)

set wr_singlescale
set wr_vecnames
wrdata wake.txt outp outn vsupply isupply
.endc
.end
