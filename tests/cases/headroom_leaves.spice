* Headroom test leaf cells

* power-down gates reached through ports named PD and PDB
.subckt fenmix_bias VDD VSS PD PDB NB
XM1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM2 NB PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XM3 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XM4 NB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XR1 VDD EN VSS sky130_fd_pr__res_high_po W=1 L=1
.ends

.subckt fenmix_gm VSS D NB
XM1 D NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
.ends

.subckt fenmix_load VDD OUTP
XM1 OUTP VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1
.ends
