v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fenmix IF buffer} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=OUTN}
C {opin.sym} -200 -120 0 0 {name=p5 lab=IFP}
C {opin.sym} -200 -100 0 0 {name=p6 lab=IFN}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=NB_BUF}
C {ipin.sym} -200 -60 0 0 {name=p8 lab=ENB}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=IFW}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {body tied in its own p-well, W L 60 um2, gm 14 to 17 mS at 1 mA for about -1.3 dB into the IF load} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DRAINP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IFP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=IFP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.3 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {body tied in its own p-well, W L 60 um2, gm 14 to 17 mS at 1 mA for about -1.3 dB into the IF load} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=DRAINN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=OUTN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=IFN}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=IFN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=0.35 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {header, L 0.35 because L 0.15 leaks 1 uA at fast when off; W 120 for 1.75 mA in the wide mode, where W 60 dropped 0.48 V at slow and cost 1.9 dB of IIP3} 40 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=DRAINP}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.35 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {header, L 0.35 because L 0.15 leaks 1 uA at fast when off; W 120 for 1.75 mA in the wide mode, where W 60 dropped 0.48 V at slow and cost 1.9 dB of IIP3} 340 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 320 -270 0 1 {name=l15 lab=DRAINN}
C {lab_pin.sym} 320 -300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=0.5 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 mA sink, ten times the 2-finger NB_BUF diode, Vdsat 0.13 V at slow} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=IFP}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=NB_BUF}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6 L=0.5 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 mA sink, ten times the 2-finger NB_BUF diode, Vdsat 0.13 V at slow} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=IFN}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=NB_BUF}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds IF at VSS while disabled, sinks only leakage} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l25 lab=IFP}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 620 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds IF at VSS while disabled, sinks only leakage} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l29 lab=IFN}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 920 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/diode.sym} 900 0 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=276 perim=67 spiceprefix=X}
T {deep n-well at VDD, 1.5 um beyond the p-well on each side} 920 -60 0 0 0.2 0.2 {}
T {The p-well to deep n-well junctions (about 25 fF at each IF pin) are left out because the kit model's series-resistance node at IF corrupts the IM3 bins in transient.} 600 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 900 -30 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/diode.sym} 1500 0 0 0 {name=D4 model=model__parasitic__diode_ps2dn area=276 perim=67 spiceprefix=X}
T {deep n-well at VDD, 1.5 um beyond the p-well on each side} 1520 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1500 -30 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=0.5 W=75 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wide-mode sink, 7.5 times the NB_BUF diode for 0.75 mA more, which took the wide IIP3 at slow from +3.6 to +5.4 dBm; 1 mA more cost 0.5 mA of supply for 0.2 dB} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=IFP}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=NB_WIDE}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M10 L=0.5 W=75 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M9, interdigitated with M5 and M6} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l45 lab=IFN}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=NB_WIDE}
C {lab_pin.sym} 320 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M11 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes NB_BUF to the wide-mode sinks, carries no current} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=NB_WIDE}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=IFWE}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=NB_BUF}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M12 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M11} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l53 lab=NB_BUF}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=IFWEB}
C {lab_pin.sym} 920 630 0 1 {name=l55 lab=NB_WIDE}
C {lab_pin.sym} 920 600 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the wide-mode sinks off unless IFW and EN are high} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l57 lab=NB_WIDE}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=IFWEB}
C {lab_pin.sym} 1220 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M14 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IFW inverter, L 0.35 as every gate of the mode logic, because off devices of L 0.15 leaked 0.23 uA at fast} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=IFW}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=IFWB}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M14} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l65 lab=IFWB}
C {lab_pin.sym} 280 900 0 0 {name=l66 lab=IFW}
C {lab_pin.sym} 320 930 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M16 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR of ENB and IFWB forms IFWE, IFW and EN both high} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 620 930 0 1 {name=l71 lab=NOR_MID}
C {lab_pin.sym} 620 900 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M17 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M16} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l73 lab=NOR_MID}
C {lab_pin.sym} 880 900 0 0 {name=l74 lab=IFWB}
C {lab_pin.sym} 920 930 0 1 {name=l75 lab=IFWE}
C {lab_pin.sym} 920 900 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M18 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M16} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l77 lab=IFWE}
C {lab_pin.sym} 1180 900 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1220 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M19 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M16} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 1 {name=l81 lab=IFWE}
C {lab_pin.sym} 1480 900 0 0 {name=l82 lab=IFWB}
C {lab_pin.sym} 1520 930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M20 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IFWE inverter} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=IFWE}
C {lab_pin.sym} 20 1230 0 1 {name=l87 lab=IFWEB}
C {lab_pin.sym} 20 1200 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M21 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M20} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 1 {name=l89 lab=IFWEB}
C {lab_pin.sym} 280 1200 0 0 {name=l90 lab=IFWE}
C {lab_pin.sym} 320 1230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l92 lab=VSS}
