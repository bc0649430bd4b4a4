# LO buffer, attempt 18

Recorded for the rows lobuf_stability_diff, lobuf_stability_cm and lobuf_stability_rail of signoff/fenmix.toml. The design notes, section The LO buffer as a limiter, give the reasons.

Seven stages: three 1:1 LVT self-biased stages on one shared header and footer, an AC-coupled self-biased stage and a fan-out-2 chain of LVT nfets and pfet_01v8 of L 0.15 um to the driver, and no decoupling on the switched rails. Its netlist was not kept when it was refused, so the one below is attempt 19's record less the changes that the design notes name between the two: the front's footer is put back, the front header is 64 um instead of 128 um, and both decoupling devices are taken out.

The netlist was put in place of the LO buffer's extracted devices in the run folders of `signoff sim signoff/fenmix.toml stability_lobuf --corner CORNER` of the whole extracted macro (tree of ec9c262, the limiter drawn), every wiring capacitor of the extraction kept, each coupling between two of the buffer's own nets moved to VSS at both ends, and 10 fF added on each new net. Each deck was run again with ngspice and its post script. The driver outputs take the names of the drawn limiter's drivers that face the same gate (DRVP drives LON_G here and LOP_G in the limiter, so the two names are swapped), so that the extraction's couplings of each gate stay with the driver behind it. The lines below are the figures that the post script printed. The rows fail at tt and fast on the common mode and the rail, while the differential figure alone stays under its 20 mV.

| Run | Printed figures |
| --- | --- |
| stability_lobuf, tt | stab_diff_mv = 8.370, stab_cm_mv = 736.067, stab_rail_mv = 102.165, startup_ns = 114.49, vox_startup_v = 1.0195 |
| stability_lobuf, slow | stab_diff_mv = 0.010, stab_cm_mv = 12.676, stab_rail_mv = 0.000, startup_ns = 19.88, vox_startup_v = 0.9274 |
| stability_lobuf, fast | stab_diff_mv = 16.474, stab_cm_mv = 568.755, stab_rail_mv = 125.485, startup_ns = 114.49, vox_startup_v = 1.1485 |

The ring is at about 0.40 GHz at tt and 1.05 GHz at fast, with 12.8 and 27.5 mV on the drivers' rail at that frequency. A start-up of 114.49 ns is the whole record after LOBUF rises: the drivers' outputs never settle.

```
.subckt fenmix_lobuf VDD VSS LOBP LOBN LOBUF EN LOP_G LON_G
XR1 LOBN LOBP VSS sky130_fd_pr__res_high_po W=5.73 L=0.52 mult=1 m=1
XCINP INP LOBP sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XMN0P AMPP INP VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP0P AMPP INP VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRF0PA INP R2MID VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF0PB R2MID AMPP VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN1P AMBP AMPP VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP1P AMBP AMPP VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRF1PA AMPP R4MID VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF1PB R4MID AMBP VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN2P AMCP AMBP VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP2P AMCP AMBP VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRF2PA AMBP FB2P VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF2PB FB2P AMCP VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XCAC3P AC3P AMCP sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
XMN3P AMDP AC3P VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP3P AMDP AC3P VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.54 pd=3.29 ps=4.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XRF3PA AC3P FB3P VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF3PB FB3P AMDP VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN4P AMEP AMDP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XMP4P AMEP AMDP VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 m=3
XMN5P LIMP AMEP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XMP5P LIMP AMEP VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6
XMN6P DRVN LIMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
XMP6P DRVN LIMP VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=12 m=12
XCOUTP LON_G DRVN sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1
XMHOLDP DRVN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMINP LIMP BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XCINN INN LOBN sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XMN0N AMPN INN VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP0N AMPN INN VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRF0NA INN R3MID VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF0NB R3MID AMPN VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN1N AMBN AMPN VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP1N AMBN AMPN VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRF1NA AMPN R5MID VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF1NB R5MID AMBN VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN2N AMCN AMBN VSS12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP2N AMCN AMBN VDD12 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRF2NA AMBN FB2N VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF2NB FB2N AMCN VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XCAC3N AC3N AMCN sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
XMN3N AMDN AC3N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMP3N AMDN AC3N VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.54 pd=3.29 ps=4.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XRF3NA AC3N FB3N VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF3NB FB3N AMDN VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN4N AMEN AMDN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XMP4N AMEN AMDN VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 m=3
XMN5N LIMN AMEN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XMP5N LIMN AMEN VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6
XMN6N DRVP LIMN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
XMP6N DRVP LIMN VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=12 m=12
XCOUTN LOP_G DRVP sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1
XMHOLDN DRVP BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMINN LIMN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMHVDD12 VDD12 BUFENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 m=16
XMFVSS12 VSS12 BUFEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4
XMHVDD3 VDD3 BUFENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=64 m=64
XM19 BUFENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM20 BUFENB LOBUF VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM21 BUFENB EN ENABLE_STACK VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM22 ENABLE_STACK LOBUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM23 BUFEN BUFENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2
XM24 BUFEN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
CWIRE0 AMBP VSS 10f
CWIRE1 AMBN VSS 10f
CWIRE2 AMCP VSS 10f
CWIRE3 AMCN VSS 10f
CWIRE4 AMDP VSS 10f
CWIRE5 AMDN VSS 10f
CWIRE6 AMEP VSS 10f
CWIRE7 AMEN VSS 10f
CWIRE8 AC3P VSS 8f
CWIRE9 AC3N VSS 8f
.ends
```
