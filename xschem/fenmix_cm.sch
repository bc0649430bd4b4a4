v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coupling and common-mode network} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=RFP}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=RFN}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=LOP}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=LON}
C {opin.sym} -400 -80 0 0 {name=p7 lab=RFP_G}
C {opin.sym} -400 -60 0 0 {name=p8 lab=RFN_G}
C {opin.sym} -400 -40 0 0 {name=p9 lab=LOP_G}
C {opin.sym} -400 -20 0 0 {name=p10 lab=LON_G}
C {ipin.sym} -400 0 0 0 {name=p11 lab=ICM}
C {ipin.sym} -400 20 0 0 {name=p12 lab=EN}
C {ipin.sym} -400 40 0 0 {name=p13 lab=ENB}
C {ipin.sym} -400 60 0 0 {name=p14 lab=LOBUF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=4 spiceprefix=X}
T {4 pF, over 30 times the pair gate} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=RFP_G}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=RFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=4 spiceprefix=X}
T {4 pF, over 30 times the pair gate} 300 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=RFN_G}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=RFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C3 model=cap_mim_m3_1 W=20.8 L=22.2 MF=2 spiceprefix=X}
T {1.9 pF LO coupling, narrowed for the pin beside it} 560 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=LOP_G}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=LOP_PLATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C4 model=cap_mim_m3_1 W=20.8 L=22.2 MF=2 spiceprefix=X}
T {1.9 pF LO coupling, narrowed for the pin beside it} 820 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=LON_G}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=LON_PLATE}
C {sky130_fd_pr/res_high_po.sym} 0 -220 0 0 {name=R1 W=0.69 L=9.5 model=res_high_po spiceprefix=X mult=1}
T {5 kohm gate feed} 40 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -250 0 1 {name=l9 lab=RF_CM}
C {lab_pin.sym} 0 -190 0 1 {name=l10 lab=RFP_G}
C {lab_pin.sym} -20 -220 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 -220 0 0 {name=R2 W=0.69 L=9.5 model=res_high_po spiceprefix=X mult=1}
T {5 kohm gate feed} 300 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -250 0 1 {name=l12 lab=RF_CM}
C {lab_pin.sym} 260 -190 0 1 {name=l13 lab=RFN_G}
C {lab_pin.sym} 240 -220 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 -220 0 0 {name=R3 W=0.69 L=9.5 model=res_high_po spiceprefix=X mult=1}
T {5 kohm gate feed} 560 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -250 0 1 {name=l15 lab=LO_CM}
C {lab_pin.sym} 520 -190 0 1 {name=l16 lab=LOP_G}
C {lab_pin.sym} 500 -220 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -220 0 0 {name=R4 W=0.69 L=9.5 model=res_high_po spiceprefix=X mult=1}
T {5 kohm gate feed} 820 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -250 0 1 {name=l18 lab=LO_CM}
C {lab_pin.sym} 780 -190 0 1 {name=l19 lab=LON_G}
C {lab_pin.sym} 760 -220 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -60 0 0 {name=R5 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {1.04 kohm, 0.2 V shift at 200 uA, 4 mV over 1 kohm for the pair at ff} 1140 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -90 0 1 {name=l21 lab=ICM}
C {lab_pin.sym} 1100 -30 0 1 {name=l22 lab=RF_CM}
C {lab_pin.sym} 1080 -60 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 160 0 0 {name=M1 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {a fifth of one pair device at a fifth of its current} 1120 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 130 0 1 {name=l24 lab=RF_CM}
C {lab_pin.sym} 1060 160 0 0 {name=l25 lab=RF_CM}
C {lab_pin.sym} 1100 190 0 1 {name=l26 lab=REPS}
C {lab_pin.sym} 1100 160 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 380 0 0 {name=R6 W=5.73 L=0.55 model=res_high_po spiceprefix=X mult=1}
T {one Rs unit, five times Rs at a fifth of the current} 1140 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 350 0 1 {name=l28 lab=REPS}
C {lab_pin.sym} 1100 410 0 1 {name=l29 lab=HEAD}
C {lab_pin.sym} 1080 380 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {saturated on RF_CM, its drop follows the tail Vdsat} 1120 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 570 0 1 {name=l31 lab=HEAD}
C {lab_pin.sym} 1060 600 0 0 {name=l32 lab=RF_CM}
C {lab_pin.sym} 1100 630 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1100 600 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -280 0 0 {name=M3 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {opens the stack, carries no DC, L 0.35 for leakage} 1120 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -310 0 1 {name=l35 lab=ICM}
C {lab_pin.sym} 1060 -280 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 1100 -250 0 1 {name=l37 lab=LO_CM}
C {lab_pin.sym} 1100 -280 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -500 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down pull-up} 1120 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -530 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1060 -500 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 1100 -470 0 1 {name=l41 lab=LO_CM}
C {lab_pin.sym} 1100 -500 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 160 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down pull-down} 1380 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 130 0 1 {name=l43 lab=RF_CM}
C {lab_pin.sym} 1320 160 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 1360 190 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1360 160 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 380 0 0 {name=C5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
T {1 pF decoupling} 1380 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 350 0 1 {name=l47 lab=RF_CM}
C {lab_pin.sym} 1340 410 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -280 0 0 {name=C6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
T {1 pF decoupling} 1380 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 -310 0 1 {name=l49 lab=LO_CM}
C {lab_pin.sym} 1340 -250 0 1 {name=l50 lab=VSS}
T {Direct LO switches and their control} 1700 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -500 0 0 {name=M6 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pin-side LO switch, LVT for less LO lost in direct mode, gate at LO_CM so the pin's -0.4 V stays under 1.98 V of oxide} 1740 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -530 0 1 {name=l51 lab=LOP_MID}
C {lab_pin.sym} 1680 -500 0 0 {name=l52 lab=DIRECT_ON}
C {lab_pin.sym} 1720 -470 0 1 {name=l53 lab=LOP}
C {lab_pin.sym} 1720 -500 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -500 0 0 {name=M7 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pin-side LO switch, LVT for less LO lost in direct mode, gate at LO_CM so the pin's -0.4 V stays under 1.98 V of oxide} 2000 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -530 0 1 {name=l55 lab=LON_MID}
C {lab_pin.sym} 1940 -500 0 0 {name=l56 lab=DIRECT_ON}
C {lab_pin.sym} 1980 -470 0 1 {name=l57 lab=LON}
C {lab_pin.sym} 1980 -500 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -220 0 0 {name=R7 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
T {16 kohm, holds the open plate at LO_CM, off the junction and the threshold} 1740 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -250 0 1 {name=l59 lab=PLATE_BIAS}
C {lab_pin.sym} 1700 -190 0 1 {name=l60 lab=LOP_PLATE}
C {lab_pin.sym} 1680 -220 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1960 -220 0 0 {name=R8 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
T {16 kohm, holds the open plate at LO_CM, off the junction and the threshold} 2000 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 -250 0 1 {name=l62 lab=PLATE_BIAS}
C {lab_pin.sym} 1960 -190 0 1 {name=l63 lab=LON_PLATE}
C {lab_pin.sym} 1940 -220 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 60 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {DIRECT_ON is EN and not LOBUF at the LO_CM level, L 0.35 for leakage, well on LO_CM} 1740 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 30 0 1 {name=l65 lab=LO_CM}
C {lab_pin.sym} 1680 60 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 1720 90 0 1 {name=l67 lab=DIRECT_STACK}
C {lab_pin.sym} 1720 60 0 1 {name=l68 lab=LO_CM}
C {sky130_fd_pr/pfet_01v8.sym} 1700 260 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {open while LOBUF is high} 1740 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 230 0 1 {name=l69 lab=DIRECT_STACK}
C {lab_pin.sym} 1680 260 0 0 {name=l70 lab=LOBUF}
C {lab_pin.sym} 1720 290 0 1 {name=l71 lab=DIRECT_ON}
C {lab_pin.sym} 1720 260 0 1 {name=l72 lab=LO_CM}
C {sky130_fd_pr/nfet_01v8.sym} 1960 60 0 0 {name=M10 L=0.35 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the switches open while disabled, when LO_CM is at VDD} 2000 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 30 0 1 {name=l73 lab=DIRECT_ON}
C {lab_pin.sym} 1940 60 0 0 {name=l74 lab=ENB}
C {lab_pin.sym} 1980 90 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1980 60 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1960 260 0 0 {name=M11 L=0.35 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens the switches while LOBUF is high} 2000 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 230 0 1 {name=l77 lab=DIRECT_ON}
C {lab_pin.sym} 1940 260 0 0 {name=l78 lab=LOBUF}
C {lab_pin.sym} 1980 290 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1980 260 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PLATE_BIAS is EN and LOBUF at the LO_CM level, L 0.35 for leakage, well on LO_CM} 1740 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 470 0 1 {name=l81 lab=LO_CM}
C {lab_pin.sym} 1680 500 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1720 530 0 1 {name=l83 lab=BIAS_STACK}
C {lab_pin.sym} 1720 500 0 1 {name=l84 lab=LO_CM}
C {sky130_fd_pr/pfet_01v8.sym} 1700 700 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lifts the open plates in buffered mode} 1740 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 670 0 1 {name=l85 lab=BIAS_STACK}
C {lab_pin.sym} 1680 700 0 0 {name=l86 lab=DIRECT_ON}
C {lab_pin.sym} 1720 730 0 1 {name=l87 lab=PLATE_BIAS}
C {lab_pin.sym} 1720 700 0 1 {name=l88 lab=LO_CM}
C {sky130_fd_pr/nfet_01v8.sym} 1960 500 0 0 {name=M14 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeps the plate bias off VDD while disabled, when LO_CM is at VDD} 2000 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 470 0 1 {name=l89 lab=PLATE_BIAS}
C {lab_pin.sym} 1940 500 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 1980 530 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1980 500 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1960 700 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {plates at the pins' DC in direct mode, so no DC flows into the LO pins} 2000 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 670 0 1 {name=l93 lab=PLATE_BIAS}
C {lab_pin.sym} 1940 700 0 0 {name=l94 lab=DIRECT_ON}
C {lab_pin.sym} 1980 730 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1980 700 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -500 0 0 {name=M16 L=0.35 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {plate at VSS while disabled, so the open switch's leak under the LO is not drawn through C3 from VDD} 2260 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 -530 0 1 {name=l97 lab=LOP_PLATE}
C {lab_pin.sym} 2200 -500 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 2240 -470 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2240 -500 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -500 0 0 {name=M17 L=0.35 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {plate at VSS while disabled, so the open switch's leak under the LO is not drawn through C3 from VDD} 2520 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -530 0 1 {name=l101 lab=LON_PLATE}
C {lab_pin.sym} 2460 -500 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 2500 -470 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2500 -500 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 -500 0 0 {name=M18 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {plate-side LO switch, LVT as the pin side, stays off in buffered mode because its source is held at VSS} 2780 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 -530 0 1 {name=l201 lab=LOP_PLATE}
C {lab_pin.sym} 2720 -500 0 0 {name=l202 lab=DIRECT_ON}
C {lab_pin.sym} 2760 -470 0 1 {name=l203 lab=LOP_MID}
C {lab_pin.sym} 2760 -500 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -500 0 0 {name=M19 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {plate-side LO switch, LVT as the pin side, stays off in buffered mode because its source is held at VSS} 3040 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -530 0 1 {name=l205 lab=LON_PLATE}
C {lab_pin.sym} 2980 -500 0 0 {name=l206 lab=DIRECT_ON}
C {lab_pin.sym} 3020 -470 0 1 {name=l207 lab=LON_MID}
C {lab_pin.sym} 3020 -500 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -220 0 0 {name=M20 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {middle node to VSS in buffered mode, so a direct LO left running turns on the pin-side switch only into VSS} 2780 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 -250 0 1 {name=l209 lab=LOP_MID}
C {lab_pin.sym} 2720 -220 0 0 {name=l210 lab=SHUNT_ON}
C {lab_pin.sym} 2760 -190 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2760 -220 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -220 0 0 {name=M21 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {middle node to VSS in buffered mode, so a direct LO left running turns on the pin-side switch only into VSS} 3040 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -250 0 1 {name=l213 lab=LON_MID}
C {lab_pin.sym} 2980 -220 0 0 {name=l214 lab=SHUNT_ON}
C {lab_pin.sym} 3020 -190 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 3020 -220 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2740 60 0 0 {name=M22 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SHUNT_ON is not DIRECT_ON at the LO_CM level, so the shunts' oxide sees about 1.1 V, well on LO_CM} 2780 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 30 0 1 {name=l301 lab=LO_CM}
C {lab_pin.sym} 2720 60 0 0 {name=l302 lab=DIRECT_ON}
C {lab_pin.sym} 2760 90 0 1 {name=l303 lab=SHUNT_ON}
C {lab_pin.sym} 2760 60 0 1 {name=l304 lab=LO_CM}
C {sky130_fd_pr/nfet_01v8.sym} 3000 60 0 0 {name=M23 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {a gate net of its own, because the plate resistors sit on PLATE_BIAS} 3040 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 30 0 1 {name=l305 lab=SHUNT_ON}
C {lab_pin.sym} 2980 60 0 0 {name=l306 lab=DIRECT_ON}
C {lab_pin.sym} 3020 90 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 3020 60 0 1 {name=l308 lab=VSS}
