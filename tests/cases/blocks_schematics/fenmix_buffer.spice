* Fenmix buffer, a cut-down schematic for the view tests
.subckt fenmix_buffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB IFW
XM1 DRAINP OUTP IFP IFP sky130_fd_pr__nfet_01v8 L=0.3 W=200 nf=20
XM2 DRAINN OUTN IFN IFN sky130_fd_pr__nfet_01v8 L=0.3 W=200 nf=20
.ends
