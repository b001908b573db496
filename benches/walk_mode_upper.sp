tresdac walk_mode_upper: the walk states of unary cells 6 to 15 through the decoder and drivers, then their code pairs

.include spice/tresdac.spice
.include spice/dac_core.spice
.include spice/decoder.spice
.include benches/harness.sp
.include build/stimulus/walk_mode_upper.sp

.save v(outp) v(outn) v(vdda) i(vdda) i(vddd) i(viref)
.tran 0.1n {tstop} 0 0.5n

.control
run
let vsupply = v(vdda)
let isupply = -i(vdda) - i(vddd) + i(viref)

set wr_singlescale
set wr_vecnames
wrdata walk_mode_upper.txt outp outn vsupply isupply
.endc
.end
