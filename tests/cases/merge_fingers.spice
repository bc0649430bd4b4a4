* A made-up extraction for the finger merge: four fingers of one nfet, two of them drawn
* source first, one pfet finger of another width, two parallel resistors and a cap
.subckt fingers D G S VDD VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=2 l=0.15
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X2 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X3 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58
+ w=2 l=0.15
X4 D G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 D G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X6 D S VSS sky130_fd_pr__res_high_po_0p35 l=3.5
X7 D S VSS sky130_fd_pr__res_high_po_0p35 l=3.5
C0 D VSS 1.5f
.ends
