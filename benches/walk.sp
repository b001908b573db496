tresdac walk: the 19 cell-walk states and the 19 code pairs at DC on the analog path

.include benches/dc_path.sp
.include build/stimulus/walk.sp

.option num_threads=1
.option klu
.control
dc vstate 0 42 1
set wr_singlescale
set wr_vecnames
wrdata walk_states.txt state outp outn

* the last pair again with the bench current in both loads
alter iprobe_p dc = 256u
alter iprobe_n dc = 256u
dc vstate 42 42 1
wrdata walk_probe.txt state outp outn
.endc
.end
