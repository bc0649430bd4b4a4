* Fenmix block test cells: the drawn bias, cm and buffer as flat extractions

.subckt fenmix_bias VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM PB_LOAD
X0 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
Cw0 NREF VSS 3.1e-15
Cw1 PG VDD 1.2e-15
.ends fenmix_bias

.subckt fenmix_cm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G LON_G ICM EN ENB
X0 RFP_G RF_CM VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
Cw0 RFP RFP_G 1.81e-13
.ends fenmix_cm

.subckt fenmix_buffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB
X0 IFP OUTP DRAINP IFP sky130_fd_pr__nfet_01v8 w=10 l=0.3
X1 DRAINP OUTP IFP IFP sky130_fd_pr__nfet_01v8 w=10 l=0.3
Cw0 OUTP DRAINP 4.4f
Cw1 IFP VSS
+ 2.2e-14
.ends fenmix_buffer
