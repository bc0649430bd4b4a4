* Headroom test kit models
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
+ l=1 w=1
Msky130_fd_pr__nfet_01v8_lvt d g s b nlowvt_model l={l} w={w}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8 d g s b
Msky130_fd_pr__pfet_01v8 d g s b pshort_model
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__res_high_po r0 r1 b
R0 r0 r1 1k
.ends sky130_fd_pr__res_high_po

.subckt sky130_fd_pr__nfet_01v8 d g s b
Msky130_fd_pr__nfet_01v8 d g s b nshort_model
.ends sky130_fd_pr__nfet_01v8
