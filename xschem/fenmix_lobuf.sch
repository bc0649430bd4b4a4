v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fenmix LO buffer} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=LOBP}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=LOBN}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=LOBUF}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=EN}
C {opin.sym} -400 -80 0 0 {name=p7 lab=LOP_G}
C {opin.sym} -400 -60 0 0 {name=p8 lab=LON_G}
T {Each chain inverts three times, so the LOBP chain drives LON_G and LOP_G follows LOBP as on the direct LO path.} -400 40 0 0 0.2 0.2 {}
T {Design value of the gate LO: 0.84 V peak of LOP_G less LON_G, (max - min) / 2 over a record. With this cell extracted in the schematic mixer,} -400 70 0 0 0.2 0.2 {}
T {30 fF of wiring on each gate and 30 fF for the off direct path it reads 0.95, 0.70 and 0.88 V at tt, slow and fast (1.01, 0.94 and 0.97 V on the schematic).} -400 90 0 0 0.2 0.2 {}
T {With EN or LOBUF low every header and footer is off, the driver outputs are held at VSS and no LVT device is across the supply.} -400 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=0.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=LOBP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=LOBN}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {102 ohm across the pins (90 to 114 ohm over the corners), 71 mV peak a side from -10 dBm; L 0.52 because Magic refuses the 0.5 unit (P+ poly.1a)} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l4 lab=INP}
C {lab_pin.sym} 0 430 0 1 {name=l5 lab=LOBP}
T {295 fF, keeps 90% of the pin swing at the first gate (64 of 71 mV at tt)} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 100 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 70 0 1 {name=l6 lab=AMPP}
C {lab_pin.sym} 260 130 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 240 100 0 0 {name=l8 lab=VSS}
T {21 kohm feedback holds input and output at the threshold, settled 7 to 10 ns after EN} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 700 0 0 {name=M1 L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 670 0 1 {name=l9 lab=AMPP}
C {lab_pin.sym} 240 700 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 280 730 0 1 {name=l11 lab=VSS12}
C {lab_pin.sym} 280 700 0 1 {name=l12 lab=VSS}
T {first stage, 2 fingers of 2/0.15 LVT, gain about 2 at 1.8 GHz at slow into the limiting stage} 300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=M2 L=0.35 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l13 lab=VDD12}
C {lab_pin.sym} 240 400 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 280 430 0 1 {name=l15 lab=AMPP}
C {lab_pin.sym} 280 400 0 1 {name=l16 lab=VDD}
T {4 fingers of 4/0.35 LVT (its shortest L), four times the nfet width for equal pull-up and pull-down} 300 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 100 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 70 0 1 {name=l17 lab=LIMP}
C {lab_pin.sym} 560 130 0 1 {name=l18 lab=AMPP}
C {lab_pin.sym} 540 100 0 0 {name=l19 lab=VSS}
T {holds the limiting stage at its own threshold; without it a 15% width skew left one side a quarter of its swing at slow} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 700 0 0 {name=M5 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 670 0 1 {name=l20 lab=LIMP}
C {lab_pin.sym} 540 700 0 0 {name=l21 lab=AMPP}
C {lab_pin.sym} 580 730 0 1 {name=l22 lab=VSS12}
C {lab_pin.sym} 580 700 0 1 {name=l23 lab=VSS}
T {limiting stage, twice the first stage, drives the driver's input} 600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 400 0 0 {name=M6 L=0.35 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l24 lab=VDD12}
C {lab_pin.sym} 540 400 0 0 {name=l25 lab=AMPP}
C {lab_pin.sym} 580 430 0 1 {name=l26 lab=LIMP}
C {lab_pin.sym} 580 400 0 1 {name=l27 lab=VDD}
T {same ratio and finger as the first stage, so both share one threshold} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 700 0 0 {name=M9 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 670 0 1 {name=l28 lab=DRVP}
C {lab_pin.sym} 840 700 0 0 {name=l29 lab=LIMP}
C {lab_pin.sym} 880 730 0 1 {name=l30 lab=VSS3}
C {lab_pin.sym} 880 700 0 1 {name=l31 lab=VSS}
T {driver, 4 fingers of 2/0.15 LVT; a larger driver loads the limiting stage and lowers the gate swing at slow} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 400 0 0 {name=M10 L=0.35 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 370 0 1 {name=l32 lab=VDD3}
C {lab_pin.sym} 840 400 0 0 {name=l33 lab=LIMP}
C {lab_pin.sym} 880 430 0 1 {name=l34 lab=DRVP}
C {lab_pin.sym} 880 400 0 1 {name=l35 lab=VDD}
T {8 fingers of 4/0.35 LVT, sized at slow with the nfet} 900 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 700 0 0 {name=M13 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 670 0 1 {name=l36 lab=DRVP}
C {lab_pin.sym} 1140 700 0 0 {name=l37 lab=BUFENB}
C {lab_pin.sym} 1180 730 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1180 700 0 1 {name=l39 lab=VSS}
T {holds the driver output at VSS with LOBUF low, and at about 7 kohm (L 4) hardly loads the quad gates through the coupling cap} 1200 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 400 0 0 {name=C3 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 370 0 1 {name=l40 lab=LON_G}
C {lab_pin.sym} 1160 430 0 1 {name=l41 lab=DRVP}
T {271 fF, about the gate node's own capacitance (quad gates, gate resistor, off direct path, wiring)} 1200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 70 0 1 {name=l120 lab=LIMP}
C {lab_pin.sym} 1140 100 0 0 {name=l121 lab=BUFENB}
C {lab_pin.sym} 1180 130 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1180 100 0 1 {name=l123 lab=VSS}
T {holds the driver input at VSS with LOBUF low, so that the} 1200 20 0 0 0.2 0.2 {}
T {LVT nfet stays off while the direct LO pulls DRVP below VSS} 1200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l42 lab=INN}
C {lab_pin.sym} 0 1330 0 1 {name=l43 lab=LOBN}
T {295 fF, keeps 90% of the pin swing at the first gate (64 of 71 mV at tt)} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1000 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 970 0 1 {name=l44 lab=AMPN}
C {lab_pin.sym} 260 1030 0 1 {name=l45 lab=INN}
C {lab_pin.sym} 240 1000 0 0 {name=l46 lab=VSS}
T {21 kohm feedback holds input and output at the threshold, settled 7 to 10 ns after EN} 300 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1600 0 0 {name=M3 L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l47 lab=AMPN}
C {lab_pin.sym} 240 1600 0 0 {name=l48 lab=INN}
C {lab_pin.sym} 280 1630 0 1 {name=l49 lab=VSS12}
C {lab_pin.sym} 280 1600 0 1 {name=l50 lab=VSS}
T {first stage, 2 fingers of 2/0.15 LVT, gain about 2 at 1.8 GHz at slow into the limiting stage} 300 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1300 0 0 {name=M4 L=0.35 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1270 0 1 {name=l51 lab=VDD12}
C {lab_pin.sym} 240 1300 0 0 {name=l52 lab=INN}
C {lab_pin.sym} 280 1330 0 1 {name=l53 lab=AMPN}
C {lab_pin.sym} 280 1300 0 1 {name=l54 lab=VDD}
T {4 fingers of 4/0.35 LVT (its shortest L), four times the nfet width for equal pull-up and pull-down} 300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1000 0 0 {name=R5 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 970 0 1 {name=l55 lab=LIMN}
C {lab_pin.sym} 560 1030 0 1 {name=l56 lab=AMPN}
C {lab_pin.sym} 540 1000 0 0 {name=l57 lab=VSS}
T {holds the limiting stage at its own threshold; without it a 15% width skew left one side a quarter of its swing at slow} 600 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1600 0 0 {name=M7 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1570 0 1 {name=l58 lab=LIMN}
C {lab_pin.sym} 540 1600 0 0 {name=l59 lab=AMPN}
C {lab_pin.sym} 580 1630 0 1 {name=l60 lab=VSS12}
C {lab_pin.sym} 580 1600 0 1 {name=l61 lab=VSS}
T {limiting stage, twice the first stage, drives the driver's input} 600 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1300 0 0 {name=M8 L=0.35 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1270 0 1 {name=l62 lab=VDD12}
C {lab_pin.sym} 540 1300 0 0 {name=l63 lab=AMPN}
C {lab_pin.sym} 580 1330 0 1 {name=l64 lab=LIMN}
C {lab_pin.sym} 580 1300 0 1 {name=l65 lab=VDD}
T {same ratio and finger as the first stage, so both share one threshold} 600 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1600 0 0 {name=M11 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1570 0 1 {name=l66 lab=DRVN}
C {lab_pin.sym} 840 1600 0 0 {name=l67 lab=LIMN}
C {lab_pin.sym} 880 1630 0 1 {name=l68 lab=VSS3}
C {lab_pin.sym} 880 1600 0 1 {name=l69 lab=VSS}
T {driver, 4 fingers of 2/0.15 LVT; a larger driver loads the limiting stage and lowers the gate swing at slow} 900 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1300 0 0 {name=M12 L=0.35 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1270 0 1 {name=l70 lab=VDD3}
C {lab_pin.sym} 840 1300 0 0 {name=l71 lab=LIMN}
C {lab_pin.sym} 880 1330 0 1 {name=l72 lab=DRVN}
C {lab_pin.sym} 880 1300 0 1 {name=l73 lab=VDD}
T {8 fingers of 4/0.35 LVT, sized at slow with the nfet} 900 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1600 0 0 {name=M14 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 1 {name=l74 lab=DRVN}
C {lab_pin.sym} 1140 1600 0 0 {name=l75 lab=BUFENB}
C {lab_pin.sym} 1180 1630 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1180 1600 0 1 {name=l77 lab=VSS}
T {holds the driver output at VSS with LOBUF low, and at about 7 kohm (L 4) hardly loads the quad gates through the coupling cap} 1200 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1300 0 0 {name=C4 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 1270 0 1 {name=l78 lab=LOP_G}
C {lab_pin.sym} 1160 1330 0 1 {name=l79 lab=DRVN}
T {271 fF, about the gate node's own capacitance (quad gates, gate resistor, off direct path, wiring)} 1200 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1000 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 970 0 1 {name=l124 lab=LIMN}
C {lab_pin.sym} 1140 1000 0 0 {name=l125 lab=BUFENB}
C {lab_pin.sym} 1180 1030 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1180 1000 0 1 {name=l127 lab=VSS}
T {holds the driver input at VSS with LOBUF low, so that the} 1200 920 0 0 0.2 0.2 {}
T {LVT nfet stays off while the direct LO pulls DRVN below VSS} 1200 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M15 L=0.35 W=4 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l81 lab=BUFENB}
C {lab_pin.sym} 1520 130 0 1 {name=l82 lab=VDD12}
C {lab_pin.sym} 1520 100 0 1 {name=l83 lab=VDD}
T {header of the first and limiting stages of both sides; one rail keeps their thresholds together, and half as many fingers gave 16% less gate swing at slow} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M16 L=0.35 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l84 lab=VSS12}
C {lab_pin.sym} 1780 100 0 0 {name=l85 lab=BUFEN}
C {lab_pin.sym} 1820 130 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l87 lab=VSS}
T {footer of the first and limiting stages of both sides} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M17 L=0.35 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l89 lab=BUFENB}
C {lab_pin.sym} 1520 430 0 1 {name=l90 lab=VDD3}
C {lab_pin.sym} 1520 400 0 1 {name=l91 lab=VDD}
T {header of both drivers, 0.12 V dip on an edge at tt} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M18 L=0.35 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l92 lab=VSS3}
C {lab_pin.sym} 1780 400 0 0 {name=l93 lab=BUFEN}
C {lab_pin.sym} 1820 430 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l95 lab=VSS}
T {footer of both drivers, 0.1 V rise on an edge at tt} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=M19 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1480 1100 0 0 {name=l97 lab=EN}
C {lab_pin.sym} 1520 1130 0 1 {name=l98 lab=BUFENB}
C {lab_pin.sym} 1520 1100 0 1 {name=l99 lab=VDD}
T {BUFENB is low only with EN and LOBUF high; L 0.35 for leakage} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=M20 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 1780 1100 0 0 {name=l101 lab=LOBUF}
C {lab_pin.sym} 1820 1130 0 1 {name=l102 lab=BUFENB}
C {lab_pin.sym} 1820 1100 0 1 {name=l103 lab=VDD}
T {BUFENB is low only with EN and LOBUF high; L 0.35 for leakage} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=M21 L=0.35 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l104 lab=BUFENB}
C {lab_pin.sym} 1480 1400 0 0 {name=l105 lab=EN}
C {lab_pin.sym} 1520 1430 0 1 {name=l106 lab=ENABLE_STACK}
C {lab_pin.sym} 1520 1400 0 1 {name=l107 lab=VSS}
T {series pair pulls the header gates low, BUFEN at 90% 2.5 ns after EN at tt} 1540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=M22 L=0.35 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l108 lab=ENABLE_STACK}
C {lab_pin.sym} 1780 1400 0 0 {name=l109 lab=LOBUF}
C {lab_pin.sym} 1820 1430 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1820 1400 0 1 {name=l111 lab=VSS}
T {series pair pulls the header gates low, BUFEN at 90% 2.5 ns after EN at tt} 1840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=M23 L=0.35 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1480 1700 0 0 {name=l113 lab=BUFENB}
C {lab_pin.sym} 1520 1730 0 1 {name=l114 lab=BUFEN}
C {lab_pin.sym} 1520 1700 0 1 {name=l115 lab=VDD}
T {BUFEN to the footers; L 0.35 for leakage} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=M24 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l116 lab=BUFEN}
C {lab_pin.sym} 1780 1700 0 0 {name=l117 lab=BUFENB}
C {lab_pin.sym} 1820 1730 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1820 1700 0 1 {name=l119 lab=VSS}
T {BUFEN to the footers; L 0.35 for leakage} 1840 1640 0 0 0.2 0.2 {}
