tresdac inl: the 21 segment codes, one clock each

.include spice/tresdac.spice
.include spice/dac_core.spice
.include spice/decoder.spice
.include benches/harness.sp
.include build/stimulus/inl.sp

.save v(outp) v(outn) v(vdda) i(vdda) i(vddd) i(viref) @r.xdut.xload.xrp.rbody[i] @r.xdut.xload.xrn.rbody[i]
.tran 0.1n {tstop} 0 0.5n

.control
run
let vsupply = v(vdda)
let isupply = -i(vdda) - i(vddd) + i(viref)
* the body current of the kit resistor flows from VSSA towards the output
let iload_p = -@r.xdut.xload.xrp.rbody[i]
let iload_n = -@r.xdut.xload.xrn.rbody[i]
let iload = iload_p + iload_n
let iref = i(viref)

set wr_singlescale
set wr_vecnames
wrdata inl.txt outp outn vsupply isupply iload_p iload_n iload iref
.endc
.end
