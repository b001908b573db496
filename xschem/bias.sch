v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF switches wide: their drop eats the pin headroom at ss_cold} -40 -400 0 0 0.2 0.2 {}
T {reference stack and four equal sink stacks, gain 4, each a self-cascode pair with both gates on NG} -40 -370 0 0 0.2 0.2 {}
T {cascode in lvt at W/L 1530: its threshold about 0.1 V below the bottom's holds each bottom drain at 0.17 to 0.25 V,} -40 -190 0 0 0.2 0.2 {}
T {so both devices keep 50 mV of saturation margin at every corner, the cascode down to VBP 0.32 V at ss_cold} -40 -170 0 0 0.2 0.2 {}
T {bottom W/L 25.6 and 160 um^2 for a 0.12 V saturation voltage and 0.45 % sigma on the gain at ss_cold} -40 50 0 0 0.2 0.2 {}
T {diode of 64 unit sources, the unit's own devices with mult 64: the kit scales its corner threshold} 400 -360 0 0 0.2 0.2 {}
T {shift with the total width, so one device of 64 fingers missed the array by 0.6 % at ss_cold} 400 -340 0 0 0.2 0.2 {}
T {power-down: IREF path opened, mirror gates to VSSA, VBP to VDDA} -40 320 0 0 0.2 0.2 {}
T {release window, about 40 ns: 135 um of res_high_po on a 7 x 7 um gate, switched by PD so nothing flows in power-down} -40 420 0 0 0.2 0.2 {}
T {three inverters square the RC ramp, and IREF is back on NG two gate delays before the copy switch opens, so the pin never floats} -40 440 0 0 0.2 0.2 {}
T {window: IREF's copy sets a replica and a follower from VDDA lifts NG to it, bounded by voltage, so a short PD pulse cannot stack charge} -40 720 0 0 0.2 0.2 {}
T {replica L 0.75 W 30 stands within 2 mV of the L 2.5 stack at every corner with a sixth of its gate area per microamp} -40 740 0 0 0.2 0.2 {}
T {LIFT sits 0.72 V above NG at ss_cold, so the PMOS copies are wide for a low saturation voltage at 0.17 V of headroom} -40 760 0 0 0.2 0.2 {}
T {Mlift_shift is the follower's twin (W 40, drain at VDDA through its own switch), so both see one drain voltage and LIFT tracks the replica, not the supply;} -40 780 0 0 0.2 0.2 {}
T {LIFT rises until Mlift_sense, a copy of the replica under a copy of the shifter, takes the copied current, so the replica carries exactly that current} -40 800 0 0 0.2 0.2 {}
T {the follower opens at its drain, not its gate: pulling LIFT down would couple 13 mV out of NG through its gate} -40 880 0 0 0.2 0.2 {}
T {VBP pull-down: seven unit copies at VBP against a quarter of IREF's copy, so the bound follows IREF, not NG on its way up} -40 920 0 0 0.2 0.2 {}
T {the shortfall, mirrored 20 times, pulls VBP until a unit carries 57 % of its current, 60 to 75 mV above its operating point, and the diode finishes} -40 940 0 0 0.2 0.2 {}
T {sense mirror at L 0.5: at L 0.15 it leaked 2 uA at ff_hot, a standing 30 uA in Mpull, and its DIBL raised the ratio from 8 to 11} -40 960 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=PD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=Mref_off W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l1 lab=NG_DONE}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mdelay_up W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l69 lab=PDB}
C {lab_pin.sym} 20 470 0 1 {name=l70 lab=VDDA}
C {lab_pin.sym} 20 500 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 20 530 0 1 {name=l72 lab=wake_delay}
C {sky130_fd_pr/res_high_po.sym} 100 500 0 0 {name=Rdelay W=0.35 L=135 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 470 0 1 {name=l73 lab=wake_delay}
C {lab_pin.sym} 100 530 0 1 {name=l74 lab=wake_delay_r}
C {lab_pin.sym} 80 500 0 0 {name=l75 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=Mdelay_dn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l76 lab=PDB}
C {lab_pin.sym} 120 570 0 1 {name=l77 lab=wake_delay_r}
C {lab_pin.sym} 120 600 0 1 {name=l78 lab=VSSA}
C {lab_pin.sym} 120 630 0 1 {name=l79 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mdelay_cap W=7 L=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l80 lab=wake_delay}
C {lab_pin.sym} 20 570 0 1 {name=l81 lab=VSSA}
C {lab_pin.sym} 20 600 0 1 {name=l82 lab=VSSA}
C {lab_pin.sym} 20 630 0 1 {name=l83 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=Medge1_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l84 lab=wake_delay}
C {lab_pin.sym} 220 470 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 220 500 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 220 530 0 1 {name=l87 lab=edge1}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Medge1_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l88 lab=wake_delay}
C {lab_pin.sym} 220 570 0 1 {name=l89 lab=edge1}
C {lab_pin.sym} 220 600 0 1 {name=l90 lab=VSSA}
C {lab_pin.sym} 220 630 0 1 {name=l91 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Medge2_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l92 lab=edge1}
C {lab_pin.sym} 320 470 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 320 500 0 1 {name=l94 lab=VDDA}
C {lab_pin.sym} 320 530 0 1 {name=l95 lab=edge2}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Medge2_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l96 lab=edge1}
C {lab_pin.sym} 320 570 0 1 {name=l97 lab=edge2}
C {lab_pin.sym} 320 600 0 1 {name=l98 lab=VSSA}
C {lab_pin.sym} 320 630 0 1 {name=l99 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=Mdone_p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l100 lab=edge2}
C {lab_pin.sym} 420 470 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 420 500 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 420 530 0 1 {name=l103 lab=NG_DONE}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mdone_n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l104 lab=edge2}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=NG_DONE}
C {lab_pin.sym} 420 600 0 1 {name=l106 lab=VSSA}
C {lab_pin.sym} 420 630 0 1 {name=l107 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=Mlate1_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l108 lab=NG_DONE}
C {lab_pin.sym} 520 470 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 520 500 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 520 530 0 1 {name=l111 lab=late1}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=Mlate1_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l112 lab=NG_DONE}
C {lab_pin.sym} 520 570 0 1 {name=l113 lab=late1}
C {lab_pin.sym} 520 600 0 1 {name=l114 lab=VSSA}
C {lab_pin.sym} 520 630 0 1 {name=l115 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=Mlate2_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l116 lab=late1}
C {lab_pin.sym} 620 470 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 620 500 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 620 530 0 1 {name=l119 lab=DONE_LATE}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mlate2_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l120 lab=late1}
C {lab_pin.sym} 620 570 0 1 {name=l121 lab=DONE_LATE}
C {lab_pin.sym} 620 600 0 1 {name=l122 lab=VSSA}
C {lab_pin.sym} 620 630 0 1 {name=l123 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 700 450 0 0 {name=Mwake_p1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 450 0 0 {name=l124 lab=PD}
C {lab_pin.sym} 720 420 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 720 450 0 1 {name=l126 lab=VDDA}
C {lab_pin.sym} 720 480 0 1 {name=l127 lab=wake_mid}
C {sky130_fd_pr/pfet_01v8.sym} 700 550 0 0 {name=Mwake_p2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 550 0 0 {name=l128 lab=DONE_LATE}
C {lab_pin.sym} 720 520 0 1 {name=l129 lab=wake_mid}
C {lab_pin.sym} 720 550 0 1 {name=l130 lab=VDDA}
C {lab_pin.sym} 720 580 0 1 {name=l131 lab=WAKE}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mwake_n1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l132 lab=PD}
C {lab_pin.sym} 820 570 0 1 {name=l133 lab=WAKE}
C {lab_pin.sym} 820 600 0 1 {name=l134 lab=VSSA}
C {lab_pin.sym} 820 630 0 1 {name=l135 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=Mwake_n2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l136 lab=DONE_LATE}
C {lab_pin.sym} 920 570 0 1 {name=l137 lab=WAKE}
C {lab_pin.sym} 920 600 0 1 {name=l138 lab=VSSA}
C {lab_pin.sym} 920 630 0 1 {name=l139 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=Mwake_b_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l140 lab=WAKE}
C {lab_pin.sym} 1020 470 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 1020 500 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 1020 530 0 1 {name=l143 lab=WAKE_B}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=Mwake_b_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l144 lab=WAKE}
C {lab_pin.sym} 1020 570 0 1 {name=l145 lab=WAKE_B}
C {lab_pin.sym} 1020 600 0 1 {name=l146 lab=VSSA}
C {lab_pin.sym} 1020 630 0 1 {name=l147 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mcopy_on W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l148 lab=WAKE}
C {lab_pin.sym} 20 770 0 1 {name=l149 lab=IREF}
C {lab_pin.sym} 20 800 0 1 {name=l150 lab=VSSA}
C {lab_pin.sym} 20 830 0 1 {name=l151 lab=copy_in}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=Mcopy_in W=34 L=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 800 0 0 {name=l152 lab=copy_in}
C {lab_pin.sym} 120 770 0 1 {name=l153 lab=copy_in}
C {lab_pin.sym} 120 800 0 1 {name=l154 lab=VSSA}
C {lab_pin.sym} 120 830 0 1 {name=l155 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mcopy_in_off W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l156 lab=WAKE_B}
C {lab_pin.sym} 220 770 0 1 {name=l157 lab=copy_in}
C {lab_pin.sym} 220 800 0 1 {name=l158 lab=VSSA}
C {lab_pin.sym} 220 830 0 1 {name=l159 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mcopy W=34 L=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l160 lab=copy_in}
C {lab_pin.sym} 320 770 0 1 {name=l161 lab=copy_p}
C {lab_pin.sym} 320 800 0 1 {name=l162 lab=VSSA}
C {lab_pin.sym} 320 830 0 1 {name=l163 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Mcopy_p W=40 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l164 lab=copy_p}
C {lab_pin.sym} 420 770 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 420 800 0 1 {name=l166 lab=VDDA}
C {lab_pin.sym} 420 830 0 1 {name=l167 lab=copy_p}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=Mcopy_p_off W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l168 lab=WAKE}
C {lab_pin.sym} 520 770 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 520 800 0 1 {name=l170 lab=VDDA}
C {lab_pin.sym} 520 830 0 1 {name=l171 lab=copy_p}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=Mlift_src W=40 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l172 lab=copy_p}
C {lab_pin.sym} 620 770 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 620 800 0 1 {name=l174 lab=VDDA}
C {lab_pin.sym} 620 830 0 1 {name=l175 lab=LIFT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=Mlift_shift W=40 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l176 lab=LIFT}
C {lab_pin.sym} 720 770 0 1 {name=l177 lab=shift_top}
C {lab_pin.sym} 720 800 0 1 {name=l178 lab=VSSA}
C {lab_pin.sym} 720 830 0 1 {name=l179 lab=ng_replica}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=Mng_replica W=30 L=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l180 lab=ng_replica}
C {lab_pin.sym} 820 770 0 1 {name=l181 lab=ng_replica}
C {lab_pin.sym} 820 800 0 1 {name=l182 lab=VSSA}
C {lab_pin.sym} 820 830 0 1 {name=l183 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=Mlift_off W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l184 lab=PD}
C {lab_pin.sym} 920 770 0 1 {name=l185 lab=LIFT}
C {lab_pin.sym} 920 800 0 1 {name=l186 lab=VSSA}
C {lab_pin.sym} 920 830 0 1 {name=l187 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=Mlift_on W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l188 lab=WAKE_B}
C {lab_pin.sym} 1020 670 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 1020 700 0 1 {name=l190 lab=VDDA}
C {lab_pin.sym} 1020 730 0 1 {name=l191 lab=lift_top}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=Mlift W=40 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l192 lab=LIFT}
C {lab_pin.sym} 1020 770 0 1 {name=l193 lab=lift_top}
C {lab_pin.sym} 1020 800 0 1 {name=l194 lab=VSSA}
C {lab_pin.sym} 1020 830 0 1 {name=l195 lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mclamp_ref W=8.5 L=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l200 lab=copy_in}
C {lab_pin.sym} 20 1070 0 1 {name=l201 lab=clamp_ref_top}
C {lab_pin.sym} 20 1100 0 1 {name=l202 lab=VSSA}
C {lab_pin.sym} 20 1130 0 1 {name=l203 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=Mclamp_on W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1000 0 0 {name=l204 lab=WAKE}
C {lab_pin.sym} 120 970 0 1 {name=l205 lab=clamp_p}
C {lab_pin.sym} 120 1000 0 1 {name=l206 lab=VSSA}
C {lab_pin.sym} 120 1030 0 1 {name=l207 lab=clamp_ref_top}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=Msense W=4 L=1.4 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l208 lab=VBP}
C {lab_pin.sym} 220 970 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 220 1000 0 1 {name=l210 lab=VDDA}
C {lab_pin.sym} 220 1030 0 1 {name=l211 lab=sense_mid}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=Msense_cas W=8 L=0.5 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l212 lab=VSSA}
C {lab_pin.sym} 220 1070 0 1 {name=l213 lab=sense_mid}
C {lab_pin.sym} 220 1100 0 1 {name=l214 lab=VDDA}
C {lab_pin.sym} 220 1130 0 1 {name=l215 lab=clamp_p}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=Mclamp_p W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l216 lab=clamp_p}
C {lab_pin.sym} 320 970 0 1 {name=l217 lab=VDDA}
C {lab_pin.sym} 320 1000 0 1 {name=l218 lab=VDDA}
C {lab_pin.sym} 320 1030 0 1 {name=l219 lab=clamp_p}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=Mclamp_p_off W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l220 lab=WAKE}
C {lab_pin.sym} 420 970 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 420 1000 0 1 {name=l222 lab=VDDA}
C {lab_pin.sym} 420 1030 0 1 {name=l223 lab=clamp_p}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=Mclamp_mirror W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1000 0 0 {name=l224 lab=clamp_p}
C {lab_pin.sym} 520 970 0 1 {name=l225 lab=VDDA}
C {lab_pin.sym} 520 1000 0 1 {name=l226 lab=VDDA}
C {lab_pin.sym} 520 1030 0 1 {name=l227 lab=clamp_n}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Mclamp_n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l228 lab=clamp_n}
C {lab_pin.sym} 620 970 0 1 {name=l229 lab=clamp_n}
C {lab_pin.sym} 620 1000 0 1 {name=l230 lab=VSSA}
C {lab_pin.sym} 620 1030 0 1 {name=l231 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=Mclamp_n_off W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1000 0 0 {name=l232 lab=WAKE_B}
C {lab_pin.sym} 720 970 0 1 {name=l233 lab=clamp_n}
C {lab_pin.sym} 720 1000 0 1 {name=l234 lab=VSSA}
C {lab_pin.sym} 720 1030 0 1 {name=l235 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=Mpull W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l236 lab=clamp_n}
C {lab_pin.sym} 820 970 0 1 {name=l237 lab=VBP}
C {lab_pin.sym} 820 1000 0 1 {name=l238 lab=VSSA}
C {lab_pin.sym} 820 1030 0 1 {name=l239 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=Mshift_on W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 700 0 0 {name=l240 lab=WAKE_B}
C {lab_pin.sym} 1120 670 0 1 {name=l241 lab=VDDA}
C {lab_pin.sym} 1120 700 0 1 {name=l242 lab=VDDA}
C {lab_pin.sym} 1120 730 0 1 {name=l243 lab=shift_top}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=Mlift_sense_cas W=40 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l244 lab=LIFT}
C {lab_pin.sym} 1220 770 0 1 {name=l245 lab=LIFT}
C {lab_pin.sym} 1220 800 0 1 {name=l246 lab=VSSA}
C {lab_pin.sym} 1220 830 0 1 {name=l247 lab=lift_sense}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=Mlift_sense W=30 L=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l248 lab=ng_replica}
C {lab_pin.sym} 1320 770 0 1 {name=l249 lab=lift_sense}
C {lab_pin.sym} 1320 800 0 1 {name=l250 lab=VSSA}
C {lab_pin.sym} 1320 830 0 1 {name=l251 lab=VSSA}
