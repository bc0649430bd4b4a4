* Quad headroom under a two-tone

* 100 uA a side for each tone is the pair's current at -25 dBm a tone
.param irf=100u
.param lo_cm=1.3
.param lo_peak=0.4

* supply
vdd VDD 0 {vdd}

* pair stand-in, 1 mA a side with tones at 1.900 and 1.920 GHz
idp DP 0 dc 1m sin(1m {irf} 1.9e9 0 0 0)
idn DN 0 dc 1m sin(1m {irf} 1.9e9 0 0 180)
idp2 DP 0 dc 0 sin(0 {irf} 1.92e9 0 0 0)
idn2 DN 0 dc 0 sin(0 {irf} 1.92e9 0 0 180)

* LO from 50 ohm through the coupling caps and gate resistors
vlop lop_source 0 dc 0 sin(0 {lo_peak} 1.8e9 0 0 0)
vlon lon_source 0 dc 0 sin(0 {lo_peak} 1.8e9 0 0 180)
rlop lop_source lop 50
rlon lon_source lon 50
xclop lop LOP_G sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xclon lon LON_G sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xrbp LOP_G lo_cm 0 sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1
xrbn LON_G lo_cm 0 sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1
vlocm lo_cm 0 {lo_cm}

* core wire loads, as in fenmix_core
cdp DP 0 45f
cdn DN 0 45f
coutp OUTP 0 40f
coutn OUTN 0 40f
clop LOP_G 0 20f
clon LON_G 0 20f

* buffer bias, 2-finger diode at 100 uA
inb 0 NB_BUF 100u
xmnb NB_BUF NB_BUF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
venb ENB 0 0

* IF load
cifp IFP 0 2p
cifn IFN 0 2p
rif IFP IFN 1k

* injector bias, the diode of fenmix_bias at 100 uA
ipb PB_LOAD 0 100u
xmpb PB_LOAD PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=270 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* devices under test
xq 0 LOP_G LON_G DP DN OUTP OUTN fenmix_quad
xl VDD 0 OUTP OUTN PB_LOAD fenmix_load
xb VDD 0 OUTP OUTN IFP IFN NB_BUF ENB fenmix_buffer

.control
set num_threads=1
option noinit

* record 50 ns after 50 ns of settling
save v(dp) v(dn) v(outp) v(outn) v(ifp) v(ifn)
save @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xq.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xq.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xq.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xq.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xq.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xq.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm6.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 100n 0 1p

* measure the swing on the outputs and the common node
meas tran outp_min_v min v(outp) from=50n to=100n
meas tran outn_min_v min v(outn) from=50n to=100n
meas tran dp_max_v max v(dp) from=50n to=100n
meas tran dn_max_v max v(dn) from=50n to=100n
meas tran ifp_min_v min v(ifp) from=50n to=100n
meas tran ifn_min_v min v(ifn) from=50n to=100n

* find the least Vds - Vdsat, counting a switch only above a tenth of its branch current
let sw1 = @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (@m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[id] lt 1e-4)
let sw2 = @m.xq.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xq.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (@m.xq.xm2.msky130_fd_pr__nfet_01v8_lvt[id] lt 1e-4)
let sw3 = @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (@m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[id] lt 1e-4)
let sw4 = @m.xq.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xq.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (@m.xq.xm4.msky130_fd_pr__nfet_01v8_lvt[id] lt 1e-4)
let fol1 = @m.xb.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let fol2 = @m.xb.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let sink1 = @m.xb.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let sink2 = @m.xb.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm6.msky130_fd_pr__nfet_01v8[vdsat]
meas tran sw1_min min sw1 from=50n to=100n
meas tran sw2_min min sw2 from=50n to=100n
meas tran sw3_min min sw3 from=50n to=100n
meas tran sw4_min min sw4 from=50n to=100n
meas tran fol1_min min fol1 from=50n to=100n
meas tran fol2_min min fol2 from=50n to=100n
meas tran sink1_min min sink1 from=50n to=100n
meas tran sink2_min min sink2 from=50n to=100n
let switch_margin = 1e3 * min(min(sw1_min, sw2_min), min(sw3_min, sw4_min))
let follower_margin = 1e3 * min(fol1_min, fol2_min)
let sink_margin = 1e3 * min(sink1_min, sink2_min)
echo switch_margin_mv = $&switch_margin
echo follower_margin_mv = $&follower_margin
echo sink_margin_mv = $&sink_margin
quit
.endc
.end
