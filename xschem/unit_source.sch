v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source: W L 5.6 um^2 for 2 % current sigma, VBP 0.32 V at ss_cold} 60 -120 0 0 0.2 0.2 {}
T {cascode: gate at VSSA for the most headroom, wide for a small overdrive} 60 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VBP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Msrc W=4 L=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=Mcas W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=VSSA}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=OUT}
