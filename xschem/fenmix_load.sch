v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fenmix loads} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=PB_LOAD}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=IFW}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {end dummy, both ends at VSS so it carries no current} 20 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {unit 5.73 x 11.3 um, 713 ohm at tt and 788 ohm at slow, two in series by two in parallel, for a 0.47 V drop at slow with a third of the current injected} 220 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 200 30 0 1 {name=l5 lab=OUTP_A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {unit as R1, own instance so that head mismatch averages} 420 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=OUTP_A}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=OUTP}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {unit as R1, own instance so that head mismatch averages} 620 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 600 30 0 1 {name=l11 lab=OUTN_A}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R4 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {unit as R1, own instance so that head mismatch averages} 820 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=OUTN_A}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R5 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {unit as R1, own instance so that head mismatch averages} 1020 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1000 30 0 1 {name=l17 lab=OUTP_B}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R6 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {unit as R1, own instance so that head mismatch averages} 1220 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l19 lab=OUTP_B}
C {lab_pin.sym} 1200 30 0 1 {name=l20 lab=OUTP}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R7 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {unit as R1, own instance so that head mismatch averages} 1420 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1400 30 0 1 {name=l23 lab=OUTN_B}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R8 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {unit as R1, own instance so that head mismatch averages} 1620 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 1 {name=l25 lab=OUTN_B}
C {lab_pin.sym} 1600 30 0 1 {name=l26 lab=OUTN}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RD2 W=5.73 L=11.3 model=res_high_po spiceprefix=X mult=1}
T {end dummy, both ends at VSS so it carries no current} 1820 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1800 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.21 pF, which with the injector drain cuts the ripple at twice the LO into the follower; switched out with IFW high for the wide IF} 220 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 270 0 1 {name=l40 lab=OUTP}
C {lab_pin.sym} 200 330 0 1 {name=l41 lab=FILTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {as C1} 420 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 270 0 1 {name=l42 lab=OUTN}
C {lab_pin.sym} 400 330 0 1 {name=l43 lab=FILTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M1 L=0.7 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {injector, ten units of 6 x 10 um at L 0.7, 0.32 mA at tt, gm/Id 11 to 16 per volt; LVT so that its diode leaves the feed room at ss and -40 C, W 600 so that its drain loads OUTP less, L 0.7 for output resistance} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l44 lab=INJP}
C {lab_pin.sym} 780 300 0 0 {name=l45 lab=PB_LOAD}
C {lab_pin.sym} 820 330 0 1 {name=l46 lab=OUTP}
C {lab_pin.sym} 820 300 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 300 0 0 {name=M2 L=0.7 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M1, interdigitated with it} 1140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 270 0 1 {name=l48 lab=INJN}
C {lab_pin.sym} 1080 300 0 0 {name=l49 lab=PB_LOAD}
C {lab_pin.sym} 1120 330 0 1 {name=l50 lab=OUTN}
C {lab_pin.sym} 1120 300 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 800 520 0 0 {name=RI1[9:0] W=1.41 L=12.1 model=res_high_po spiceprefix=X mult=1}
T {source degeneration, ten separate 1.41 x 12.1 um units so that each draws its own mismatch, about 0.1 V at tt: enough to halve the injector's noise, short enough to leave 0.18 V of Vsd above Vdsat at ff, 85 C, where less margin cost IIP3} 820 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 490 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 800 550 0 1 {name=l53 lab=INJP}
C {lab_pin.sym} 780 520 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 520 0 0 {name=RI2[9:0] W=1.41 L=12.1 model=res_high_po spiceprefix=X mult=1}
T {same as RI1} 1120 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 490 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1100 550 0 1 {name=l56 lab=INJN}
C {lab_pin.sym} 1080 520 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {filter switch, about 30 ohm at slow against the cap's 210 ohm at twice the LO; with IFW high its 10 fF of drain junction stays in series with the cap} 240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 1 {name=l58 lab=FILTP}
C {lab_pin.sym} 180 600 0 0 {name=l59 lab=IFWB}
C {lab_pin.sym} 220 630 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M4 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M3} 440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l62 lab=FILTN}
C {lab_pin.sym} 380 600 0 0 {name=l63 lab=IFWB}
C {lab_pin.sym} 420 630 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M5 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IFW inverter for the filter switches, L 0.35 because an off pfet of L 0.15 leaks about 0.1 uA at fast} 640 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l67 lab=IFW}
C {lab_pin.sym} 620 830 0 1 {name=l68 lab=IFWB}
C {lab_pin.sym} 620 800 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M5} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 970 0 1 {name=l70 lab=IFWB}
C {lab_pin.sym} 580 1000 0 0 {name=l71 lab=IFW}
C {lab_pin.sym} 620 1030 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l73 lab=VSS}
