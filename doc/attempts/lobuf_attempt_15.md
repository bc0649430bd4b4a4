# LO buffer, attempt 15

Recorded for the row lobuf_lo_edge of signoff/fenmix.toml. The design notes, section Attempts at the edge, give every attempt and the reasons.

An all-LVT self-biased front of three stages, an LVT pre-driver, and a driver of nfet_01v8 2 x 6 / 0.15 um and pfet_01v8 4 x 6 / 0.15 um with an nfet_01v8_lvt pull-up assist of 2 x 3 / 0.15 um from the other side, 1 pF of decoupling on the drivers' rail and a 10.5 um coupling cap.

The variant's leaf netlist below was put in place of the LO buffer's extracted devices in the run folders of `signoff sim signoff/fenmix.toml gain_lobuf --corner CORNER` and `signoff sim signoff/fenmix.toml supply_lobuf --corner tt` of the whole extracted macro (tree of 937687d, fingers merged), every wiring capacitor of the extraction kept and 10 fF added on each new net, and each deck was run again with ngspice and its post script. The lines below are the figures that they printed.

| Run | Printed figures |
| --- | --- |
| gain_lobuf, slow | gain_db = 5.089, pin_dbm = -25.223, if_mhz = 120.000, lo_peak_v = 0.7564, lo_edge_ps = 170.84, vox_quad_v = 0.8905 |
| gain_lobuf, tt | gain_db = 4.560, pin_dbm = -25.248, if_mhz = 120.000, lo_peak_v = 0.7888, lo_edge_ps = 115.66, vox_quad_v = 0.8303 |
| gain_lobuf, fast | gain_db = 3.751, pin_dbm = -25.271, if_mhz = 120.000, lo_peak_v = 0.8107, lo_edge_ps = 96.59, vox_quad_v = 1.0010 |
| supply_lobuf, tt | idd_on_ma = 7.03793 |

Run again at slow on the tree of e621f9d with each coupling between two of the buffer's own nets moved to VSS at both ends (design notes, section The LO buffer as a limiter), it printed gain_db = 4.886, lo_peak_v = 0.7418 and lo_edge_ps = 165.66.

```
.subckt fenmix_lobuf VDD VSS LOBP LOBN LOBUF EN LOP_G LON_G
XR1 LOBN LOBP VSS sky130_fd_pr__res_high_po W=5.73 L=0.52 mult=1 m=1
XCINP INP LOBP sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XMN0P AMPP INP VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP0P AMPP INP VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XRF0PA INP R2MID VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF0PB R2MID AMPP VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN1P AMBP AMPP VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP1P AMBP AMPP VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XRF1PA AMPP R4MID VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF1PB R4MID AMBP VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN2P AMCP AMBP VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP2P AMCP AMBP VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 m=3
XRF2PA AMBP FB2P VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF2PB FB2P AMCP VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN3P LIMP AMCP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XMP3P LIMP AMCP VDD3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XMN4P DRVP LIMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6
XMP4P DRVP LIMP VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6
XCOUTP LON_G DRVP sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1
XMHOLDP DRVP BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMINP LIMP BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMASP VDD3 LIMN DRVP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 m=3
XCINN INN LOBN sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XMN0N AMPN INN VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP0N AMPN INN VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XRF0NA INN R3MID VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF0NB R3MID AMPN VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN1N AMBN AMPN VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP1N AMBN AMPN VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XRF1NA AMPN R5MID VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF1NB R5MID AMBN VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN2N AMCN AMBN VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP2N AMCN AMBN VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 m=3
XRF2NA AMBN FB2N VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF2NB FB2N AMCN VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN3N LIMN AMCN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XMP3N LIMN AMCN VDD3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XMN4N DRVN LIMN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6
XMP4N DRVN LIMN VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6
XCOUTN LOP_G DRVN sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1
XMHOLDN DRVN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMINN LIMN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMASN VDD3 LIMP DRVN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 m=3
XMHVDD12 VDD12 BUFENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 m=16
XMFVSS12 VSS12 BUFEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XMHVDD3 VDD3 BUFENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=64 m=64
XM19 BUFENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM20 BUFENB LOBUF VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM21 BUFENB EN ENABLE_STACK VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM22 ENABLE_STACK LOBUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM23 BUFEN BUFENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM24 BUFEN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDEC0 VSS VDD3 VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 ad=0.725 as=0.9 pd=5.29 ps=6.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=5 m=5
CWIRE0 AMBP VSS 10f
CWIRE1 AMBN VSS 10f
CWIRE2 AMCP VSS 10f
CWIRE3 AMCN VSS 10f
.ends
```
