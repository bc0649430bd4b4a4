* Follower probe cases: the buffer as a flat extraction, fingers in any order

.subckt fenmix_buffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB
X0 IFN OUTN DRAINN IFN sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.3
X1 IFP OUTP DRAINP IFP sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.3
X2 DRAINP OUTP IFP IFP sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.3
X3 IFP NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X4 DRAINP OUTP IFP IFP sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58
+ w=10 l=0.3
C0 OUTP VSS 1.2f
.ends fenmix_buffer
