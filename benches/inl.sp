tresdac inl: the 21 segment codes, one clock each

.include spice/tresdac.spice
.include spice/dac_core.spice
.include spice/decoder.spice
.include benches/harness.sp
.include build/stimulus/inl.sp

.save v(outp) v(outn) v(vdda) i(vdda) i(vddd) i(viref)
.tran 0.1n {tstop} 0 0.5n

.control
run
let vsupply = v(vdda)
let isupply = -i(vdda) - i(vddd) + i(viref)
let iref = i(viref)

set wr_singlescale
set wr_vecnames
wrdata inl.txt outp outn vsupply isupply iref
.endc
.end
