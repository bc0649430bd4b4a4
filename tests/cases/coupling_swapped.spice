* Coupling cases: the known cm extraction with LOP and LON swapped
.subckt fenmix_cm VDD VSS RFP RFN LON LOP RFP_G RFN_G LOP_G LON_G ICM EN ENB
X1 RFP_G RFP sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X2 RFN_G RFN sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X3 LOP_G LON sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X4 LON_G LOP sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
C0 RFP LON 2.0f
C1 RFN LOP 2.0f
C2 RFP LOP 0.5f
C3 RFP_G LOP_G 1.1e-15
C4 LON_G RFN_G
+ 1.1e-15
C5 RFP VSS 40f
C6 LON rf_cm 0.3f
.ends
