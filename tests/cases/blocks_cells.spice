* Fenmix block test cells
.subckt fenmix_core VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL PB_LOAD
X0 dp RFP_G xgm_sp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 OUTP LOP_G dp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X2 net_n11_385_57_375 VDD VSS sky130_fd_pr__res_high_po w=5.73 l=11.3
Cw0 dp xgm_sp 2e-14
Cw1 dp VSS 7.0e-15
Cw2 OUTP dp 8f
Cw3 OUTP VDD 7.5e-14
Cw4 OUTP net_n11_385_57_375 3e-16
Cw5 dn RFP_G 4e-17
Cw6 dn xgm_sn 2.1e-14
Cw7 OUTN PB_LOAD
+ 5.4e-14
Cw8 xgm_sp xgm_sn 9e-15
Cw9 net_n11_385_57_375 net_n5_175_57_375 3.8e-15
Cw10 LOP_G OUTN 2.6e-15
Cw11 dn dp 1e-15
.ends fenmix_core

* fenmix_gm
.subckt fenmix_gm VSS RFP_G RFN_G DP DN DEGP DEGN TAIL NB_TAIL
XM1 DP RFP_G SP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150 nf=30
XM2 DN RFN_G SN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150
+ nf=30
XR1 DEGP SP VSS sky130_fd_pr__res_high_po w=5.73 l=2.2 mult=5 m=5
XR2 DEGN SN VSS sky130_fd_pr__res_high_po w=5.73 l=2.2 mult=5 m=5
.ends fenmix_gm
