* 64 uA into IREF from a kit mirror on the bench supply
iref_set pref 0 64u
xmref pref pref vbench vbench sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=82.3 ps=102.9
xmout iref_mirror pref vbench vbench sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=82.3 ps=102.9
viref iref_mirror iref 0
