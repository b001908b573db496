v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -250 0 0 {name=p2 lab=CLK}
C {opin.sym} -600 -200 0 0 {name=p3 lab=GP}
C {opin.sym} -600 -150 0 0 {name=p4 lab=GN}
C {iopin.sym} -600 -100 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=VSSD}
T {local clock} -80 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDD}
T {ckb drives the 2 um write pmos} 110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSSD}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSSD}
T {balanced ckb edges} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -100 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 520 -70 0 1 {name=l10 lab=ckt}
C {lab_pin.sym} 520 -130 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=VDDD}
T {ckt drives four small gates} 610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 520 70 0 1 {name=l14 lab=ckt}
C {lab_pin.sym} 520 130 0 1 {name=l15 lab=VSSD}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=VSSD}
T {ckt drives four small gates} 610 90 0 0 0.2 0.2 {}
T {master, open while clk low} 920 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l17 lab=D}
C {lab_pin.sym} 1020 -170 0 1 {name=l18 lab=mip}
C {lab_pin.sym} 1020 -230 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l20 lab=VDDD}
T {minimum, keeps the d load low} 1110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -80 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -80 0 0 {name=l21 lab=ckt}
C {lab_pin.sym} 1020 -50 0 1 {name=l22 lab=m1}
C {lab_pin.sym} 1020 -110 0 1 {name=l23 lab=mip}
C {lab_pin.sym} 1020 -80 0 1 {name=l24 lab=VDDD}
T {minimum} 1110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 80 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 1020 50 0 1 {name=l26 lab=m1}
C {lab_pin.sym} 1020 110 0 1 {name=l27 lab=min}
C {lab_pin.sym} 1020 80 0 1 {name=l28 lab=VSSD}
T {minimum} 1110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l29 lab=D}
C {lab_pin.sym} 1020 170 0 1 {name=l30 lab=min}
C {lab_pin.sym} 1020 230 0 1 {name=l31 lab=VSSD}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=VSSD}
T {minimum, keeps the d load low} 1110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -100 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 1520 -70 0 1 {name=l34 lab=m2}
C {lab_pin.sym} 1520 -130 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 1520 -100 0 1 {name=l36 lab=VDDD}
T {minimum} 1610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 1520 70 0 1 {name=l38 lab=m2}
C {lab_pin.sym} 1520 130 0 1 {name=l39 lab=VSSD}
C {lab_pin.sym} 1520 100 0 1 {name=l40 lab=VSSD}
T {minimum} 1610 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -200 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 2020 -170 0 1 {name=l42 lab=mfp}
C {lab_pin.sym} 2020 -230 0 1 {name=l43 lab=VDDD}
C {lab_pin.sym} 2020 -200 0 1 {name=l44 lab=VDDD}
T {minimum keeper} 2110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -80 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1980 -80 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 2020 -50 0 1 {name=l46 lab=m1}
C {lab_pin.sym} 2020 -110 0 1 {name=l47 lab=mfp}
C {lab_pin.sym} 2020 -80 0 1 {name=l48 lab=VDDD}
T {minimum keeper} 2110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 80 0 0 {name=l49 lab=ckt}
C {lab_pin.sym} 2020 50 0 1 {name=l50 lab=m1}
C {lab_pin.sym} 2020 110 0 1 {name=l51 lab=mfn}
C {lab_pin.sym} 2020 80 0 1 {name=l52 lab=VSSD}
T {minimum keeper} 2110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 2020 170 0 1 {name=l54 lab=mfn}
C {lab_pin.sym} 2020 230 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 2020 200 0 1 {name=l56 lab=VSSD}
T {minimum keeper} 2110 190 0 0 0.2 0.2 {}
T {slave, open while clk high} 2420 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -200 0 0 {name=M15 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l57 lab=m2}
C {lab_pin.sym} 2520 -170 0 1 {name=l58 lab=sip}
C {lab_pin.sym} 2520 -230 0 1 {name=l59 lab=VDDD}
C {lab_pin.sym} 2520 -200 0 1 {name=l60 lab=VDDD}
T {wide, sn rise enables gp pull-up} 2610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -80 0 0 {name=M16 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2480 -80 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 2520 -50 0 1 {name=l62 lab=sn}
C {lab_pin.sym} 2520 -110 0 1 {name=l63 lab=sip}
C {lab_pin.sym} 2520 -80 0 1 {name=l64 lab=VDDD}
T {wide, sn rise enables gp pull-up} 2610 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 80 0 0 {name=M17 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 80 0 0 {name=l65 lab=CLK}
C {lab_pin.sym} 2520 50 0 1 {name=l66 lab=sn}
C {lab_pin.sym} 2520 110 0 1 {name=l67 lab=sin}
C {lab_pin.sym} 2520 80 0 1 {name=l68 lab=VSSD}
T {clk direct, fast pull-down} 2610 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M18 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 2520 170 0 1 {name=l70 lab=sin}
C {lab_pin.sym} 2520 230 0 1 {name=l71 lab=VSSD}
C {lab_pin.sym} 2520 200 0 1 {name=l72 lab=VSSD}
T {beats the hvt keeper} 2610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -200 0 0 {name=M19 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2980 -200 0 0 {name=l73 lab=m1}
C {lab_pin.sym} 3020 -170 0 1 {name=l74 lab=sjp}
C {lab_pin.sym} 3020 -230 0 1 {name=l75 lab=VDDD}
C {lab_pin.sym} 3020 -200 0 1 {name=l76 lab=VDDD}
T {same as the sn write} 3110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -80 0 0 {name=M20 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2980 -80 0 0 {name=l77 lab=ckb}
C {lab_pin.sym} 3020 -50 0 1 {name=l78 lab=sp}
C {lab_pin.sym} 3020 -110 0 1 {name=l79 lab=sjp}
C {lab_pin.sym} 3020 -80 0 1 {name=l80 lab=VDDD}
T {same as the sn write} 3110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 80 0 0 {name=M21 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 80 0 0 {name=l81 lab=CLK}
C {lab_pin.sym} 3020 50 0 1 {name=l82 lab=sp}
C {lab_pin.sym} 3020 110 0 1 {name=l83 lab=sjn}
C {lab_pin.sym} 3020 80 0 1 {name=l84 lab=VSSD}
T {clk direct, fast pull-down} 3110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M22 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l85 lab=m1}
C {lab_pin.sym} 3020 170 0 1 {name=l86 lab=sjn}
C {lab_pin.sym} 3020 230 0 1 {name=l87 lab=VSSD}
C {lab_pin.sym} 3020 200 0 1 {name=l88 lab=VSSD}
T {beats the hvt keeper} 3110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 -200 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3480 -200 0 0 {name=l89 lab=sp}
C {lab_pin.sym} 3520 -170 0 1 {name=l90 lab=sfp}
C {lab_pin.sym} 3520 -230 0 1 {name=l91 lab=VDDD}
C {lab_pin.sym} 3520 -200 0 1 {name=l92 lab=VDDD}
T {minimum keeper} 3610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 -80 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3480 -80 0 0 {name=l93 lab=ckt}
C {lab_pin.sym} 3520 -50 0 1 {name=l94 lab=sn}
C {lab_pin.sym} 3520 -110 0 1 {name=l95 lab=sfp}
C {lab_pin.sym} 3520 -80 0 1 {name=l96 lab=VDDD}
T {minimum keeper} 3610 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 80 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 80 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} 3520 50 0 1 {name=l98 lab=sn}
C {lab_pin.sym} 3520 110 0 1 {name=l99 lab=sfn}
C {lab_pin.sym} 3520 80 0 1 {name=l100 lab=VSSD}
T {minimum keeper} 3610 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 200 0 0 {name=l101 lab=sp}
C {lab_pin.sym} 3520 170 0 1 {name=l102 lab=sfn}
C {lab_pin.sym} 3520 230 0 1 {name=l103 lab=VSSD}
C {lab_pin.sym} 3520 200 0 1 {name=l104 lab=VSSD}
T {minimum keeper} 3610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -200 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3980 -200 0 0 {name=l105 lab=sn}
C {lab_pin.sym} 4020 -170 0 1 {name=l106 lab=sgp}
C {lab_pin.sym} 4020 -230 0 1 {name=l107 lab=VDDD}
C {lab_pin.sym} 4020 -200 0 1 {name=l108 lab=VDDD}
T {minimum keeper} 4110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -80 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3980 -80 0 0 {name=l109 lab=ckt}
C {lab_pin.sym} 4020 -50 0 1 {name=l110 lab=sp}
C {lab_pin.sym} 4020 -110 0 1 {name=l111 lab=sgp}
C {lab_pin.sym} 4020 -80 0 1 {name=l112 lab=VDDD}
T {minimum keeper} 4110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 80 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 80 0 0 {name=l113 lab=ckb}
C {lab_pin.sym} 4020 50 0 1 {name=l114 lab=sp}
C {lab_pin.sym} 4020 110 0 1 {name=l115 lab=sgn}
C {lab_pin.sym} 4020 80 0 1 {name=l116 lab=VSSD}
T {minimum keeper} 4110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 200 0 0 {name=l117 lab=sn}
C {lab_pin.sym} 4020 170 0 1 {name=l118 lab=sgn}
C {lab_pin.sym} 4020 230 0 1 {name=l119 lab=VSSD}
C {lab_pin.sym} 4020 200 0 1 {name=l120 lab=VSSD}
T {minimum keeper} 4110 190 0 0 0.2 0.2 {}
T {predrivers} 4420 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4500 -100 0 0 {name=M31 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4480 -100 0 0 {name=l121 lab=sn}
C {lab_pin.sym} 4520 -70 0 1 {name=l122 lab=a}
C {lab_pin.sym} 4520 -130 0 1 {name=l123 lab=VDDD}
C {lab_pin.sym} 4520 -100 0 1 {name=l124 lab=VDDD}
T {drives 4 um nmos and 3 um pmos} 4610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 100 0 0 {name=M32 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 100 0 0 {name=l125 lab=sn}
C {lab_pin.sym} 4520 70 0 1 {name=l126 lab=a}
C {lab_pin.sym} 4520 130 0 1 {name=l127 lab=VSSD}
C {lab_pin.sym} 4520 100 0 1 {name=l128 lab=VSSD}
T {fast fall lets gp rise} 4610 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5000 -100 0 0 {name=M33 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4980 -100 0 0 {name=l129 lab=sp}
C {lab_pin.sym} 5020 -70 0 1 {name=l130 lab=b}
C {lab_pin.sym} 5020 -130 0 1 {name=l131 lab=VDDD}
C {lab_pin.sym} 5020 -100 0 1 {name=l132 lab=VDDD}
T {same as the a predriver} 5110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 100 0 0 {name=M34 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 100 0 0 {name=l133 lab=sp}
C {lab_pin.sym} 5020 70 0 1 {name=l134 lab=b}
C {lab_pin.sym} 5020 130 0 1 {name=l135 lab=VSSD}
C {lab_pin.sym} 5020 100 0 1 {name=l136 lab=VSSD}
T {same as the a predriver} 5110 90 0 0 0.2 0.2 {}
T {output, cross-coupled nor} 5420 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5500 -200 0 0 {name=M35 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 5480 -200 0 0 {name=l137 lab=a}
C {lab_pin.sym} 5520 -170 0 1 {name=l138 lab=gpp}
C {lab_pin.sym} 5520 -230 0 1 {name=l139 lab=VDDD}
C {lab_pin.sym} 5520 -200 0 1 {name=l140 lab=VDDD}
T {series pair, slow rise for low crossing} 5610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5500 -80 0 0 {name=M36 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 5480 -80 0 0 {name=l141 lab=GN}
C {lab_pin.sym} 5520 -50 0 1 {name=l142 lab=GP}
C {lab_pin.sym} 5520 -110 0 1 {name=l143 lab=gpp}
C {lab_pin.sym} 5520 -80 0 1 {name=l144 lab=VDDD}
T {gp rises only once gn is low} 5610 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 80 0 0 {name=M37 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 80 0 0 {name=l145 lab=a}
C {lab_pin.sym} 5520 50 0 1 {name=l146 lab=GP}
C {lab_pin.sym} 5520 110 0 1 {name=l147 lab=VSSD}
C {lab_pin.sym} 5520 80 0 1 {name=l148 lab=VSSD}
T {strong fall, 8 um switch gate in 0.1 ns} 5610 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 200 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 200 0 0 {name=l149 lab=GN}
C {lab_pin.sym} 5520 170 0 1 {name=l150 lab=GP}
C {lab_pin.sym} 5520 230 0 1 {name=l151 lab=VSSD}
C {lab_pin.sym} 5520 200 0 1 {name=l152 lab=VSSD}
T {holds gp low until gn falls} 5610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6000 -200 0 0 {name=M39 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 5980 -200 0 0 {name=l153 lab=b}
C {lab_pin.sym} 6020 -170 0 1 {name=l154 lab=gnp}
C {lab_pin.sym} 6020 -230 0 1 {name=l155 lab=VDDD}
C {lab_pin.sym} 6020 -200 0 1 {name=l156 lab=VDDD}
T {series pair, slow rise for low crossing} 6110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6000 -80 0 0 {name=M40 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 5980 -80 0 0 {name=l157 lab=GP}
C {lab_pin.sym} 6020 -50 0 1 {name=l158 lab=GN}
C {lab_pin.sym} 6020 -110 0 1 {name=l159 lab=gnp}
C {lab_pin.sym} 6020 -80 0 1 {name=l160 lab=VDDD}
T {gn rises only once gp is low} 6110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 80 0 0 {name=M41 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 80 0 0 {name=l161 lab=b}
C {lab_pin.sym} 6020 50 0 1 {name=l162 lab=GN}
C {lab_pin.sym} 6020 110 0 1 {name=l163 lab=VSSD}
C {lab_pin.sym} 6020 80 0 1 {name=l164 lab=VSSD}
T {strong fall, 8 um switch gate in 0.1 ns} 6110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 200 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 200 0 0 {name=l165 lab=GP}
C {lab_pin.sym} 6020 170 0 1 {name=l166 lab=GN}
C {lab_pin.sym} 6020 230 0 1 {name=l167 lab=VSSD}
C {lab_pin.sym} 6020 200 0 1 {name=l168 lab=VSSD}
T {holds gn low until gp falls} 6110 190 0 0 0.2 0.2 {}
