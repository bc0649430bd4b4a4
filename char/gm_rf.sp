Fenmix transconductor at 1.9 GHz
.param lcoil=8.75n
.param rcoil={2*3.14159265*1.9e9*lcoil/10}
.param vdrain=0.58

* supply, enable and bench reference
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vrail rail 0 {vdd}
* 10 uA that falls to zero as the pin reaches its own rail
biref rail iref i=10u*tanh((v(rail)-v(iref))/0.05)

* blocks
xbias vdd 0 iref en enb nb_tail nb_buf icm pb_load fenmix_bias
xcm vdd 0 rfp rfn lop lon rfp_g rfn_g lop_g lon_g icm en enb fenmix_cm
xgm 0 rfp_g rfn_g dp dn degp degn tail nb_tail fenmix_gm

* degeneration coils of Q 10
lp degp lpm {lcoil}
rlp lpm tail {rcoil}
ln degn lnm {lcoil}
rln lnm tail {rcoil}

* two tones from 50 ohm per side
vp1 srcp1 0 dc 0 ac 0.5 sin(0 0 1.900e9)
vp2 srcp srcp1 dc 0 sin(0 0 1.920e9)
rsp srcp rfp 50
vn1 srcn1 0 dc 0 ac 0.5 180 sin(0 0 1.900e9)
vn2 srcn srcn1 dc 0 sin(0 0 1.920e9)
rsn srcn rfn 50

* idle LO pins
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
let pi = 3.14159265358979
let omega = 2 * pi * 1.9e9

* take the pair operating point
op
let lcoil = @lp[inductance]
let id_pair = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_pair = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_id = gm_pair / id_pair
let gm_ms = gm_pair * 1e3
let rs_dc = (v(xgm.sp) - v(degp)) / id_pair + omega * lcoil / 10
let gm_zs = sqrt((1 + gm_pair * rs_dc)^2 + (gm_pair * omega * lcoil)^2)
let itail_ma = (-i(vdp) - i(vdn)) * 1e3
let cgg_ff = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e15
print gm_id gm_ms rs_dc gm_zs itail_ma cgg_ff

* measure the transconductance from the pins
ac lin 3 1.88e9 1.92e9
let idiff = i(vdn) - i(vdp)
let vpin = v(rfp) - v(rfn)
let vgate = v(rfp_g) - v(rfn_g)
let gm_pins = idiff / vpin
let gm_pins_ms = abs(gm_pins[1]) * 1e3
let gm_pins_deg = phase(gm_pins[1]) * 180 / pi
let gm_gate_ms = abs(idiff[1] / vgate[1]) * 1e3
let divider_db = 20 * log10(abs(vgate[1] / vpin[1]))
let pin_gain1 = abs(vpin[1])
let pin_gain2 = abs(vpin[2])
print gm_pins_ms gm_pins_deg gm_gate_ms divider_db

* set each tone to -25 dBm across 100 ohm at the pins
let vtone = sqrt(2 * 100 * 1e-3 * 10^(-25 / 10))
let amp1 = 0.5 * vtone / pin_gain1
let amp2 = 0.5 * vtone / pin_gain2
let amp1n = -amp1
let amp2n = -amp2
alter @vp1[sin] = [ 0 $&amp1 1.900e9 ]
alter @vp2[sin] = [ 0 $&amp2 1.920e9 ]
alter @vn1[sin] = [ 0 $&amp1n 1.900e9 ]
alter @vn2[sin] = [ 0 $&amp2n 1.920e9 ]

* record 100 ns after 100 ns of settling
save vdp#branch vdn#branch rfp rfn
tran 2.5p 200n 100.0025n 2.5p
linearize
let t = time
let idiff = vdn#branch - vdp#branch
let vpin = v(rfp) - v(rfn)

* take bins on the 20 MHz grid
* The odd 10 MHz bins hold no product of the two tones, so they give the floor.
let i1880 = 2 * sqrt(mean(idiff * cos(2 * pi * 1.880e9 * t))^2 + mean(idiff * sin(2 * pi * 1.880e9 * t))^2)
let i1900 = 2 * sqrt(mean(idiff * cos(2 * pi * 1.900e9 * t))^2 + mean(idiff * sin(2 * pi * 1.900e9 * t))^2)
let i1920 = 2 * sqrt(mean(idiff * cos(2 * pi * 1.920e9 * t))^2 + mean(idiff * sin(2 * pi * 1.920e9 * t))^2)
let i1940 = 2 * sqrt(mean(idiff * cos(2 * pi * 1.940e9 * t))^2 + mean(idiff * sin(2 * pi * 1.940e9 * t))^2)
let i1890 = 2 * sqrt(mean(idiff * cos(2 * pi * 1.890e9 * t))^2 + mean(idiff * sin(2 * pi * 1.890e9 * t))^2)
let i1910 = 2 * sqrt(mean(idiff * cos(2 * pi * 1.910e9 * t))^2 + mean(idiff * sin(2 * pi * 1.910e9 * t))^2)
let i1930 = 2 * sqrt(mean(idiff * cos(2 * pi * 1.930e9 * t))^2 + mean(idiff * sin(2 * pi * 1.930e9 * t))^2)
let v1900 = 2 * sqrt(mean(vpin * cos(2 * pi * 1.900e9 * t))^2 + mean(vpin * sin(2 * pi * 1.900e9 * t))^2)
let v1920 = 2 * sqrt(mean(vpin * cos(2 * pi * 1.920e9 * t))^2 + mean(vpin * sin(2 * pi * 1.920e9 * t))^2)

* refer the intercept to the pins, worse side
let pin1_dbm = 10 * log10(v1900^2 / 200 / 1e-3)
let pin2_dbm = 10 * log10(v1920^2 / 200 / 1e-3)
let iip3_low = pin1_dbm + 10 * log10(i1900 / i1880)
let iip3_high = pin2_dbm + 10 * log10(i1920 / i1940)
let iip3_dbm = (iip3_low + iip3_high - abs(iip3_low - iip3_high)) / 2
let gm_tone_ms = i1900 / v1900 * 1e3
let im3_worst = (i1880 + i1940 + abs(i1880 - i1940)) / 2
let floor_pair = (i1890 + i1910 + abs(i1890 - i1910)) / 2
let floor_worst = (floor_pair + i1930 + abs(floor_pair - i1930)) / 2
let im3_dbc = 20 * log10(im3_worst / i1900)
let floor_dbc = 20 * log10(floor_worst / i1900)
let im3_over_floor_db = im3_dbc - floor_dbc
print pin1_dbm pin2_dbm gm_tone_ms im3_dbc floor_dbc im3_over_floor_db iip3_low iip3_high iip3_dbm
.endc
.end
