v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Degenerated transconductor} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=RFP_G}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=RFN_G}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=DP}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=DN}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=DEGP}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=DEGN}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=TAIL}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=NB_TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=150 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {30 x 5 um, gm/Id 18 /V at 1 mA, from the 1.9 GHz runs} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RFP_G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=M2 L=0.15 W=150 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {30 x 5 um, gm/Id 18 /V at 1 mA, from the 1.9 GHz runs} 400 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=RFN_G}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=SN}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 160 0 0 {name=R1 W=5.73 L=0.55 model=res_high_po spiceprefix=X mult=5}
T {five 0.55 um units in parallel, Rs 21 ohm, mostly heads, short for less noise} 60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=SP}
C {lab_pin.sym} 20 190 0 1 {name=l10 lab=DEGP}
C {lab_pin.sym} 0 160 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 160 0 0 {name=R2 W=5.73 L=0.55 model=res_high_po spiceprefix=X mult=5}
T {five 0.55 um units in parallel, Rs 21 ohm, mostly heads, short for less noise} 420 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 130 0 1 {name=l12 lab=SN}
C {lab_pin.sym} 380 190 0 1 {name=l13 lab=DEGN}
C {lab_pin.sym} 360 160 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 360 0 0 {name=M3 L=0.5 W=330 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {44 x 7.5 um, 22 times the bias diode, 1.9 mA at tt, wide for 30 mV of saturation margin at 85 C} 220 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 330 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 160 360 0 0 {name=l16 lab=NB_TAIL}
C {lab_pin.sym} 200 390 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 200 360 0 1 {name=l18 lab=VSS}
