* Fenmix testbench fixture

* device under test
xdut vdd 0 rfp rfn lop lon iref en ifp ifn degp degn tail lobp lobn lobuf ifw fenmix

* degeneration coils of Q 10 at 1.9 GHz, from each coil pin to the tail
.param l_deg=8.25n
.param r_coil={2 * 3.14159265 * 1.9e9 * l_deg / 10}
ldegp degp coil_p {l_deg}
rdegp coil_p tail {r_coil}
ldegn degn coil_n {l_deg}
rdegn coil_n tail {r_coil}

* routes from the coil pins out to the coils
croute_degp degp 0 20f
croute_degn degn 0 20f
croute_tail tail 0 20f

* what your floorplan adds at each coil terminal, none unless c_coil is set
.param c_coil=0
ccoil_degp degp 0 {c_coil}
ccoil_degn degn 0 {c_coil}

* tone plan, which the IF response moves from the command line
.param f_rf1=1.9e9 f_rf2=1.92e9 f_lo=1.8e9

* RF tones from 50 ohm per side
vrf1p rfp_1 0 sin(0 {a_rf1} {f_rf1})
vrf2p rfp_2 rfp_1 sin(0 {a_rf2} {f_rf2})
rrfp rfp_2 rfp 50
vrf1n rfn_1 0 sin(0 {-a_rf1} {f_rf1})
vrf2n rfn_2 rfn_1 sin(0 {-a_rf2} {f_rf2})
rrfn rfn_2 rfn 50

* LO from 50 ohm per side
vlop lop_1 0 sin(0 {a_lo} {f_lo})
rlop lop_1 lop 50
vlon lon_1 0 sin(0 {-a_lo} {f_lo})
rlon lon_1 lon 50

* buffered LO from 50 ohm per side into the on-chip 100 ohm termination, idle unless a_lob is set;
* 141.4 mV a side gives -10 dBm across a matched termination
.param a_lob=0
vlobp lobp_1 0 sin(0 {a_lob} {f_lo})
rlobp lobp_1 lobp 50
vlobn lobn_1 0 sin(0 {-a_lob} {f_lo})
rlobn lobn_1 lobn 50

* LO buffer select with a real edge, low unless set
.param lobuf_from=0 lobuf_to=0 t_lobuf=0 lobuf_width=1
vlobuf lobuf_1 0 pulse({lobuf_from} {lobuf_to} {t_lobuf} 1n 1n {lobuf_width} 2)
rlobuf lobuf_1 lobuf 100

* wide-IF select with a real edge, low unless set
.param ifw_from=0 ifw_to=0 t_ifw=0 ifw_width=1
vifw ifw_1 0 pulse({ifw_from} {ifw_to} {t_ifw} 1n 1n {ifw_width} 2)
rifw ifw_1 ifw 100

* 10 uA reference with finite compliance
* The source folds back to zero within about 0.1 V of its own rail, so an open IREF
* pin draws nothing and settles at a defined voltage. A kit diode clamp in its place
* stopped the disabled operating point from converging.
vref ref_rail 0 {vdd}
biref ref_rail iref_src i=10u*tanh((v(ref_rail) - v(iref_src)) / 0.05)
viref iref_src iref 0

* enable driver with a real edge
ven en_1 0 pulse({en_from} {en_to} {t_en} 1n 1n 1 2)
ren en_1 en 100

* IF load
cifp ifp 0 2p
cifn ifn 0 2p
rif ifp ifn 1k
