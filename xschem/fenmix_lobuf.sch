v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fenmix LO buffer, a limiter} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=LOBP}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=LOBN}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=LOBUF}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=EN}
C {opin.sym} -400 -80 0 0 {name=p7 lab=LOP_G}
C {opin.sym} -400 -60 0 0 {name=p8 lab=LON_G}
T {Each side is four LVT self-biased inverters, an AC-coupled self-biased pre-driver and a driver: six inversions, so the LOBP} -400 40 0 0 0.2 0.2 {}
T {chain drives LOP_G and LOP_G follows LOBP as on the direct LO path. The front's small-signal gain at slow makes the driver's} -400 60 0 0 0.2 0.2 {}
T {input a full-swing square from -16 dBm across the termination, so the gate LO is set by the supply and the coupling-cap divider,} -400 80 0 0 0.2 0.2 {}
T {not by the LO level: 0.74 to 0.80 V peak of LOP_G less LON_G from -16 to -4 dBm at every corner in the design runs (design notes).} -400 100 0 0 0.2 0.2 {}
T {Each front stage has a header of its own and no footer, and the drivers' header has a gate net of its own (DRVENB): a loop} -400 120 0 0 0.2 0.2 {}
T {through a shared switched rail or a shared header gate moves both sides in phase, and the chain oscillated in common mode} -400 140 0 0 0.2 0.2 {}
T {through the shared header gate at 1.98 V with a single gate net. A coupling from a late stage back to the front closes a ring} -400 160 0 0 0.2 0.2 {}
T {of up to six inversions, so the layout keeps AMCP to DRVP away from INP and AMPP.} -400 180 0 0 0.2 0.2 {}
T {With EN or LOBUF low every header is off, the pre-driver and driver inputs and the driver outputs are held at VSS, and no LVT} -400 200 0 0 0.2 0.2 {}
T {device is across the supply.} -400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=LOBP}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=LOBN}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=VSS}
T {102 ohm across the pins (90 to 114 ohm over the corners), 71 mV peak a side from -10 dBm and 35 mV from -16 dBm; L 0.52 because Magic refuses the 0.5 unit (P+ poly.1a)} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l4 lab=INP}
C {lab_pin.sym} 0 430 0 1 {name=l5 lab=LOBP}
T {295 fF, keeps about 90% of the pin swing at the first gate} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M1 L=0.35 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 280 400 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 320 430 0 1 {name=l8 lab=AMPP}
C {lab_pin.sym} 320 400 0 1 {name=l9 lab=VDD}
T {LVT 2 x 4/0.35 (its shortest L), four times the nfet width for the threshold at mid-supply} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l10 lab=AMPP}
C {lab_pin.sym} 280 700 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 320 730 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 320 700 0 1 {name=l13 lab=VSS}
T {first stage, LVT 2/0.15: about 2.5 of gain at 1.8 GHz at slow into the next stage; a stage of half the width gained too little at slow} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 1 {name=l14 lab=AMPP}
C {lab_pin.sym} 300 130 0 1 {name=l15 lab=INP}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=VSS}
T {21 kohm feedback holds the stage's input and output at its threshold} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M3 L=0.35 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l17 lab=VDDB}
C {lab_pin.sym} 580 400 0 0 {name=l18 lab=AMPP}
C {lab_pin.sym} 620 430 0 1 {name=l19 lab=AMBP}
C {lab_pin.sym} 620 400 0 1 {name=l20 lab=VDD}
T {LVT 2 x 4/0.35 (its shortest L), four times the nfet width for the threshold at mid-supply} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l21 lab=AMBP}
C {lab_pin.sym} 580 700 0 0 {name=l22 lab=AMPP}
C {lab_pin.sym} 620 730 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l24 lab=VSS}
T {second stage, the same unit, so that the front's stages share one threshold} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 70 0 1 {name=l25 lab=AMBP}
C {lab_pin.sym} 600 130 0 1 {name=l26 lab=AMPP}
C {lab_pin.sym} 580 100 0 0 {name=l27 lab=VSS}
T {the same feedback} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=M5 L=0.35 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l28 lab=VDDC}
C {lab_pin.sym} 880 400 0 0 {name=l29 lab=AMBP}
C {lab_pin.sym} 920 430 0 1 {name=l30 lab=AMCP}
C {lab_pin.sym} 920 400 0 1 {name=l31 lab=VDD}
T {LVT 2 x 4/0.35 (its shortest L), four times the nfet width for the threshold at mid-supply} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 700 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l32 lab=AMCP}
C {lab_pin.sym} 880 700 0 0 {name=l33 lab=AMBP}
C {lab_pin.sym} 920 730 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l35 lab=VSS}
T {third stage, the same unit} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 1 {name=l36 lab=AMCP}
C {lab_pin.sym} 900 130 0 1 {name=l37 lab=AMBP}
C {lab_pin.sym} 880 100 0 0 {name=l38 lab=VSS}
T {the same feedback} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M7 L=0.35 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l39 lab=VDDD}
C {lab_pin.sym} 1180 400 0 0 {name=l40 lab=AMCP}
C {lab_pin.sym} 1220 430 0 1 {name=l41 lab=AMDP}
C {lab_pin.sym} 1220 400 0 1 {name=l42 lab=VDD}
T {LVT 3 x 4/0.35, the same ratio} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l43 lab=AMDP}
C {lab_pin.sym} 1180 700 0 0 {name=l44 lab=AMCP}
C {lab_pin.sym} 1220 730 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l46 lab=VSS}
T {fourth stage, half as wide again, to drive the AC coupling cap and the pre-driver's gate} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R5 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 70 0 1 {name=l47 lab=AMDP}
C {lab_pin.sym} 1200 130 0 1 {name=l48 lab=AMCP}
C {lab_pin.sym} 1180 100 0 0 {name=l49 lab=VSS}
T {the same feedback} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l50 lab=AMDP}
C {lab_pin.sym} 1500 130 0 1 {name=l51 lab=ACP}
T {200 fF into the pre-driver's own threshold, which differs from the LVT front's} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M9 L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l52 lab=VDD3}
C {lab_pin.sym} 1480 400 0 0 {name=l53 lab=ACP}
C {lab_pin.sym} 1520 430 0 1 {name=l54 lab=LIMP}
C {lab_pin.sym} 1520 400 0 1 {name=l55 lab=VDD}
T {pre-driver, standard 4 x 4/0.15: it switches rail to rail, where L 0.15 gives about half the gate capacitance of the LVT pfet for the current} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 700 0 0 {name=M10 L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l56 lab=LIMP}
C {lab_pin.sym} 1480 700 0 0 {name=l57 lab=ACP}
C {lab_pin.sym} 1520 730 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l59 lab=VSS}
T {LVT 2 x 2/0.15, sized with the pfet for its threshold} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 100 0 0 {name=R6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 70 0 1 {name=l60 lab=LIMP}
C {lab_pin.sym} 1800 130 0 1 {name=l61 lab=ACP}
C {lab_pin.sym} 1780 100 0 0 {name=l62 lab=VSS}
T {self-bias of the pre-driver through the AC coupling} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=M11 L=0.15 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l63 lab=VDD3}
C {lab_pin.sym} 2080 400 0 0 {name=l64 lab=LIMP}
C {lab_pin.sym} 2120 430 0 1 {name=l65 lab=DRVP}
C {lab_pin.sym} 2120 400 0 1 {name=l66 lab=VDD}
T {driver, standard 8 x 4/0.15, charges the coupling cap and the gate node in about 100 ps at tt within the supply row} 2140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=M12 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l67 lab=DRVP}
C {lab_pin.sym} 2080 700 0 0 {name=l68 lab=LIMP}
C {lab_pin.sym} 2120 730 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2120 700 0 1 {name=l70 lab=VSS}
T {standard 4 x 2/0.15, no footer: its input is held at VSS while the buffer is off} 2140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=C3 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l71 lab=LOP_G}
C {lab_pin.sym} 2400 430 0 1 {name=l72 lab=DRVP}
T {230 fF, the divider with the gate node sets the gate LO at about 0.4 V peak a side} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M13 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l73 lab=DRVP}
C {lab_pin.sym} 2380 700 0 0 {name=l74 lab=BUFENB}
C {lab_pin.sym} 2420 730 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2420 700 0 1 {name=l76 lab=VSS}
T {holds the driver output and the coupling cap at VSS while off; at about 7 kohm (L 4) it hardly loads the quad gates} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l77 lab=LIMP}
C {lab_pin.sym} 2680 700 0 0 {name=l78 lab=BUFENB}
C {lab_pin.sym} 2720 730 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2720 700 0 1 {name=l80 lab=VSS}
T {holds the driver input at VSS while off, so that the driver stays off while the direct LO swings its output} 2740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l81 lab=INN}
C {lab_pin.sym} 0 1430 0 1 {name=l82 lab=LOBN}
T {295 fF, keeps about 90% of the pin swing at the first gate} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1400 0 0 {name=M15 L=0.35 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 280 1400 0 0 {name=l84 lab=INN}
C {lab_pin.sym} 320 1430 0 1 {name=l85 lab=AMPN}
C {lab_pin.sym} 320 1400 0 1 {name=l86 lab=VDD}
T {LVT 2 x 4/0.35 (its shortest L), four times the nfet width for the threshold at mid-supply} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1700 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l87 lab=AMPN}
C {lab_pin.sym} 280 1700 0 0 {name=l88 lab=INN}
C {lab_pin.sym} 320 1730 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 320 1700 0 1 {name=l90 lab=VSS}
T {first stage, LVT 2/0.15: about 2.5 of gain at 1.8 GHz at slow into the next stage; a stage of half the width gained too little at slow} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1100 0 0 {name=R7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1070 0 1 {name=l91 lab=AMPN}
C {lab_pin.sym} 300 1130 0 1 {name=l92 lab=INN}
C {lab_pin.sym} 280 1100 0 0 {name=l93 lab=VSS}
T {21 kohm feedback holds the stage's input and output at its threshold} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1400 0 0 {name=M17 L=0.35 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l94 lab=VDDB}
C {lab_pin.sym} 580 1400 0 0 {name=l95 lab=AMPN}
C {lab_pin.sym} 620 1430 0 1 {name=l96 lab=AMBN}
C {lab_pin.sym} 620 1400 0 1 {name=l97 lab=VDD}
T {LVT 2 x 4/0.35 (its shortest L), four times the nfet width for the threshold at mid-supply} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1700 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l98 lab=AMBN}
C {lab_pin.sym} 580 1700 0 0 {name=l99 lab=AMPN}
C {lab_pin.sym} 620 1730 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 620 1700 0 1 {name=l101 lab=VSS}
T {second stage, the same unit, so that the front's stages share one threshold} 640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=R8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 1 {name=l102 lab=AMBN}
C {lab_pin.sym} 600 1130 0 1 {name=l103 lab=AMPN}
C {lab_pin.sym} 580 1100 0 0 {name=l104 lab=VSS}
T {the same feedback} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1400 0 0 {name=M19 L=0.35 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l105 lab=VDDC}
C {lab_pin.sym} 880 1400 0 0 {name=l106 lab=AMBN}
C {lab_pin.sym} 920 1430 0 1 {name=l107 lab=AMCN}
C {lab_pin.sym} 920 1400 0 1 {name=l108 lab=VDD}
T {LVT 2 x 4/0.35 (its shortest L), four times the nfet width for the threshold at mid-supply} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1700 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l109 lab=AMCN}
C {lab_pin.sym} 880 1700 0 0 {name=l110 lab=AMBN}
C {lab_pin.sym} 920 1730 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 1700 0 1 {name=l112 lab=VSS}
T {third stage, the same unit} 940 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1100 0 0 {name=R9 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1070 0 1 {name=l113 lab=AMCN}
C {lab_pin.sym} 900 1130 0 1 {name=l114 lab=AMBN}
C {lab_pin.sym} 880 1100 0 0 {name=l115 lab=VSS}
T {the same feedback} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1400 0 0 {name=M21 L=0.35 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l116 lab=VDDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l117 lab=AMCN}
C {lab_pin.sym} 1220 1430 0 1 {name=l118 lab=AMDN}
C {lab_pin.sym} 1220 1400 0 1 {name=l119 lab=VDD}
T {LVT 3 x 4/0.35, the same ratio} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1700 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l120 lab=AMDN}
C {lab_pin.sym} 1180 1700 0 0 {name=l121 lab=AMCN}
C {lab_pin.sym} 1220 1730 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1220 1700 0 1 {name=l123 lab=VSS}
T {fourth stage, half as wide again, to drive the AC coupling cap and the pre-driver's gate} 1240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=R10 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1070 0 1 {name=l124 lab=AMDN}
C {lab_pin.sym} 1200 1130 0 1 {name=l125 lab=AMCN}
C {lab_pin.sym} 1180 1100 0 0 {name=l126 lab=VSS}
T {the same feedback} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1100 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1070 0 1 {name=l127 lab=AMDN}
C {lab_pin.sym} 1500 1130 0 1 {name=l128 lab=ACN}
T {200 fF into the pre-driver's own threshold, which differs from the LVT front's} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=M23 L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l129 lab=VDD3}
C {lab_pin.sym} 1480 1400 0 0 {name=l130 lab=ACN}
C {lab_pin.sym} 1520 1430 0 1 {name=l131 lab=LIMN}
C {lab_pin.sym} 1520 1400 0 1 {name=l132 lab=VDD}
T {pre-driver, standard 4 x 4/0.15: it switches rail to rail, where L 0.15 gives about half the gate capacitance of the LVT pfet for the current} 1540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1700 0 0 {name=M24 L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 1 {name=l133 lab=LIMN}
C {lab_pin.sym} 1480 1700 0 0 {name=l134 lab=ACN}
C {lab_pin.sym} 1520 1730 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1700 0 1 {name=l136 lab=VSS}
T {LVT 2 x 2/0.15, sized with the pfet for its threshold} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1100 0 0 {name=R11 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1070 0 1 {name=l137 lab=LIMN}
C {lab_pin.sym} 1800 1130 0 1 {name=l138 lab=ACN}
C {lab_pin.sym} 1780 1100 0 0 {name=l139 lab=VSS}
T {self-bias of the pre-driver through the AC coupling} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=M25 L=0.15 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l140 lab=VDD3}
C {lab_pin.sym} 2080 1400 0 0 {name=l141 lab=LIMN}
C {lab_pin.sym} 2120 1430 0 1 {name=l142 lab=DRVN}
C {lab_pin.sym} 2120 1400 0 1 {name=l143 lab=VDD}
T {driver, standard 8 x 4/0.15, charges the coupling cap and the gate node in about 100 ps at tt within the supply row} 2140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1700 0 0 {name=M26 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 1 {name=l144 lab=DRVN}
C {lab_pin.sym} 2080 1700 0 0 {name=l145 lab=LIMN}
C {lab_pin.sym} 2120 1730 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 2120 1700 0 1 {name=l147 lab=VSS}
T {standard 4 x 2/0.15, no footer: its input is held at VSS while the buffer is off} 2140 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1400 0 0 {name=C6 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 1 {name=l148 lab=LON_G}
C {lab_pin.sym} 2400 1430 0 1 {name=l149 lab=DRVN}
T {230 fF, the divider with the gate node sets the gate LO at about 0.4 V peak a side} 2440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1700 0 0 {name=M27 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 1 {name=l150 lab=DRVN}
C {lab_pin.sym} 2380 1700 0 0 {name=l151 lab=BUFENB}
C {lab_pin.sym} 2420 1730 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 2420 1700 0 1 {name=l153 lab=VSS}
T {holds the driver output and the coupling cap at VSS while off; at about 7 kohm (L 4) it hardly loads the quad gates} 2440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1700 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1670 0 1 {name=l154 lab=LIMN}
C {lab_pin.sym} 2680 1700 0 0 {name=l155 lab=BUFENB}
C {lab_pin.sym} 2720 1730 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 2720 1700 0 1 {name=l157 lab=VSS}
T {holds the driver input at VSS while off, so that the driver stays off while the direct LO swings its output} 2740 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=M29 L=0.35 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l159 lab=BUFENB}
C {lab_pin.sym} 20 2630 0 1 {name=l160 lab=VDDA}
C {lab_pin.sym} 20 2600 0 1 {name=l161 lab=VDD}
T {header of the first stages of both sides, its own rail, so that no other stage's current reaches it; 4 x 4/0.35 standard, L 0.35 for the off leakage} 40 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2600 0 0 {name=M30 L=0.35 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 280 2600 0 0 {name=l163 lab=BUFENB}
C {lab_pin.sym} 320 2630 0 1 {name=l164 lab=VDDB}
C {lab_pin.sym} 320 2600 0 1 {name=l165 lab=VDD}
T {header of the second stages} 340 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2600 0 0 {name=M31 L=0.35 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 580 2600 0 0 {name=l167 lab=BUFENB}
C {lab_pin.sym} 620 2630 0 1 {name=l168 lab=VDDC}
C {lab_pin.sym} 620 2600 0 1 {name=l169 lab=VDD}
T {header of the third stages} 640 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2600 0 0 {name=M32 L=0.35 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 880 2600 0 0 {name=l171 lab=BUFENB}
C {lab_pin.sym} 920 2630 0 1 {name=l172 lab=VDDD}
C {lab_pin.sym} 920 2600 0 1 {name=l173 lab=VDD}
T {header of the fourth stages, one finger more for their larger current} 940 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=M33 L=0.35 W=4 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 1180 2600 0 0 {name=l175 lab=DRVENB}
C {lab_pin.sym} 1220 2630 0 1 {name=l176 lab=VDD3}
C {lab_pin.sym} 1220 2600 0 1 {name=l177 lab=VDD}
T {header of both pre-drivers and drivers, 64 x 4/0.35; no footer} 1240 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2600 0 0 {name=M34 L=5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1480 2600 0 0 {name=l179 lab=VDD3}
C {lab_pin.sym} 1520 2630 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 1520 2600 0 1 {name=l181 lab=VSS}
T {about 0.4 pF of decoupling on the drivers' rail} 1540 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=M35 L=5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 1780 2600 0 0 {name=l183 lab=BUFENB}
C {lab_pin.sym} 1820 2630 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1820 2600 0 1 {name=l185 lab=VDD}
T {about 0.45 pF from the header gate net to VDD, which holds it at AC ground against the rails' ripple} 1840 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=M44 L=5 W=5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l218 lab=BUFENB}
C {lab_pin.sym} 2080 2600 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 2120 2630 0 1 {name=l220 lab=BUFENB}
C {lab_pin.sym} 2120 2600 0 1 {name=l221 lab=VSS}
T {about 0.6 pF more from BUFENB to VDD, its channel on BUFENB, which is low while the buffer runs; with the first 0.45 pF alone the front's headers} 2140 2540 0 0 0.2 0.2 {}
T {carried a common-mode ring at ss, -40 C and 1.98 V from one stage's rail through their shared gate to another's} 2140 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=M36 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l187 lab=EN}
C {lab_pin.sym} 20 3030 0 1 {name=l188 lab=BUFENB}
C {lab_pin.sym} 20 3000 0 1 {name=l189 lab=VDD}
T {BUFENB is low only with EN and LOBUF high; L 0.35 for leakage} 40 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3000 0 0 {name=M37 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 280 3000 0 0 {name=l191 lab=LOBUF}
C {lab_pin.sym} 320 3030 0 1 {name=l192 lab=BUFENB}
C {lab_pin.sym} 320 3000 0 1 {name=l193 lab=VDD}
T {BUFENB is low only with EN and LOBUF high; L 0.35 for leakage} 340 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=M38 L=0.35 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l194 lab=BUFENB}
C {lab_pin.sym} 580 3000 0 0 {name=l195 lab=EN}
C {lab_pin.sym} 620 3030 0 1 {name=l196 lab=ENABLE_STACK}
C {lab_pin.sym} 620 3000 0 1 {name=l197 lab=VSS}
T {series pair pulls the header gates low} 640 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3000 0 0 {name=M39 L=0.35 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=l198 lab=ENABLE_STACK}
C {lab_pin.sym} 880 3000 0 0 {name=l199 lab=LOBUF}
C {lab_pin.sym} 920 3030 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 920 3000 0 1 {name=l201 lab=VSS}
T {series pair pulls the header gates low} 940 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=M40 L=0.35 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1180 3000 0 0 {name=l203 lab=BUFENB}
C {lab_pin.sym} 1220 3030 0 1 {name=l204 lab=BUFEN}
C {lab_pin.sym} 1220 3000 0 1 {name=l205 lab=VDD}
T {BUFEN, the drivers' header gate's inverter input; L 0.35 for leakage} 1240 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3000 0 0 {name=M41 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l206 lab=BUFEN}
C {lab_pin.sym} 1480 3000 0 0 {name=l207 lab=BUFENB}
C {lab_pin.sym} 1520 3030 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 1520 3000 0 1 {name=l209 lab=VSS}
T {BUFEN; L 0.35 for leakage} 1540 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3000 0 0 {name=M42 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 1780 3000 0 0 {name=l211 lab=BUFEN}
C {lab_pin.sym} 1820 3030 0 1 {name=l212 lab=DRVENB}
C {lab_pin.sym} 1820 3000 0 1 {name=l213 lab=VDD}
T {DRVENB, the drivers' header gate, a net of its own; L 0.35 for leakage} 1840 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3000 0 0 {name=M43 L=0.35 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l214 lab=DRVENB}
C {lab_pin.sym} 2080 3000 0 0 {name=l215 lab=BUFEN}
C {lab_pin.sym} 2120 3030 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 2120 3000 0 1 {name=l217 lab=VSS}
T {DRVENB pulled low with BUFEN high} 2140 2940 0 0 0.2 0.2 {}
