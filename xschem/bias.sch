v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF switch wide: its drop eats the pin headroom at ss_cold} -40 -360 0 0 0.2 0.2 {}
T {reference diode and four equal sinks: gain 4, W/L 64 for a saturation voltage under 0.15 V at VBP 0.32 V} -40 -330 0 0 0.2 0.2 {}
T {diode of 64 unit sources, one device each of 64 fingers, so its mismatch scales with the area} 400 -330 0 0 0.2 0.2 {}
T {power-down: IREF path opened, mirror gates to VSSA, VBP to VDDA} -40 220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=PD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=Mref_off W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l1 lab=PDB}
C {lab_pin.sym} 20 -280 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 -220 0 1 {name=l4 lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mref W=64 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=NG}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=NG}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=Msink1 W=64 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l9 lab=NG}
C {lab_pin.sym} 120 -130 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} 120 -100 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 120 -70 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Msink2 W=64 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l13 lab=NG}
C {lab_pin.sym} 220 -130 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 220 -100 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 220 -70 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=Msink3 W=64 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l17 lab=NG}
C {lab_pin.sym} 320 -130 0 1 {name=l18 lab=VBP}
C {lab_pin.sym} 320 -100 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 320 -70 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=Msink4 W=64 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l21 lab=NG}
C {lab_pin.sym} 420 -130 0 1 {name=l22 lab=VBP}
C {lab_pin.sym} 420 -100 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 420 -70 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=Mdiode W=256 L=1.4 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 620 -280 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 620 -250 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 620 -220 0 1 {name=l28 lab=diode_mid}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mdiode_cas W=512 L=0.5 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l29 lab=VSSA}
C {lab_pin.sym} 620 -130 0 1 {name=l30 lab=diode_mid}
C {lab_pin.sym} 620 -100 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 620 -70 0 1 {name=l32 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mgate_off W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l33 lab=PD}
C {lab_pin.sym} 20 70 0 1 {name=l34 lab=NG}
C {lab_pin.sym} 20 100 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 20 130 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mvbp_off W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l37 lab=PDB}
C {lab_pin.sym} 220 70 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 220 100 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 220 130 0 1 {name=l40 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=Minv_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l41 lab=PD}
C {lab_pin.sym} 420 70 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 420 100 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 420 130 0 1 {name=l44 lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Minv_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 420 170 0 1 {name=l46 lab=PDB}
C {lab_pin.sym} 420 200 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 420 230 0 1 {name=l48 lab=VSSA}
