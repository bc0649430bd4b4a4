Fenmix bias and common-mode operating point
.param lcoil=8.75n
.param rcoil={2*3.14159265*1.9e9*lcoil/10}
.param vdrain=0.58

* supply, enable and bench reference
vvdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 50n {vdd} 51n 0 1050n 0 1051n {vdd})
vrail rail 0 {vdd}
* 10 uA that falls to zero as the pin reaches its own rail
biref rail irefsrc i=10u*tanh((v(rail)-v(irefsrc))/0.05)
vmeter irefsrc iref 0

* blocks
xbias vdd 0 iref en enb nb_tail nb_buf icm pb_load fenmix_bias
xcm vdd 0 rfp rfn lop lon rfp_g rfn_g lop_g lon_g icm en enb fenmix_cm
xgm 0 rfp_g rfn_g dp dn degp degn tail nb_tail fenmix_gm

* degeneration coils of Q 10
lp degp lpm {lcoil}
rlp lpm tail {rcoil}
ln degn lnm {lcoil}
rln lnm tail {rcoil}

* idle RF and LO sources of 50 ohm
rsp rfp 0 50
rsn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* quad-like drain load
vdp dp 0 {vdrain}
vdn dn 0 {vdrain}

* buffer sinks on NB_BUF
vsink sink 0 0.4
xsink sink nb_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

.control
set num_threads=1

* take the enabled operating point
op
let itail_ma = (-i(vdp) - i(vdn)) * 1e3
let ipair_p_ma = -i(vdp) * 1e3
let ipair_n_ma = -i(vdn) * 1e3
let idd_ma = -i(vvdd) * 1e3
let supply_ma = idd_ma + itail_ma
let iref_ua = i(vmeter) * 1e6
let isink_ma = -i(vsink) * 1e3
let icm_ua = abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[id]) * 1e6
let tail_diode_ua = abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[id]) * 1e6
let buf_diode_ua = abs(@m.xbias.xm8.msky130_fd_pr__pfet_01v8[id]) * 1e6
let rf_cm = v(xcm.rf_cm)
let lo_cm = v(xcm.lo_cm)
let lo_shift = v(xcm.lo_cm) - v(xcm.rf_cm)
let tail_v = v(tail)
let tail_vdsat = @m.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = (v(tail) - @m.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let pair_margin_mv = (v(dp) - v(xgm.sp) - @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
let pair_gm_id = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let head_v = v(xcm.head)
let nb_tail = v(nb_tail)
let nb_buf = v(nb_buf)
let pg = v(xbias.pg)
let pb_load_v = v(pb_load)
let inject_diode_ua = abs(@m.xbias.xm17.msky130_fd_pr__pfet_01v8[id]) * 1e6
let inject_diode_gm_id = @m.xbias.xm17.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbias.xm17.msky130_fd_pr__pfet_01v8[id])
let icm_vsd = v(vdd) - v(icm)
let icm_margin_mv = (v(vdd) - v(icm) - abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print itail_ma ipair_p_ma ipair_n_ma idd_ma supply_ma iref_ua icm_ua tail_diode_ua buf_diode_ua isink_ma rf_cm lo_cm lo_shift tail_v tail_vdsat
+ tail_margin_mv pair_margin_mv pair_gm_id head_v nb_tail nb_buf pg icm_vsd icm_margin_mv
+ pb_load_v inject_diode_ua inject_diode_gm_id

* find the least saturation margin of the biased devices
let sat_bias_m4 = (abs(@m.xbias.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm4.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_bias_m5 = (abs(@m.xbias.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm5.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_bias_m6 = (abs(@m.xbias.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm6.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let sat_bias_m7 = (abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let sat_bias_m8 = (abs(@m.xbias.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm8.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let sat_bias_m9 = (abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let sat_bias_m10 = (abs(@m.xbias.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm10.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_bias_m11 = (abs(@m.xbias.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm11.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_bias_m16 = (abs(@m.xbias.xm16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm16.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_bias_m17 = (abs(@m.xbias.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm17.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let sat_cm_m1 = (abs(@m.xcm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let sat_cm_m2 = (abs(@m.xcm.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcm.xm2.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_gm_m1 = (abs(@m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let sat_gm_m2 = (abs(@m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let sat_gm_m3 = (abs(@m.xgm.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_min_mv = sat_bias_m4
let sat_min_mv = (sat_min_mv + sat_bias_m5 - abs(sat_min_mv - sat_bias_m5)) / 2
let sat_min_mv = (sat_min_mv + sat_bias_m6 - abs(sat_min_mv - sat_bias_m6)) / 2
let sat_min_mv = (sat_min_mv + sat_bias_m7 - abs(sat_min_mv - sat_bias_m7)) / 2
let sat_min_mv = (sat_min_mv + sat_bias_m8 - abs(sat_min_mv - sat_bias_m8)) / 2
let sat_min_mv = (sat_min_mv + sat_bias_m9 - abs(sat_min_mv - sat_bias_m9)) / 2
let sat_min_mv = (sat_min_mv + sat_bias_m10 - abs(sat_min_mv - sat_bias_m10)) / 2
let sat_min_mv = (sat_min_mv + sat_bias_m11 - abs(sat_min_mv - sat_bias_m11)) / 2
let sat_min_mv = (sat_min_mv + sat_bias_m16 - abs(sat_min_mv - sat_bias_m16)) / 2
let sat_min_mv = (sat_min_mv + sat_bias_m17 - abs(sat_min_mv - sat_bias_m17)) / 2
let sat_min_mv = (sat_min_mv + sat_cm_m1 - abs(sat_min_mv - sat_cm_m1)) / 2
let sat_min_mv = (sat_min_mv + sat_cm_m2 - abs(sat_min_mv - sat_cm_m2)) / 2
let sat_min_mv = (sat_min_mv + sat_gm_m1 - abs(sat_min_mv - sat_gm_m1)) / 2
let sat_min_mv = (sat_min_mv + sat_gm_m2 - abs(sat_min_mv - sat_gm_m2)) / 2
let sat_min_mv = (sat_min_mv + sat_gm_m3 - abs(sat_min_mv - sat_gm_m3)) / 2
print sat_bias_m4 sat_bias_m5 sat_bias_m6 sat_bias_m7 sat_bias_m8 sat_bias_m9 sat_bias_m10
print sat_bias_m11 sat_bias_m16 sat_bias_m17 sat_cm_m1 sat_cm_m2 sat_gm_m1 sat_gm_m2 sat_gm_m3 sat_min_mv

* drop enable at 50 ns and raise it again at 1050 ns
save vvdd#branch vmeter#branch vdp#branch vdn#branch vsink#branch xcm.rf_cm xcm.lo_cm rfp_g lop_g nb_tail nb_buf
+ xbias.pg pb_load iref tail
tran 0.5n 2050n

* measure the disabled currents and rails
meas tran idd_off_avg avg vvdd#branch from=950n to=1000n
meas tran iref_off_avg avg vmeter#branch from=950n to=1000n
meas tran drain_off_avg avg vdp#branch from=950n to=1000n
meas tran rf_cm_off find xcm.rf_cm at=1000n
meas tran lo_cm_off find xcm.lo_cm at=1000n
meas tran lo_gate_off find lop_g at=1000n
meas tran nb_tail_off find nb_tail at=1000n
meas tran nb_buf_off find nb_buf at=1000n
meas tran pg_off find xbias.pg at=1000n
meas tran pb_load_off find pb_load at=1000n
meas tran iref_pin_off find iref at=1000n
let idd_off_ua = abs(idd_off_avg) * 1e6
let iref_off_ua = abs(iref_off_avg) * 1e6
let drain_off_ua = abs(drain_off_avg) * 2e6
let off_total_ua = idd_off_ua + iref_off_ua + drain_off_ua
print idd_off_ua iref_off_ua drain_off_ua off_total_ua

* time the settling after the rising edge
let itail = -vdp#branch - vdn#branch
meas tran itail_end avg itail from=1950n to=2050n
meas tran rf_cm_end avg xcm.rf_cm from=1950n to=2050n
meas tran lo_cm_end avg xcm.lo_cm from=1950n to=2050n
meas tran gate_end avg rfp_g from=1950n to=2050n
let itail_err = abs(itail / itail_end - 1)
let rf_cm_err = abs(xcm.rf_cm - rf_cm_end)
let lo_cm_err = abs(xcm.lo_cm - lo_cm_end)
let gate_err = abs(rfp_g - gate_end)
meas tran tail_settled when itail_err=0.02 fall=last
meas tran rf_cm_settled when rf_cm_err=5m fall=last
meas tran lo_cm_settled when lo_cm_err=5m fall=last
meas tran gate_settled when gate_err=5m fall=last
let tail_settle_ns = (tail_settled - 1050n) * 1e9
let rf_cm_settle_ns = (rf_cm_settled - 1050n) * 1e9
let lo_cm_settle_ns = (lo_cm_settled - 1050n) * 1e9
let gate_settle_ns = (gate_settled - 1050n) * 1e9
print tail_settle_ns rf_cm_settle_ns lo_cm_settle_ns gate_settle_ns
wrdata enable_edge.txt itail xcm.rf_cm xcm.lo_cm rfp_g nb_tail
.endc
.end
