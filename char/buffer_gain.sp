* Buffer gain into the IF load

* supply
vdd VDD 0 {vdd}

* loads with the quad stand-in, 1 mA a side and a differential test current
* injector bias, the diode of fenmix_bias at 100 uA
ipb PB_LOAD 0 100u
xmpb PB_LOAD PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=270 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

xl VDD 0 OUTP OUTN PB_LOAD fenmix_load
ioutp OUTP 0 dc 1m ac 1m 0
ioutn OUTN 0 dc 1m ac 1m 180
coutp OUTP 0 40f
coutn OUTN 0 40f

* buffer bias, 2-finger diode at 100 uA
inb 0 NB_BUF 100u
xmnb NB_BUF NB_BUF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
venb ENB 0 0

* IF load
cifp IFP 0 2p
cifn IFN 0 2p
rif IFP IFN 1k

xb VDD 0 OUTP OUTN IFP IFN NB_BUF ENB fenmix_buffer

.control
set num_threads=1

* solve the operating point
op
echo outp_v = $&v(outp)
echo ifp_v = $&v(ifp)
echo ifn_v = $&v(ifn)
echo nb_buf_v = $&v(nb_buf)
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
let follower_id = @m.xb.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
let follower_gm = @m.xb.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let follower_gds = @m.xb.xm1.msky130_fd_pr__nfet_01v8[gds] * 1e3
let sink_id = @m.xb.xm5.msky130_fd_pr__nfet_01v8[id] * 1e3
let sink_gds = @m.xb.xm5.msky130_fd_pr__nfet_01v8[gds] * 1e3
let header_drop = (v(vdd) - v(xb.drainp)) * 1e3
let follower_margin = (@m.xb.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let sink_margin = (@m.xb.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm5.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let sink_vdsat = @m.xb.xm5.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
echo follower_id_ma = $&follower_id
echo follower_gm_ms = $&follower_gm
echo follower_gds_ms = $&follower_gds
echo sink_id_ma = $&sink_id
echo sink_gds_ms = $&sink_gds
echo sink_vdsat_mv = $&sink_vdsat
echo header_drop_mv = $&header_drop
echo follower_margin_mv = $&follower_margin
echo sink_margin_mv = $&sink_margin

* sweep the differential gain
ac dec 20 1e6 1e10
let gain = (v(ifp) - v(ifn)) / (v(outp) - v(outn))
let gain_db = vdb(ifp, ifn) - vdb(outp, outn)
meas ac buffer_gain_db find gain_db at=1e8
meas ac buffer_dc_db find gain_db at=1e6
let gain_ph = 180 / pi * cph(gain)
meas ac buffer_phase_deg find gain_ph at=1e8
quit
.endc
.end
