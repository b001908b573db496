tresdac segments: the 21 segment codes through the whole macro, one clock each

.include spice/tresdac.spice
.include spice/dac_core.spice
.include spice/decoder.spice
.include benches/harness.sp
.include build/stimulus/segments.sp

.save v(outp) v(outn)
.tran 0.1n {tstop} 0 0.5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata segments.txt outp outn
.endc
.end
