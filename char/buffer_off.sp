* Buffer disabled with the LO running

.param lo_peak=0.4

* supply
vdd VDD 0 {vdd}

* power-down state of the bias and common-mode blocks
venb ENB 0 {vdd}
vnb NB_BUF 0 0
vlocm lo_cm 0 {vdd}
* the injector gate line is pulled to VDD

* LO from 50 ohm through the coupling caps and gate resistors
vlop lop_source 0 dc 0 sin(0 {lo_peak} 1.8e9 0 0 0)
vlon lon_source 0 dc 0 sin(0 {lo_peak} 1.8e9 0 0 180)
rlop lop_source lop 50
rlon lon_source lon 50
xclop lop LOP_G sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xclon lon LON_G sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xrbp LOP_G lo_cm 0 sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1
xrbn LON_G lo_cm 0 sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1

* core wire loads, as in fenmix_core; DP and DN are left open because the tail is off
cdp DP 0 45f
cdn DN 0 45f
coutp OUTP 0 40f
coutn OUTN 0 40f
clop LOP_G 0 20f
clon LON_G 0 20f

* IF load
cifp IFP 0 2p
cifn IFN 0 2p
rif IFP IFN 1k

* devices under test
xq 0 LOP_G LON_G DP DN OUTP OUTN fenmix_quad
xl VDD 0 OUTP OUTN VDD fenmix_load
xb VDD 0 OUTP OUTN IFP IFN NB_BUF ENB fenmix_buffer

.control
set num_threads=1
option noinit

* average over 36 LO periods after four gate-network time constants
save v(vdd) v(ifp) v(ifn) v(outp) v(lop_g) v(dp) i(vdd)
tran 5p 60n 0 5p
meas tran idd_avg avg i(vdd) from=40n to=60n
meas tran ifp_max max v(ifp) from=40n to=60n
meas tran ifn_max max v(ifn) from=40n to=60n
meas tran ifp_min min v(ifp) from=40n to=60n
meas tran ifn_min min v(ifn) from=40n to=60n
meas tran outp_v avg v(outp) from=40n to=60n
let idd_off_ua = abs(idd_avg) * 1e6
let if_off_mv = 1e3 * max(max(abs(ifp_max), abs(ifn_max)), max(abs(ifp_min), abs(ifn_min)))
echo idd_off_ua = $&idd_off_ua
echo if_off_mv = $&if_off_mv

* find the worst gate-drain and gate-source voltage on the quad
let gate_drain = abs(v(lop_g) - v(outp))
let gate_source = abs(v(lop_g) - v(dp))
meas tran oxide_gd_v max gate_drain from=40n to=60n
meas tran oxide_gs_v max gate_source from=40n to=60n

* take the static leakage with the LO stopped
op
let idd_static_na = abs(i(vdd)) * 1e9
let header_leak_na = abs(@m.xb.xm3.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo idd_static_na = $&idd_static_na
echo header_leak_na = $&header_leak_na
quit
.endc
.end
