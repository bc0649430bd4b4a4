* Cell netlist with the drawn core flat and the other leaves as schematics

.subckt fenmix_bias VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM PB_LOAD
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 NB_TAIL NB_TAIL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1
.ends

.subckt fenmix_cm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G LON_G ICM EN ENB LOBUF
XR1 RFP RFP_G VSS sky130_fd_pr__res_high_po W=1 L=1
XR2 LOP LOP_G VSS sky130_fd_pr__res_high_po W=1 L=1
.ends

.subckt fenmix_core VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL PB_LOAD IFW
X0 dp RFP_G xgm_sp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 OUTP LOP_G dp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X2 dp LOP_G OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X3 OUTN LON_G dp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
C0 dp VSS 12.4f
.ends

.subckt fenmix_buffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB IFW
XM1 VDD OUTP IFP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
.ends

.subckt fenmix_lobuf VDD VSS LOBP LOBN LOBUF EN LOP_G LON_G
XR1 LOBN LOBP VSS sky130_fd_pr__res_high_po W=5.73 L=0.52
.ends
