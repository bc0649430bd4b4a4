* Fenmix LO buffer, a cut-down schematic for the view tests
.subckt fenmix_lobuf VDD VSS LOBP LOBN LOBUF EN LOP_G LON_G
XR1 LOBN LOBP VSS sky130_fd_pr__res_high_po W=5.73 L=0.52 mult=1 m=1
XC1 INP LOBP sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XC2 INN LOBN sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XM1 AMPP INP VSS1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XM3 AMPN INN VSS1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XM5 LIMP AMPP VSS1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XM7 LIMN AMPN VSS1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XM9 DRVP LIMP VSS3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XM11 DRVN LIMN VSS3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XC3 LON_G DRVP sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5 MF=1 m=1
XC4 LOP_G DRVN sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5 MF=1 m=1
XM16 VSS1 BUFEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1
XM20 VSS3 BUFEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1
XM23 BUFENB EN ENABLE_STACK VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1
XM24 ENABLE_STACK LOBUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1
.ends
