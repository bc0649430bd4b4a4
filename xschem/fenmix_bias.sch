v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror and enable} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -120 0 0 {name=p5 lab=ENB}
C {opin.sym} -400 -100 0 0 {name=p6 lab=NB_TAIL}
C {opin.sym} -400 -80 0 0 {name=p7 lab=NB_BUF}
C {opin.sym} -400 -60 0 0 {name=p8 lab=ICM}
C {opin.sym} -400 -40 0 0 {name=p9 lab=PB_LOAD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable inverter} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {IREF switch, LVT to conduct at 1.62 V, long for leakage} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=NREF}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA reference diode} 340 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 130 0 1 {name=l13 lab=NREF}
C {lab_pin.sym} 280 160 0 0 {name=l14 lab=NREF}
C {lab_pin.sym} 320 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=M5 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten reference units, 100 uA} 600 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 130 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 540 160 0 0 {name=l18 lab=NREF}
C {lab_pin.sym} 580 190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 580 160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=M6 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {100 uA, wide because the pfet Vth is near 1 V} 600 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 540 -200 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 580 -170 0 1 {name=l23 lab=PG}
C {lab_pin.sym} 580 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -200 0 0 {name=M7 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {100 uA to the tail diode} 860 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 800 -200 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 840 -170 0 1 {name=l27 lab=NB_TAIL}
C {lab_pin.sym} 840 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=M8 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {100 uA to the buffer diode} 1120 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1060 -200 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 1100 -170 0 1 {name=l31 lab=NB_BUF}
C {lab_pin.sym} 1100 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -200 0 0 {name=M9 L=0.5 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {200 uA to the replica stack} 1380 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1320 -200 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 1360 -170 0 1 {name=l35 lab=ICM}
C {lab_pin.sym} 1360 -200 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 820 160 0 0 {name=M10 L=0.5 W=15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail gate diode, 100 uA, two of the tail fingers of 7.5 um} 860 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 130 0 1 {name=l37 lab=NB_TAIL}
C {lab_pin.sym} 800 160 0 0 {name=l38 lab=NB_TAIL}
C {lab_pin.sym} 840 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 840 160 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 160 0 0 {name=M11 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffer gate diode, a tenth of a sink} 1120 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 130 0 1 {name=l41 lab=NB_BUF}
C {lab_pin.sym} 1060 160 0 0 {name=l42 lab=NB_BUF}
C {lab_pin.sym} 1100 190 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1100 160 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down pull-up} 340 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 320 -170 0 1 {name=l47 lab=PG}
C {lab_pin.sym} 320 -200 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down pull-down} 340 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 350 0 1 {name=l49 lab=NREF}
C {lab_pin.sym} 280 380 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 320 410 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 380 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 380 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down pull-down} 860 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 350 0 1 {name=l53 lab=NB_TAIL}
C {lab_pin.sym} 800 380 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 840 410 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 840 380 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 380 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down pull-down} 1120 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 350 0 1 {name=l57 lab=NB_BUF}
C {lab_pin.sym} 1060 380 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 1100 410 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1100 380 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M16 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten reference units, 100 uA into the injector diode, so the 10 pF injector gate line slews in about 120 ns} 1640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 130 0 1 {name=l61 lab=PB_LOAD}
C {lab_pin.sym} 1580 160 0 0 {name=l62 lab=NREF}
C {lab_pin.sym} 1620 190 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=M17 L=0.7 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {injector diode, three units of 6 x 10 um at L 0.7 against ten in each injector, so 3.33 times its 100 uA} 1640 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -230 0 1 {name=l65 lab=PB_S}
C {lab_pin.sym} 1580 -200 0 0 {name=l66 lab=PB_LOAD}
C {lab_pin.sym} 1620 -170 0 1 {name=l67 lab=PB_LOAD}
C {lab_pin.sym} 1620 -200 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down pull-up} 1900 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -230 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1840 -200 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1880 -170 0 1 {name=l71 lab=PB_LOAD}
C {lab_pin.sym} 1880 -200 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1600 -420 0 0 {name=R1[2:0] W=1.41 L=12.1 model=res_high_po spiceprefix=X mult=1}
T {diode degeneration, three separate units as the injectors' ten, so that resistors and devices alike set the ratio} 1620 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -450 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1600 -390 0 1 {name=l81 lab=PB_S}
C {lab_pin.sym} 1580 -420 0 0 {name=l82 lab=VSS}
