* Fenmix block test cells: the macro as its schematic, as signoff sim --schematic gives it
.subckt fenmix VDD VSS RFP RFN LOP LON IREF EN IFP IFN DEGP DEGN TAIL LOBP LOBN LOBUF IFW
xbias VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM PB_LOAD fenmix_bias
xcm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G LON_G ICM EN ENB LOBUF fenmix_cm
xcore VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL PB_LOAD IFW fenmix_core
xbuffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB IFW fenmix_buffer
xlobuf VDD VSS LOBP LOBN LOBUF EN LOP_G LON_G fenmix_lobuf
.ends fenmix

* fenmix_gm
.subckt fenmix_gm VSS RFP_G RFN_G DP DN DEGP DEGN TAIL NB_TAIL
XM1 DP RFP_G SP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150 nf=30
XM2 DN RFN_G SN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150 nf=30
XR1 DEGP SP VSS sky130_fd_pr__res_high_po w=5.73 l=2.2 mult=5 m=5
XR2 DEGN SN VSS sky130_fd_pr__res_high_po w=5.73 l=2.2 mult=5 m=5
.ends fenmix_gm
