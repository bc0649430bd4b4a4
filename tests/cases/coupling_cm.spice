* Coupling cases: the cm block alone, with known RF-to-LO capacitors on its switched plates
.subckt fenmix_cm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G LON_G ICM EN ENB LOBUF
X1 LOP_G lop_plate sky130_fd_pr__cap_mim_m3_1 l=22.2 w=20.8
X2 LON_G lon_plate sky130_fd_pr__cap_mim_m3_1 l=22.2 w=20.8
X3 lop_plate direct_on LOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 lon_plate direct_on LON VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
C0 RFP lop_plate 1.0f
C1 RFN lon_plate 1.0f
C2 RFP lon_plate 1.0f
C3 RFN lop_plate 1.0f
C4 RFP_G LOP_G 0.5f
C5 RFP LOP 0.2f
C6 LOP lop_plate 11f
C7 RFN direct_on 1f
.ends fenmix_cm
