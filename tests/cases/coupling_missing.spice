* Coupling cases: a cm extraction that lacks LON_G
.subckt fenmix_cm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G ICM EN ENB
X1 RFP_G RFP sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X2 RFN_G RFN sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X3 LOP_G LOP sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
C0 RFP LOP 2.0f
C1 RFN LON 2.0f
C2 RFP LON 0.5f
C3 RFP_G LOP_G 1.1e-15
C5 RFP VSS 40f
C6 LOP rf_cm 0.3f
.ends
