* Cell netlist with the whole top level drawn and extracted flat

.subckt fenmix VDD VSS RFP RFN LOP LON IREF EN IFP IFN DEGP DEGN TAIL LOBP LOBN LOBUF IFW
X0 xcore_dp RFP_G xcore_xgm_sp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 OUTP LOP_G xcore_dp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X2 VDD OUTP IFP VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X3 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 xcore_dp VSS 12.4f
C1 LOP_G xcore_dp 0.3f
.ends
