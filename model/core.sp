* Fenmix core block: transconductor and quad into the load and buffer

* source EMF per side, as in the two-tone testbench, and the LO drive
.param a_rf1=12.75m a_rf2=12.75m a_lo=0.4 f_lo=1.8e9

* supply, enable, and the LO mode, direct unless a stimulus line sets lobuf_level
vdd vdd 0 {vdd}
ven en 0 {vdd}
.param lobuf_level=0
vlobuf lobuf 0 {lobuf_level}

* the IF mode, narrow unless a stimulus line sets ifw_level
.param ifw_level=0
vifw ifw 0 {ifw_level}

* 10 uA reference that folds back within about 0.1 V of its own rail
vref ref_rail 0 {vdd}
biref ref_rail iref_src i=10u*tanh((v(ref_rail) - v(iref_src)) / 0.05)
viref iref_src iref 0

xbias vdd 0 iref en enb nb_tail nb_buf icm pb_load fenmix_bias_model

* RF tones from 50 ohm per side, 1 V differential for AC
* The source resistors are held at 290 K, so a .noise run of this circuit
* counts the source noise at the standard temperature at every corner.
vrf1p rfp_1 0 dc 0 ac 0.5 sin(0 {a_rf1} 1.9e9)
vrf2p rfp_2 rfp_1 sin(0 {a_rf2} 1.92e9)
rrfp rfp_2 rfp 50 temp=16.85
vrf1n rfn_1 0 dc 0 ac 0.5 180 sin(0 {-a_rf1} 1.9e9)
vrf2n rfn_2 rfn_1 sin(0 {-a_rf2} 1.92e9)
rrfn rfn_2 rfn 50 temp=16.85

* LO from 50 ohm per side
vlop lop_1 0 sin(0 {a_lo} {f_lo})
rlop lop_1 lop 50
vlon lon_1 0 sin(0 {-a_lo} {f_lo})
rlon lon_1 lon 50

* buffered LO from 50 ohm per side into the termination, idle unless a_lob is set
.param a_lob=0
vlobp lobp_1 0 sin(0 {a_lob} {f_lo})
rlobp lobp_1 lobp 50
vlobn lobn_1 0 sin(0 {-a_lob} {f_lo})
rlobn lobn_1 lobn 50
xlobuf vdd 0 lobp lobn lobuf en lop_g lon_g fenmix_lobuf_model

xcm vdd 0 rfp rfn lop lon rfp_g rfn_g lop_g lon_g icm en enb lobuf fenmix_cm_model

* transconductor, its copy with the pair sources SP and SN as ports
xgm 0 rfp_g rfn_g dp_gm dn_gm degp degn tail nb_tail sp sn fenmix_gm_nodes

* degeneration coils of Q 10 and their routes
ldegp degp coil_p {l_deg}
rdegp coil_p tail {r_coil}
ldegn degn coil_n {l_deg}
rdegn coil_n tail {r_coil}
croute_degp degp 0 {c_route_degp}
croute_degn degn 0 {c_route_degn}
croute_tail tail 0 {c_route_tail}

* drain current probes, from the quad's DP and DN into the pair
vdrain_p dp dp_gm 0
vdrain_n dn dn_gm 0

xquad 0 lop_g lon_g dp dn outp_q outn_q fenmix_quad

* quad output probes, from the load's OUTP and OUTN into the quad
vquad_p outp outp_q 0
vquad_n outn outn_q 0

xload vdd 0 outp outn pb_load ifw fenmix_load
xbuffer vdd 0 outp outn ifp ifn nb_buf enb ifw fenmix_buffer_model

* the core's share of the macro's extracted wiring, lumped
xwiring vdd 0 rfp_g rfn_g lop_g lon_g dp dn dp_gm dn_gm sp sn degp degn tail nb_tail outp outn pb_load
+ ifw fenmix_core_wiring

* IF load
cifp ifp 0 2p
cifn ifn 0 2p
rif ifp ifn 1k
