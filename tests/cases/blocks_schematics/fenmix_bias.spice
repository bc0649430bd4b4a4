* Fenmix bias, a cut-down schematic for the view tests
.subckt fenmix_bias VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM PB_LOAD
XM4 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XM5 PG NREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=10
.ends
