v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt, 1 um a unit, so every cell runs at one current density and CS sits at one voltage} 60 -160 0 0 0.2 0.2 {}
T {wells tied to CS: no body effect, CS 0.74 V at ss_cold} 60 -130 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=GP}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=GN}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=CS}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=Mp W='units' L=0.35 nf='units' mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=CS}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=OUTP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=Mn W='units' L=0.35 nf='units' mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 220 -130 0 1 {name=l6 lab=CS}
C {lab_pin.sym} 220 -100 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 220 -70 0 1 {name=l8 lab=OUTN}
