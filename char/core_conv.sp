* Core conversion from the RF pins to the IF

.param rf_cm=1.1
.param lo_cm=1.3
.param lo_peak=0.4
.param rf_peak=12.5m
.param l_deg=8.75n
.param r_coil={2 * 3.14159265 * 1.9e9 * l_deg / 10}

* supply
vdd VDD 0 {vdd}

* RF at -25 dBm from 50 ohm through 4 pF and 5 kohm to RF_CM
vrfp rfp_source 0 dc 0 sin(0 {rf_peak} 1.9e9 0 0 0)
vrfn rfn_source 0 dc 0 sin(0 {rf_peak} 1.9e9 0 0 180)
rrfp rfp_source RFP 50
rrfn rfn_source RFN 50
xcrfp RFP RFP_G sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 m=1
xcrfn RFN RFN_G sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 m=1
xrbrp RFP_G rf_cm 0 sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1
xrbrn RFN_G rf_cm 0 sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1
vrfcm rf_cm 0 {rf_cm}

* LO from 50 ohm through 2 pF and 5 kohm to LO_CM
vlop lop_source 0 dc 0 sin(0 {lo_peak} 1.8e9 0 0 0)
vlon lon_source 0 dc 0 sin(0 {lo_peak} 1.8e9 0 0 180)
rlop lop_source lop 50
rlon lon_source lon 50
xclop lop LOP_G sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xclon lon LON_G sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xrbp LOP_G lo_cm 0 sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1
xrbn LON_G lo_cm 0 sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1
vlocm lo_cm 0 {lo_cm}

* bias stand-ins, 2-finger diodes at 100 uA
intail 0 NB_TAIL 100u
xmnt NB_TAIL NB_TAIL 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
inbuf 0 NB_BUF 100u
xmnb NB_BUF NB_BUF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
venb ENB 0 0

* degeneration coils of Q 10 outside the core
ldegp DEGP coil_p {l_deg}
rdegp coil_p TAIL {r_coil}
ldegn DEGN coil_n {l_deg}
rdegn coil_n TAIL {r_coil}

* IF load
cifp IFP 0 2p
cifn IFN 0 2p
rif IFP IFN 1k

* injector bias, the diode of fenmix_bias at 100 uA
ipb PB_LOAD 0 100u
xmpb PB_LOAD PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=270 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* devices under test
xc VDD 0 RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL PB_LOAD fenmix_core
xb VDD 0 OUTP OUTN IFP IFN NB_BUF ENB fenmix_buffer

.control
set num_threads=1
option noinit

* solve the quiescent point, LO at crossover
op
echo dp_cross_v = $&v(xc.dp)
echo tail_op_v = $&v(tail)
echo outp_op_v = $&v(outp)
echo ifp_op_v = $&v(ifp)
let itail_ma = 1e3 * @m.xc.xgm.xm3.msky130_fd_pr__nfet_01v8[id]
echo itail_ma = $&itail_ma

* record 50 ns after 50 ns of settling
save v(vdd) v(rfp) v(rfn) v(outp) v(outn) v(ifp) v(ifn) v(xc.dp) v(xc.dn) v(tail) i(vdd)
save @m.xc.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xc.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xc.xgm.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xc.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xc.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xc.xquad.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc.xquad.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc.xquad.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xc.xquad.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc.xquad.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc.xquad.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xc.xquad.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc.xquad.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc.xquad.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm6.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 100n 0 1p

* average the DC levels over the record
meas tran outp_v avg v(outp) from=50n to=100n
meas tran outn_v avg v(outn) from=50n to=100n
meas tran ifp_v avg v(ifp) from=50n to=100n
meas tran ifn_v avg v(ifn) from=50n to=100n
meas tran dp_v avg v(xc.dp) from=50n to=100n
meas tran dn_v avg v(xc.dn) from=50n to=100n
meas tran tail_v avg v(tail) from=50n to=100n
meas tran idd_avg avg i(vdd) from=50n to=100n
let idd_ma = -idd_avg * 1e3
echo idd_ma = $&idd_ma

* take the 1.9 GHz bin at the pins and the 100 MHz bin at the outputs over 50 ns
let rf_diff = v(rfp) - v(rfn)
let out_diff = v(outp) - v(outn)
let if_diff = v(ifp) - v(ifn)
let rf_c = rf_diff * cos(2 * pi * 1.9e9 * time)
let rf_s = rf_diff * sin(2 * pi * 1.9e9 * time)
let out_c = out_diff * cos(2 * pi * 1e8 * time)
let out_s = out_diff * sin(2 * pi * 1e8 * time)
let if_c = if_diff * cos(2 * pi * 1e8 * time)
let if_s = if_diff * sin(2 * pi * 1e8 * time)
meas tran rf_ci integ rf_c from=50n to=100n
meas tran rf_si integ rf_s from=50n to=100n
meas tran out_ci integ out_c from=50n to=100n
meas tran out_si integ out_s from=50n to=100n
meas tran if_ci integ if_c from=50n to=100n
meas tran if_si integ if_s from=50n to=100n
let rf_peak_pins = 2 / 50n * sqrt(rf_ci^2 + rf_si^2)
let out_peak = 2 / 50n * sqrt(out_ci^2 + out_si^2)
let if_peak = 2 / 50n * sqrt(if_ci^2 + if_si^2)
let pin_dbm = 10 * log10(rf_peak_pins^2 / 2 / 100 / 1e-3)
let core_gain_db = 20 * log10(out_peak / rf_peak_pins)
let gain_db = 20 * log10(if_peak / rf_peak_pins)
echo pin_dbm = $&pin_dbm
echo core_gain_db = $&core_gain_db
echo gain_db = $&gain_db

* find the least Vds - Vdsat, counting a switch only above a tenth of its branch current
let pair1 = @m.xc.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair2 = @m.xc.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail = @m.xc.xgm.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let sw1 = @m.xc.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (@m.xc.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[id] lt 1e-4)
let sw2 = @m.xc.xquad.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc.xquad.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (@m.xc.xquad.xm2.msky130_fd_pr__nfet_01v8_lvt[id] lt 1e-4)
let sw3 = @m.xc.xquad.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc.xquad.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (@m.xc.xquad.xm3.msky130_fd_pr__nfet_01v8_lvt[id] lt 1e-4)
let sw4 = @m.xc.xquad.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc.xquad.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (@m.xc.xquad.xm4.msky130_fd_pr__nfet_01v8_lvt[id] lt 1e-4)
let fol1 = @m.xb.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let fol2 = @m.xb.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let sink1 = @m.xb.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let sink2 = @m.xb.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm6.msky130_fd_pr__nfet_01v8[vdsat]
meas tran pair1_min min pair1 from=50n to=100n
meas tran pair2_min min pair2 from=50n to=100n
meas tran tail_min min tail from=50n to=100n
meas tran sw1_min min sw1 from=50n to=100n
meas tran sw2_min min sw2 from=50n to=100n
meas tran sw3_min min sw3 from=50n to=100n
meas tran sw4_min min sw4 from=50n to=100n
meas tran fol1_min min fol1 from=50n to=100n
meas tran fol2_min min fol2 from=50n to=100n
meas tran sink1_min min sink1 from=50n to=100n
meas tran sink2_min min sink2 from=50n to=100n
let pair_margin = 1e3 * min(pair1_min, pair2_min)
let tail_margin = 1e3 * tail_min
let switch_margin = 1e3 * min(min(sw1_min, sw2_min), min(sw3_min, sw4_min))
let follower_margin = 1e3 * min(fol1_min, fol2_min)
let sink_margin = 1e3 * min(sink1_min, sink2_min)
echo pair_margin_mv = $&pair_margin
echo tail_margin_mv = $&tail_margin
echo switch_margin_mv = $&switch_margin
echo follower_margin_mv = $&follower_margin
echo sink_margin_mv = $&sink_margin
quit
.endc
.end
