* Fenmix common modes, a cut-down schematic for the view tests
.subckt fenmix_cm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G LON_G ICM EN ENB LOBUF
XR1 RFP_G RF_CM VSS sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1
XR3 LOP_G LO_CM VSS sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1
.ends
