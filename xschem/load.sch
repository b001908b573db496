v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {250 ohm at tt: 58 ohm head and 192 ohm of 5.73 um wide body} 60 -120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=Rp W=5.73 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=Rn W=5.73 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l4 lab=OUTN}
C {lab_pin.sym} 200 -70 0 1 {name=l5 lab=VSSA}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=VSSA}
