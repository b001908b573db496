v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {250 ohm at tt: two 125 ohm segments in series, 59 ohm of head and 66 ohm of 5.73 um wide body each} 60 -160 0 0 0.2 0.2 {}
T {drawn interdigitated as Rp1 Rn1 Rn2 Rp2 between two dummies on VSSA, short segments to keep the poly's capacitance low} 60 -130 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=Rp1 W=5.73 L=0.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=pmid}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 100 -100 0 0 {name=Rp2 W=5.73 L=0.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -130 0 1 {name=l7 lab=pmid}
C {lab_pin.sym} 100 -70 0 1 {name=l8 lab=VSSA}
C {lab_pin.sym} 80 -100 0 0 {name=l9 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=Rn1 W=5.73 L=0.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l4 lab=OUTN}
C {lab_pin.sym} 200 -70 0 1 {name=l5 lab=nmid}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=Rn2 W=5.73 L=0.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -130 0 1 {name=l10 lab=nmid}
C {lab_pin.sym} 300 -70 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=VSSA}
