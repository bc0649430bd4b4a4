v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fenmix switching quad} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=LOP_G}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=LON_G}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=DP}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=DN}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.18 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {L 0.18 past the Vt roll-off, W/L 333 puts DP near 0.57 V at crossover, W L 10.8 um2 for duty-cycle offset, about 155 fF on each LO net from two gates} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LOP_G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=DP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.18 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same as M1, own instance for its own mismatch draw} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=LON_G}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=DP}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.18 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same as M1, own instance for its own mismatch draw} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=LON_G}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=DN}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.18 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same as M1, own instance for its own mismatch draw} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=LOP_G}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
