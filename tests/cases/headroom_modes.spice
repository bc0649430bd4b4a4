* Headroom test macro with an LO buffer and a mode switch, flat nets named as Magic names them

.subckt fenmix VDD VSS EN LOBUF LOP LOP_G OUTP
* enable gate: DIRECT = not LOBUF, of standard devices
m1 direct lobuf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35
m2 direct lobuf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35
* series switch of the direct LO path, its gate on the formed net
m3 lop direct lop_x VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15
xc1 lop_x LOP_G sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* a net that only an enable-gated device drives but a resistor touches is no formed net
m4 lo_cm EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr1 LOP_G lo_cm VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
m5 OUTP lo_cm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
* quad switch
m6 OUTP LOP_G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.18
* LO buffer: header, self-biased stage, limiting inverter
m7 xlobuf_vhead xlobuf_bufenb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35
m8 xlobuf_bufenb xlobuf_bufen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35
m9 xlobuf_bufenb xlobuf_bufen VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35
m10 xlobuf_bufen EN xlobuf_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35
m11 xlobuf_mid LOBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35
m12 xlobuf_bufen EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35
m13 xlobuf_bufen LOBUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35
m14 xlobuf_outp1 xlobuf_inp xlobuf_vhead VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.15
m15 xlobuf_outp1 xlobuf_inp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xr2 xlobuf_outp1 xlobuf_inp VSS sky130_fd_pr__res_high_po w=0.69 l=20
m16 xlobuf_outp2 xlobuf_outp1 xlobuf_vhead VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.15
m17 xlobuf_outp2 xlobuf_outp1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends fenmix
