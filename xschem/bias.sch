v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF switch wide: its drop eats the pin headroom at ss_cold} -40 -400 0 0 0.2 0.2 {}
T {reference stack and four equal sink stacks, gain 4, each a self-cascode pair with both gates on NG} -40 -370 0 0 0.2 0.2 {}
T {cascode in lvt at W/L 1530: its threshold about 0.1 V below the bottom's holds each bottom drain at 0.17 to 0.25 V,} -40 -190 0 0 0.2 0.2 {}
T {so both devices keep 50 mV of saturation margin at every corner, the cascode down to VBP 0.32 V at ss_cold} -40 -170 0 0 0.2 0.2 {}
T {bottom W/L 25.6 and 160 um^2 for a 0.12 V saturation voltage and 0.45 % sigma on the gain at ss_cold,} -40 50 0 0 0.2 0.2 {}
T {no larger because IREF alone charges NG after power-down and the wake grows with its area} -40 70 0 0 0.2 0.2 {}
T {diode of 64 unit sources, the unit's own devices with mult 64: the kit scales its corner threshold} 400 -360 0 0 0.2 0.2 {}
T {shift with the total width, so one device of 64 fingers missed the array by 0.6 % at ss_cold} 400 -340 0 0 0.2 0.2 {}
T {power-down: IREF path opened, mirror gates to VSSA, VBP to VDDA} -40 320 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=PD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=Mref_off W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l1 lab=PDB}
C {lab_pin.sym} 20 -310 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -280 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=NG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=Mref_cas W=536 L=0.35 nf=67 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=NG}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=NG}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=ref_mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref W=64 L=2.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=NG}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=ref_mid}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=Msink_cas1 W=536 L=0.35 nf=67 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l13 lab=NG}
C {lab_pin.sym} 120 -130 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 120 -100 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 120 -70 0 1 {name=l16 lab=sink1_mid}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Msink1 W=64 L=2.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l17 lab=NG}
C {lab_pin.sym} 120 -30 0 1 {name=l18 lab=sink1_mid}
C {lab_pin.sym} 120 0 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 120 30 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=Msink_cas2 W=536 L=0.35 nf=67 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l21 lab=NG}
C {lab_pin.sym} 220 -130 0 1 {name=l22 lab=VBP}
C {lab_pin.sym} 220 -100 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 220 -70 0 1 {name=l24 lab=sink2_mid}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Msink2 W=64 L=2.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l25 lab=NG}
C {lab_pin.sym} 220 -30 0 1 {name=l26 lab=sink2_mid}
C {lab_pin.sym} 220 0 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 220 30 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=Msink_cas3 W=536 L=0.35 nf=67 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l29 lab=NG}
C {lab_pin.sym} 320 -130 0 1 {name=l30 lab=VBP}
C {lab_pin.sym} 320 -100 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 320 -70 0 1 {name=l32 lab=sink3_mid}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Msink3 W=64 L=2.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l33 lab=NG}
C {lab_pin.sym} 320 -30 0 1 {name=l34 lab=sink3_mid}
C {lab_pin.sym} 320 0 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 320 30 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=Msink_cas4 W=536 L=0.35 nf=67 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l37 lab=NG}
C {lab_pin.sym} 420 -130 0 1 {name=l38 lab=VBP}
C {lab_pin.sym} 420 -100 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 420 -70 0 1 {name=l40 lab=sink4_mid}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Msink4 W=64 L=2.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l41 lab=NG}
C {lab_pin.sym} 420 -30 0 1 {name=l42 lab=sink4_mid}
C {lab_pin.sym} 420 0 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 420 30 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=Mdiode W=4 L=1.4 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 620 -280 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 620 -250 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 620 -220 0 1 {name=l48 lab=diode_mid}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mdiode_cas W=8 L=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l49 lab=VSSA}
C {lab_pin.sym} 620 -130 0 1 {name=l50 lab=diode_mid}
C {lab_pin.sym} 620 -100 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 620 -70 0 1 {name=l52 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mgate_off W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 20 170 0 1 {name=l54 lab=NG}
C {lab_pin.sym} 20 200 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 20 230 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mvbp_off W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l57 lab=PDB}
C {lab_pin.sym} 220 170 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 220 200 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 220 230 0 1 {name=l60 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=Minv_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l61 lab=PD}
C {lab_pin.sym} 420 170 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 420 200 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 420 230 0 1 {name=l64 lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=Minv_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l65 lab=PD}
C {lab_pin.sym} 420 250 0 1 {name=l66 lab=PDB}
C {lab_pin.sym} 420 280 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 420 310 0 1 {name=l68 lab=VSSA}
