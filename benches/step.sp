tresdac step: full-scale step and mid-code transition

.include spice/tresdac.spice
.include spice/dac_core.spice
.include spice/decoder.spice
.include benches/harness.sp
.include build/stimulus/step.sp

.save v(outp) v(outn) v(vdda) i(vdda) i(vddd) i(viref) v(xdut.xcore.cs11) v(xdut.xcore.gp11) v(xdut.xcore.gn11)
.tran 0.1n {tstop} 0 0.5n

.control
run
let vsupply = v(vdda)
let isupply = -i(vdda) - i(vddd) + i(viref)
let cs = v(xdut.xcore.cs11)
let gp = v(xdut.xcore.gp11)
let gn = v(xdut.xcore.gn11)
set wr_singlescale
set wr_vecnames
wrdata step.txt outp outn vsupply isupply cs gp gn
.endc
.end
