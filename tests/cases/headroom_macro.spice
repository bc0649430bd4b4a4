* Headroom test top level drawn and extracted flat

.subckt fenmix VDD VSS EN OUTP
X0 xbias_enb EN VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 xcore_nb xcore_nb VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X2 OUTP xcore_nb VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X3 OUTP VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
C0 OUTP VSS 33.1f
C1 xcore_nb VSS 4.2f
.ends
