# LO buffer, attempt 26

Recorded for the row lobuf_lo_peak of signoff/fenmix.toml. The design notes, section Attempts at the edge, give every attempt and the reasons.

Attempt 25 with 5 driver nfet fingers, 0.83 pF of decoupling, a 13.5 um coupling cap and a 14 um input cap.

The variant's leaf netlist below was put in place of the LO buffer's extracted devices in the run folders of `signoff sim signoff/fenmix.toml gain_lobuf --corner CORNER` and `signoff sim signoff/fenmix.toml supply_lobuf --corner tt` of the whole extracted macro (tree of 937687d, fingers merged), every wiring capacitor of the extraction kept and 10 fF added on each new net, and each deck was run again with ngspice and its post script. The lines below are the figures that they printed.

| Run | Printed figures |
| --- | --- |
| gain_lobuf, slow | gain_db = 4.859, pin_dbm = -25.219, if_mhz = 120.000, lo_peak_v = 0.5840, lo_edge_ps = 206.54, vox_quad_v = 0.8852 |
| gain_lobuf, tt | gain_db = 4.299, pin_dbm = -25.264, if_mhz = 120.000, lo_peak_v = 0.8999, lo_edge_ps = 160.34, vox_quad_v = 0.8570 |
| gain_lobuf, fast | gain_db = 3.382, pin_dbm = -25.290, if_mhz = 120.000, lo_peak_v = 0.8544, lo_edge_ps = 142.76, vox_quad_v = 0.8353 |
| supply_lobuf, tt | idd_on_ma = 7.61292 |

```
.subckt fenmix_lobuf VDD VSS LOBP LOBN LOBUF EN LOP_G LON_G
*.PININFO VDD:B VSS:B LOBP:I LOBN:I LOBUF:I EN:I LOP_G:O LON_G:O
XR1 LOBN LOBP VSS sky130_fd_pr__res_high_po W=5.73 L=0.52 mult=1 m=1
XC1 INP LOBP sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XR2 INP AMPP VSS sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XM1 AMPP INP VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM2 AMPP INP VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XR4 AMPP LIMP VSS sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XM5 LIMP AMPP VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XM6 LIMP AMPP VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 m=8
XM9 DRVP LIMP VSS3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=5 m=5
XM10 DRVP LIMP VDD3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 m=8
XM13 DRVP BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XC3 LON_G DRVP sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5 MF=1 m=1
XM25 LIMP BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XC2 INN LOBN sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XR3 INN AMPN VSS sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XM3 AMPN INN VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM4 AMPN INN VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XR5 AMPN LIMN VSS sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XM7 LIMN AMPN VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XM8 LIMN AMPN VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 m=8
XM11 DRVN LIMN VSS3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=5 m=5
XM12 DRVN LIMN VDD3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 m=8
XM14 DRVN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XC4 LOP_G DRVN sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5 MF=1 m=1
XM26 LIMN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM15 VDD12 BUFENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=48 m=48
XM16 VSS12 BUFEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=12 m=12
XM17 VDD3 BUFENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=64 m=64
XM18 VSS3 BUFEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=32 m=32
XM19 BUFENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM20 BUFENB LOBUF VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM21 BUFENB EN ENABLE_STACK VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM22 ENABLE_STACK LOBUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM23 BUFEN BUFENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM24 BUFEN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDEC1 VSS3 VDD3 VSS3 VSS sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
.ends
```
