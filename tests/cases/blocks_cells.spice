* Fenmix block test cells: a flat macro and the schematic fenmix_gm
.subckt fenmix VDD VSS RFP RFN LOP LON IREF EN IFP IFN DEGP DEGN TAIL LOBP LOBN LOBUF IFW
X0 xcore_dp rfp_g xcore_xgm_sp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 outp lop_g xcore_dp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X2 net_138_415_61_375 VDD VSS sky130_fd_pr__res_high_po w=5.73 l=11.3
X3 xbias_pg xbias_nref VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 rfp_g xcm_rf_cm VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
X5 xbuffer_drainp outp IFP IFP sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X6 lop_g xcm_lop_plate sky130_fd_pr__cap_mim_m3_1 l=22.2 w=20.8
X7 lon_g xcm_lon_plate sky130_fd_pr__cap_mim_m3_1 l=22.2 w=20.8
X8 xlobuf_inp LOBP sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X9 xlobuf_inn LOBN sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X10 xlobuf_ampp xlobuf_inp xlobuf_vss1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X11 xlobuf_ampn xlobuf_inn xlobuf_vss1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X12 xlobuf_ambp xlobuf_ampp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X13 xlobuf_amcp xlobuf_ambp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X14 xlobuf_amdp xlobuf_amcp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X15 xlobuf_limp xlobuf_acp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X16 xlobuf_drvp xlobuf_limp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X17 xlobuf_ambn xlobuf_ampn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X18 xlobuf_amcn xlobuf_ambn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X19 xlobuf_amdn xlobuf_amcn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X20 xlobuf_limn xlobuf_acn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X21 xlobuf_drvn xlobuf_limn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X22 xlobuf_acp xlobuf_amdp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X23 xlobuf_acn xlobuf_amdn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 xcore_dp xcore_xgm_sp 2e-14
Cw1 xcore_dp VSS 7.0e-15
Cw2 outp xcore_dp 8f
Cw3 outp VDD 7.5e-14
Cw4 outp net_138_415_61_375 3e-16
Cw5 xcore_dn rfp_g 4e-17
Cw6 xcore_dn xcore_xgm_sn 2.1e-14
Cw7 outn pb_load
+ 5.4e-14
Cw8 xcore_xgm_sp xcore_xgm_sn 9e-15
Cw9 net_138_415_61_375 net_144_625_61_375 3.8e-15
Cw10 lop_g outn 2.6e-15
Cw11 xcore_dn xcore_dp 1e-15
Cw12 rfp_g lop_g 1.1e-15
Cw13 rfn_g VSS 2e-15
Cw20 RFP rfp_g 1.81e-13
Cw21 xcm_rf_cm VSS 5e-15
Cw22 RFP LOP 2e-15
Cw23 icm EN 4e-16
Cw24 lon_g LON 2e-16
Cw30 xbias_nref VSS 3.1e-15
Cw31 xbias_pg VDD 1.2e-15
Cw40 outp xbuffer_drainp 4.4f
Cw41 IFP VSS
+ 2.2e-14
Cw42 outn nb_buf 7e-16
Cw50 xcm_lo_cm xcore_dp 2e-16
Cw51 xbias_pg outp 6e-16
Cw52 RFN IFN 1e-16
Cw60 RFN LOBN 0.5f
.ends fenmix

* fenmix_gm
.subckt fenmix_gm VSS RFP_G RFN_G DP DN DEGP DEGN TAIL NB_TAIL
XM1 DP RFP_G SP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150 nf=30
XM2 DN RFN_G SN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150
+ nf=30
XR1 DEGP SP VSS sky130_fd_pr__res_high_po w=5.73 l=2.2 mult=5 m=5
XR2 DEGN SN VSS sky130_fd_pr__res_high_po w=5.73 l=2.2 mult=5 m=5
.ends fenmix_gm
