* Quad conversion into load and buffer

* Use 50 uA a side, about -30 dBm at the pins. At 5 uA the 100 MHz bin is lost in the
* numerical noise of the LO ripple on the outputs.
.param irf=50u
.param lo_cm=1.3
.param lo_peak=0.4
.csparam irf={irf}
.csparam lo_peak={lo_peak}

* supply
vdd VDD 0 {vdd}

* pair stand-in, 1 mA a side with a 1.9 GHz differential tone
idp DP 0 dc 1m sin(1m {irf} 1.9e9 0 0 0)
idn DN 0 dc 1m sin(1m {irf} 1.9e9 0 0 180)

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
set wr_singlescale

* solve the quiescent point, both gates at LO_CM as at crossover
op
* the resistors carry the quad current less the injected current
let inject = abs(@m.xl.xm1.msky130_fd_pr__pfet_01v8[id])
let rload = (vdd - v(outp)) / (1m - inject)
echo dp_cross_v = $&v(dp)
echo dn_cross_v = $&v(dn)
echo outp_op_v = $&v(outp)
echo outn_op_v = $&v(outn)
echo ifp_op_v = $&v(ifp)
echo ifn_op_v = $&v(ifn)
echo rload_ohm = $&rload

* record 50 ns after 50 ns of settling
save v(vdd) v(dp) v(dn) v(outp) v(outn) v(ifp) v(ifn) v(lop_g) v(lon_g) i(vdd)
save @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xq.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xq.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xq.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xq.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xq.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xq.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xb.xm6.msky130_fd_pr__nfet_01v8[vdsat]
option noinit
tran 1p 100n 0 1p
let rl = (v(vdd)[0] - v(outp)[0]) / (1m - op1.inject)

* average the DC levels over the record
meas tran outp_v avg v(outp) from=50n to=100n
meas tran outn_v avg v(outn) from=50n to=100n
meas tran ifp_v avg v(ifp) from=50n to=100n
meas tran ifn_v avg v(ifn) from=50n to=100n
meas tran dp_v avg v(dp) from=50n to=100n
meas tran dp_min_v min v(dp) from=50n to=100n
meas tran dp_max_v max v(dp) from=50n to=100n
meas tran dn_v avg v(dn) from=50n to=100n
meas tran lop_g_v avg v(lop_g) from=50n to=100n
meas tran lop_g_max_v max v(lop_g) from=50n to=100n
meas tran idd_avg avg i(vdd) from=50n to=100n
let idd_ma = -idd_avg * 1e3
echo idd_ma = $&idd_ma

* compare the LO at the gates with the source EMF
let lo_gate = v(lop_g) - v(lon_g)
let lo_c = lo_gate * cos(2 * pi * 1.8e9 * time)
let lo_s = lo_gate * sin(2 * pi * 1.8e9 * time)
meas tran lo_ci integ lo_c from=50n to=100n
meas tran lo_si integ lo_s from=50n to=100n
let lo_gate_peak = 2 / 50n * sqrt(lo_ci^2 + lo_si^2)
let lo_divider_db = 20 * log10(lo_gate_peak / (2 * lo_peak))
echo lo_gate_peak_v = $&lo_gate_peak
echo lo_divider_db = $&lo_divider_db

* take the 100 MHz bin with a rectangular window over 50 ns
let out_diff = v(outp) - v(outn)
let if_diff = v(ifp) - v(ifn)
let out_c = out_diff * cos(2 * pi * 1e8 * time)
let out_s = out_diff * sin(2 * pi * 1e8 * time)
let if_c = if_diff * cos(2 * pi * 1e8 * time)
let if_s = if_diff * sin(2 * pi * 1e8 * time)
meas tran out_ci integ out_c from=50n to=100n
meas tran out_si integ out_s from=50n to=100n
meas tran if_ci integ if_c from=50n to=100n
meas tran if_si integ if_s from=50n to=100n
let out_peak = 2 / 50n * sqrt(out_ci^2 + out_si^2)
let if_peak = 2 / 50n * sqrt(if_ci^2 + if_si^2)
let rf_diff_peak = 2 * irf
let zconv_out = out_peak / rf_diff_peak
let zconv_if = if_peak / rf_diff_peak
let eta = zconv_out / (2 / pi * rl)
let buffer_db = 20 * log10(if_peak / out_peak)
let out_peak_mv = 1e3 * out_peak
let if_peak_mv = 1e3 * if_peak
echo out_if_mv = $&out_peak_mv
echo if_if_mv = $&if_peak_mv
echo zconv_out_ohm = $&zconv_out
echo zconv_if_ohm = $&zconv_if
echo switching_eta = $&eta
echo buffer_gain_db = $&buffer_db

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
