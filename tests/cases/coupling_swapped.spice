* Coupling cases: the known macro with every LO net swapped, P for N
.subckt fenmix VDD VSS RFP RFN LOP LON IREF EN IFP IFN DEGP DEGN TAIL LOBP LOBN LOBUF
X1 rfp_g RFP sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X2 rfn_g RFN sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X3 lon_g xcm_lon_plate sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X4 lop_g xcm_lop_plate sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X5 xcore_dp rfp_g xcore_xgm_sp VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X6 xcm_lop_plate xcm_direct_on LOP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X7 xcm_lon_plate xcm_direct_on LON VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X10 xlobuf_inp LOBP sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X11 xlobuf_inn LOBN sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X12 xlobuf_ampp xlobuf_inp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X13 xlobuf_ambp xlobuf_ampp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X14 xlobuf_amcp xlobuf_ambp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X15 xlobuf_amdp xlobuf_amcp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X16 xlobuf_limp xlobuf_acp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X17 xlobuf_drvp xlobuf_limp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X18 xlobuf_ampn xlobuf_inn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X19 xlobuf_ambn xlobuf_ampn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X20 xlobuf_amcn xlobuf_ambn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X21 xlobuf_amdn xlobuf_amcn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X22 xlobuf_limn xlobuf_acn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X23 xlobuf_drvn xlobuf_limn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X24 xlobuf_acp xlobuf_amdp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X25 xlobuf_acn xlobuf_amdn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 RFP LON 2.0f
C1 RFN LOP 2.0f
C2 RFP LOP 0.5f
C3 rfp_g lon_g 1.1e-15
C4 lop_g rfn_g
+ 1.1e-15
C5 RFP VSS 40f
C6 LON xcm_rf_cm 0.3f
C7 xcore_xgm_sp lon_g 0.4f
C8 DEGN LON 0.2f
C9 xcore_dp lon_g 3f
C10 RFN xcm_lon_plate 0.3f
C11 xcm_direct_on xcm_lop_plate 1f
C12 RFP LOBN 0.4f
C13 RFN xlobuf_drvn 0.2f
.ends fenmix
