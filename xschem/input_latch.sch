v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -250 0 0 {name=p2 lab=CLK}
C {opin.sym} -600 -200 0 0 {name=p3 lab=Q}
C {iopin.sym} -600 -150 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -600 -100 0 0 {name=p5 lab=VSSD}
T {local clock} -80 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDD}
T {minimum, small clock pin} 110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSSD}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSSD}
T {minimum, small clock pin} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -100 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 520 -70 0 1 {name=l10 lab=ckt}
C {lab_pin.sym} 520 -130 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=VDDD}
T {minimum, drives two gates} 610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 520 70 0 1 {name=l14 lab=ckt}
C {lab_pin.sym} 520 130 0 1 {name=l15 lab=VSSD}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=VSSD}
T {minimum, drives two gates} 610 90 0 0 0.2 0.2 {}
T {master, open while clk high} 920 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l17 lab=dd}
C {lab_pin.sym} 1020 -170 0 1 {name=l18 lab=mip}
C {lab_pin.sym} 1020 -230 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l20 lab=VDDD}
T {minimum} 1110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -80 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -80 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 1020 -50 0 1 {name=l22 lab=m1}
C {lab_pin.sym} 1020 -110 0 1 {name=l23 lab=mip}
C {lab_pin.sym} 1020 -80 0 1 {name=l24 lab=VDDD}
T {minimum} 1110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 80 0 0 {name=l25 lab=ckt}
C {lab_pin.sym} 1020 50 0 1 {name=l26 lab=m1}
C {lab_pin.sym} 1020 110 0 1 {name=l27 lab=min}
C {lab_pin.sym} 1020 80 0 1 {name=l28 lab=VSSD}
T {minimum} 1110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l29 lab=dd}
C {lab_pin.sym} 1020 170 0 1 {name=l30 lab=min}
C {lab_pin.sym} 1020 230 0 1 {name=l31 lab=VSSD}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=VSSD}
T {minimum} 1110 190 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1980 -80 0 0 {name=l45 lab=ckt}
C {lab_pin.sym} 2020 -50 0 1 {name=l46 lab=m1}
C {lab_pin.sym} 2020 -110 0 1 {name=l47 lab=mfp}
C {lab_pin.sym} 2020 -80 0 1 {name=l48 lab=VDDD}
T {minimum keeper} 2110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 80 0 0 {name=l49 lab=ckb}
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
T {slave, open while clk low} 2420 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -200 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l57 lab=m2}
C {lab_pin.sym} 2520 -170 0 1 {name=l58 lab=sip}
C {lab_pin.sym} 2520 -230 0 1 {name=l59 lab=VDDD}
C {lab_pin.sym} 2520 -200 0 1 {name=l60 lab=VDDD}
T {minimum} 2610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -80 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2480 -80 0 0 {name=l61 lab=CLK}
C {lab_pin.sym} 2520 -50 0 1 {name=l62 lab=s1}
C {lab_pin.sym} 2520 -110 0 1 {name=l63 lab=sip}
C {lab_pin.sym} 2520 -80 0 1 {name=l64 lab=VDDD}
T {clk direct, opens at the fall} 2610 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 80 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 80 0 0 {name=l65 lab=ckb}
C {lab_pin.sym} 2520 50 0 1 {name=l66 lab=s1}
C {lab_pin.sym} 2520 110 0 1 {name=l67 lab=sin}
C {lab_pin.sym} 2520 80 0 1 {name=l68 lab=VSSD}
T {minimum} 2610 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 2520 170 0 1 {name=l70 lab=sin}
C {lab_pin.sym} 2520 230 0 1 {name=l71 lab=VSSD}
C {lab_pin.sym} 2520 200 0 1 {name=l72 lab=VSSD}
T {minimum} 2610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -100 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2980 -100 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 3020 -70 0 1 {name=l74 lab=s2}
C {lab_pin.sym} 3020 -130 0 1 {name=l75 lab=VDDD}
C {lab_pin.sym} 3020 -100 0 1 {name=l76 lab=VDDD}
T {minimum} 3110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 100 0 0 {name=l77 lab=s1}
C {lab_pin.sym} 3020 70 0 1 {name=l78 lab=s2}
C {lab_pin.sym} 3020 130 0 1 {name=l79 lab=VSSD}
C {lab_pin.sym} 3020 100 0 1 {name=l80 lab=VSSD}
T {minimum} 3110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 -200 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3480 -200 0 0 {name=l81 lab=s2}
C {lab_pin.sym} 3520 -170 0 1 {name=l82 lab=sfp}
C {lab_pin.sym} 3520 -230 0 1 {name=l83 lab=VDDD}
C {lab_pin.sym} 3520 -200 0 1 {name=l84 lab=VDDD}
T {minimum keeper} 3610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 -80 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3480 -80 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} 3520 -50 0 1 {name=l86 lab=s1}
C {lab_pin.sym} 3520 -110 0 1 {name=l87 lab=sfp}
C {lab_pin.sym} 3520 -80 0 1 {name=l88 lab=VDDD}
T {minimum keeper} 3610 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 80 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 80 0 0 {name=l89 lab=CLK}
C {lab_pin.sym} 3520 50 0 1 {name=l90 lab=s1}
C {lab_pin.sym} 3520 110 0 1 {name=l91 lab=sfn}
C {lab_pin.sym} 3520 80 0 1 {name=l92 lab=VSSD}
T {clk direct, off before the write} 3610 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 200 0 0 {name=l93 lab=s2}
C {lab_pin.sym} 3520 170 0 1 {name=l94 lab=sfn}
C {lab_pin.sym} 3520 230 0 1 {name=l95 lab=VSSD}
C {lab_pin.sym} 3520 200 0 1 {name=l96 lab=VSSD}
T {minimum keeper} 3610 190 0 0 0.2 0.2 {}
T {output} 3920 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -100 0 0 {name=M25 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3980 -100 0 0 {name=l97 lab=s1}
C {lab_pin.sym} 4020 -70 0 1 {name=l98 lab=Q}
C {lab_pin.sym} 4020 -130 0 1 {name=l99 lab=VDDD}
C {lab_pin.sym} 4020 -100 0 1 {name=l100 lab=VDDD}
T {drives 20 ff of decoder input} 4110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=M26 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 100 0 0 {name=l101 lab=s1}
C {lab_pin.sym} 4020 70 0 1 {name=l102 lab=Q}
C {lab_pin.sym} 4020 130 0 1 {name=l103 lab=VSSD}
C {lab_pin.sym} 4020 100 0 1 {name=l104 lab=VSSD}
T {drives 20 ff of decoder input} 4110 90 0 0 0.2 0.2 {}
T {input delay: four minimum inverters, so that hold at the pins stays inside its bound with the drawn clock path's insertion delay} -80 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=Md1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l900 lab=D}
C {lab_pin.sym} 20 630 0 1 {name=l901 lab=d1}
C {lab_pin.sym} 20 570 0 1 {name=l902 lab=VDDD}
C {lab_pin.sym} 20 600 0 1 {name=l903 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Md2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l904 lab=D}
C {lab_pin.sym} 20 770 0 1 {name=l905 lab=d1}
C {lab_pin.sym} 20 830 0 1 {name=l906 lab=VSSD}
C {lab_pin.sym} 20 800 0 1 {name=l907 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 600 0 0 {name=Md3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l908 lab=d1}
C {lab_pin.sym} 520 630 0 1 {name=l909 lab=d2}
C {lab_pin.sym} 520 570 0 1 {name=l910 lab=VDDD}
C {lab_pin.sym} 520 600 0 1 {name=l911 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=Md4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l912 lab=d1}
C {lab_pin.sym} 520 770 0 1 {name=l913 lab=d2}
C {lab_pin.sym} 520 830 0 1 {name=l914 lab=VSSD}
C {lab_pin.sym} 520 800 0 1 {name=l915 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 600 0 0 {name=Md5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l916 lab=d2}
C {lab_pin.sym} 1020 630 0 1 {name=l917 lab=d3}
C {lab_pin.sym} 1020 570 0 1 {name=l918 lab=VDDD}
C {lab_pin.sym} 1020 600 0 1 {name=l919 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Md6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l920 lab=d2}
C {lab_pin.sym} 1020 770 0 1 {name=l921 lab=d3}
C {lab_pin.sym} 1020 830 0 1 {name=l922 lab=VSSD}
C {lab_pin.sym} 1020 800 0 1 {name=l923 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 600 0 0 {name=Md7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l924 lab=d3}
C {lab_pin.sym} 1520 630 0 1 {name=l925 lab=dd}
C {lab_pin.sym} 1520 570 0 1 {name=l926 lab=VDDD}
C {lab_pin.sym} 1520 600 0 1 {name=l927 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=Md8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l928 lab=d3}
C {lab_pin.sym} 1520 770 0 1 {name=l929 lab=dd}
C {lab_pin.sym} 1520 830 0 1 {name=l930 lab=VSSD}
C {lab_pin.sym} 1520 800 0 1 {name=l931 lab=VSSD}
