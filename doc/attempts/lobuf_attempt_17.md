# LO buffer, attempt 17

Recorded for the row lobuf_lo_edge of signoff/fenmix.toml. The design notes, section Attempts at the edge, give every attempt and the reasons.

Attempt 15's front, an AC-coupled self-biased pre-driver with a pfet_01v8 of L 0.15 um, a driver of nfet_01v8 2 x 7 / 0.15 um and pfet_01v8 4 x 12 / 0.15 um, a 256 um header and no footer on the drivers' rail, 1 pF of decoupling there and a 10.5 um coupling cap.

The variant's leaf netlist below was put in place of the LO buffer's extracted devices in the run folders of `signoff sim signoff/fenmix.toml gain_lobuf --corner CORNER` and `signoff sim signoff/fenmix.toml supply_lobuf --corner tt` of the whole extracted macro (tree of 937687d, fingers merged), every wiring capacitor of the extraction kept and 10 fF added on each new net, and each deck was run again with ngspice and its post script. The lines below are the figures that they printed.

| Run | Printed figures |
| --- | --- |
| gain_lobuf, slow | gain_db = 4.986, pin_dbm = -25.232, if_mhz = 120.000, lo_peak_v = 0.7762, lo_edge_ps = 142.94, vox_quad_v = 0.8943 |
| gain_lobuf, tt | gain_db = 4.649, pin_dbm = -25.245, if_mhz = 120.000, lo_peak_v = 0.7949, lo_edge_ps = 90.80, vox_quad_v = 0.8363 |
| gain_lobuf, fast | gain_db = 3.823, pin_dbm = -25.270, if_mhz = 120.000, lo_peak_v = 0.8130, lo_edge_ps = 76.76, vox_quad_v = 0.9304 |
| supply_lobuf, tt | idd_on_ma = 7.28619 |

The swap above kept the extraction's couplings between two of the drawn buffer's nets under the variant's nets of the same name, and here they joined the first stage's output and input to the pre-driver's output (2.84 fF from AMPP to LIMP, 0.36 fF from INP to LIMP). Run again on the tree of e621f9d with each such coupling moved to VSS at both ends (design notes, section The LO buffer as a limiter), it printed lo_peak_v = 0.5969 and lo_edge_ps = 181.56 at slow at -10 dBm, and lo_peak_v = 0.1724 at -16 dBm.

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
XCAC3P AC3P AMCP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XMN3P LIMP AC3P VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 m=3
XMP3P LIMP AC3P VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6
XRF3PA AC3P FB3P VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF3PB FB3P LIMP VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN4P DRVP LIMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
XMP4P DRVP LIMP VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=12 m=12
XCOUTP LON_G DRVP sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1
XMHOLDP DRVP BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMINP LIMP BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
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
XCAC3N AC3N AMCN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XMN3N LIMN AC3N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 m=3
XMP3N LIMN AC3N VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6
XRF3NA AC3N FB3N VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XRF3NB FB3N LIMN VSS sky130_fd_pr__res_high_po W=0.35 L=10.0 mult=1 m=1
XMN4N DRVN LIMN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.29 as=0.36 pd=2.29 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7
XMP4N DRVN LIMN VDD3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=0.72 pd=4.29 ps=5.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=12 m=12
XCOUTN LOP_G DRVN sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 m=1
XMHOLDN DRVN BUFENB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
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
XMDEC0 VSS VDD3 VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 ad=0.725 as=0.9 pd=5.29 ps=6.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=5 m=5
CWIRE0 AMBP VSS 10f
CWIRE1 AMBN VSS 10f
CWIRE2 AMCP VSS 10f
CWIRE3 AMCN VSS 10f
CWIRE4 AC3P VSS 8f
CWIRE5 AC3N VSS 8f
.ends
```
