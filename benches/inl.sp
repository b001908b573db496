tresdac inl: the 21 segment codes at DC on the analog path

.include benches/dc_path.sp
.include build/stimulus/inl.sp

.option num_threads=1
.option klu
.control
dc vstate 0 20 1
let iref = i(viref)
set wr_singlescale
set wr_vecnames
wrdata inl_states.txt state outp outn iref

* full scale again with the bench current in both loads
alter iprobe_p dc = 256u
alter iprobe_n dc = 256u
dc vstate 20 20 1
wrdata inl_probe.txt state outp outn
.endc
.end
