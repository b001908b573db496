v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -250 0 0 {name=p2 lab=PD}
C {opin.sym} -600 -200 0 0 {name=p3 lab=CLKI}
C {iopin.sym} -600 -150 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -600 -100 0 0 {name=p5 lab=VSSD}
T {clock delay line} -80 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=ck1}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDD}
T {minimum, small clock pin} 110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=ck1}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSSD}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSSD}
T {minimum, small clock pin} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -100 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l9 lab=ck1}
C {lab_pin.sym} 520 -70 0 1 {name=l10 lab=ck2}
C {lab_pin.sym} 520 -130 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=VDDD}
T {minimum} 610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l13 lab=ck1}
C {lab_pin.sym} 520 70 0 1 {name=l14 lab=ck2}
C {lab_pin.sym} 520 130 0 1 {name=l15 lab=VSSD}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=VSSD}
T {minimum} 610 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -100 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l17 lab=ck2}
C {lab_pin.sym} 1020 -70 0 1 {name=l18 lab=ck3}
C {lab_pin.sym} 1020 -130 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} 1020 -100 0 1 {name=l20 lab=VDDD}
T {minimum} 1110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l21 lab=ck2}
C {lab_pin.sym} 1020 70 0 1 {name=l22 lab=ck3}
C {lab_pin.sym} 1020 130 0 1 {name=l23 lab=VSSD}
C {lab_pin.sym} 1020 100 0 1 {name=l24 lab=VSSD}
T {minimum} 1110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -100 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l25 lab=ck3}
C {lab_pin.sym} 1520 -70 0 1 {name=l26 lab=ck4}
C {lab_pin.sym} 1520 -130 0 1 {name=l27 lab=VDDD}
C {lab_pin.sym} 1520 -100 0 1 {name=l28 lab=VDDD}
T {minimum} 1610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l29 lab=ck3}
C {lab_pin.sym} 1520 70 0 1 {name=l30 lab=ck4}
C {lab_pin.sym} 1520 130 0 1 {name=l31 lab=VSSD}
C {lab_pin.sym} 1520 100 0 1 {name=l32 lab=VSSD}
T {minimum} 1610 90 0 0 0.2 0.2 {}
T {enable latch, open while clk and ck4 low} 1920 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -300 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l33 lab=PD}
C {lab_pin.sym} 2020 -270 0 1 {name=l34 lab=wp1}
C {lab_pin.sym} 2020 -330 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 2020 -300 0 1 {name=l36 lab=VDDD}
T {minimum, light pd load} 2110 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -180 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1980 -180 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 2020 -150 0 1 {name=l38 lab=wp2}
C {lab_pin.sym} 2020 -210 0 1 {name=l39 lab=wp1}
C {lab_pin.sym} 2020 -180 0 1 {name=l40 lab=VDDD}
T {minimum, shuts on clk rise} 2110 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -60 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1980 -60 0 0 {name=l41 lab=ck4}
C {lab_pin.sym} 2020 -30 0 1 {name=l42 lab=en}
C {lab_pin.sym} 2020 -90 0 1 {name=l43 lab=wp2}
C {lab_pin.sym} 2020 -60 0 1 {name=l44 lab=VDDD}
T {minimum, opens after ck2 falls} 2110 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 60 0 0 {name=l45 lab=ck1}
C {lab_pin.sym} 2020 30 0 1 {name=l46 lab=en}
C {lab_pin.sym} 2020 90 0 1 {name=l47 lab=wn1}
C {lab_pin.sym} 2020 60 0 1 {name=l48 lab=VSSD}
T {minimum, shuts before ck2 rises} 2110 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 180 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 180 0 0 {name=l49 lab=ck3}
C {lab_pin.sym} 2020 150 0 1 {name=l50 lab=wn1}
C {lab_pin.sym} 2020 210 0 1 {name=l51 lab=wn2}
C {lab_pin.sym} 2020 180 0 1 {name=l52 lab=VSSD}
T {minimum, opens after ck2 falls} 2110 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 2020 270 0 1 {name=l54 lab=wn2}
C {lab_pin.sym} 2020 330 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=VSSD}
T {minimum, light pd load} 2110 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -100 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2480 -100 0 0 {name=l57 lab=en}
C {lab_pin.sym} 2520 -70 0 1 {name=l58 lab=enb}
C {lab_pin.sym} 2520 -130 0 1 {name=l59 lab=VDDD}
C {lab_pin.sym} 2520 -100 0 1 {name=l60 lab=VDDD}
T {weak, low trip point for en} 2610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=M16 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 100 0 0 {name=l61 lab=en}
C {lab_pin.sym} 2520 70 0 1 {name=l62 lab=enb}
C {lab_pin.sym} 2520 130 0 1 {name=l63 lab=VSSD}
C {lab_pin.sym} 2520 100 0 1 {name=l64 lab=VSSD}
T {strong, low trip point for en} 2610 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -200 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2980 -200 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 3020 -170 0 1 {name=l66 lab=kfp}
C {lab_pin.sym} 3020 -230 0 1 {name=l67 lab=VDDD}
C {lab_pin.sym} 3020 -200 0 1 {name=l68 lab=VDDD}
T {minimum keeper} 3110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -80 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2980 -80 0 0 {name=l69 lab=ck1}
C {lab_pin.sym} 3020 -50 0 1 {name=l70 lab=en}
C {lab_pin.sym} 3020 -110 0 1 {name=l71 lab=kfp}
C {lab_pin.sym} 3020 -80 0 1 {name=l72 lab=VDDD}
T {minimum keeper} 3110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 80 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 80 0 0 {name=l73 lab=ck2}
C {lab_pin.sym} 3020 50 0 1 {name=l74 lab=en}
C {lab_pin.sym} 3020 110 0 1 {name=l75 lab=kfn}
C {lab_pin.sym} 3020 80 0 1 {name=l76 lab=VSSD}
T {minimum keeper} 3110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 3020 170 0 1 {name=l78 lab=kfn}
C {lab_pin.sym} 3020 230 0 1 {name=l79 lab=VSSD}
C {lab_pin.sym} 3020 200 0 1 {name=l80 lab=VSSD}
T {minimum keeper} 3110 190 0 0 0.2 0.2 {}
T {and gate} 3420 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 -200 0 0 {name=M21 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3480 -200 0 0 {name=l81 lab=ck2}
C {lab_pin.sym} 3520 -170 0 1 {name=l82 lab=gate}
C {lab_pin.sym} 3520 -230 0 1 {name=l83 lab=VDDD}
C {lab_pin.sym} 3520 -200 0 1 {name=l84 lab=VDDD}
T {3 um, fast clki fall} 3610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 -80 0 0 {name=M22 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3480 -80 0 0 {name=l85 lab=en}
C {lab_pin.sym} 3520 -50 0 1 {name=l86 lab=gate}
C {lab_pin.sym} 3520 -110 0 1 {name=l87 lab=VDDD}
C {lab_pin.sym} 3520 -80 0 1 {name=l88 lab=VDDD}
T {3 um, lifts the en trip point} 3610 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 80 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 80 0 0 {name=l89 lab=ck2}
C {lab_pin.sym} 3520 50 0 1 {name=l90 lab=gate}
C {lab_pin.sym} 3520 110 0 1 {name=l91 lab=nan}
C {lab_pin.sym} 3520 80 0 1 {name=l92 lab=VSSD}
T {minimum} 3610 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 200 0 0 {name=l93 lab=en}
C {lab_pin.sym} 3520 170 0 1 {name=l94 lab=nan}
C {lab_pin.sym} 3520 230 0 1 {name=l95 lab=VSSD}
C {lab_pin.sym} 3520 200 0 1 {name=l96 lab=VSSD}
T {minimum, lifts the en trip point} 3610 190 0 0 0.2 0.2 {}
T {output buffer} 3920 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -100 0 0 {name=M25 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3980 -100 0 0 {name=l97 lab=gate}
C {lab_pin.sym} 4020 -70 0 1 {name=l98 lab=y1}
C {lab_pin.sym} 4020 -130 0 1 {name=l99 lab=VDDD}
C {lab_pin.sym} 4020 -100 0 1 {name=l100 lab=VDDD}
T {taper of about four} 4110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=M26 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 100 0 0 {name=l101 lab=gate}
C {lab_pin.sym} 4020 70 0 1 {name=l102 lab=y1}
C {lab_pin.sym} 4020 130 0 1 {name=l103 lab=VSSD}
C {lab_pin.sym} 4020 100 0 1 {name=l104 lab=VSSD}
T {taper of about four} 4110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4500 -100 0 0 {name=M27 W=10.0 L=0.15 nf=3 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4480 -100 0 0 {name=l105 lab=y1}
C {lab_pin.sym} 4520 -70 0 1 {name=l106 lab=y2}
C {lab_pin.sym} 4520 -130 0 1 {name=l107 lab=VDDD}
C {lab_pin.sym} 4520 -100 0 1 {name=l108 lab=VDDD}
T {taper of about four} 4610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 100 0 0 {name=M28 W=5.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 100 0 0 {name=l109 lab=y1}
C {lab_pin.sym} 4520 70 0 1 {name=l110 lab=y2}
C {lab_pin.sym} 4520 130 0 1 {name=l111 lab=VSSD}
C {lab_pin.sym} 4520 100 0 1 {name=l112 lab=VSSD}
T {taper of about four} 4610 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5000 -100 0 0 {name=M29 W=40.0 L=0.15 nf=10 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4980 -100 0 0 {name=l113 lab=y2}
C {lab_pin.sym} 5020 -70 0 1 {name=l114 lab=CLKI}
C {lab_pin.sym} 5020 -130 0 1 {name=l115 lab=VDDD}
C {lab_pin.sym} 5020 -100 0 1 {name=l116 lab=VDDD}
T {250 ff rise under 150 ps at tt} 5110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 100 0 0 {name=M30 W=14.0 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 100 0 0 {name=l117 lab=y2}
C {lab_pin.sym} 5020 70 0 1 {name=l118 lab=CLKI}
C {lab_pin.sym} 5020 130 0 1 {name=l119 lab=VSSD}
C {lab_pin.sym} 5020 100 0 1 {name=l120 lab=VSSD}
T {250 ff fall under 150 ps at tt} 5110 90 0 0 0.2 0.2 {}
