Fenmix behavioural view at the typical corner
* Run from the project's root after make build/view/fenmix_view.osdi: ngspice -b view/example.sp
* Take fenmix_view_slow or fenmix_view_fast for the other corners, with their supply.
.include view/fenmix_view.lib

.param vdd=1.8 a_rf=12.75m a_lo=0.4
vdd vdd 0 {vdd}

* the mixer, its degeneration coils of Q 10 at 1.9 GHz, 8.25 nH from each coil pin to TAIL
nmixer vdd 0 rfp rfn lop lon iref en ifp ifn degp degn tail lobp lobn lobuf ifw fenmix_view_tt
ldegp degp coil_p 8.25n
rdegp coil_p tail 9.85
ldegn degn coil_n 8.25n
rdegn coil_n tail 9.85

* one RF tone at 1.900 GHz, -25 dBm at the pins, and the LO at 1.800 GHz, each from 50 ohm a side
vrfp rfp_1 0 sin(0 {a_rf} 1.9e9)
rrfp rfp_1 rfp 50
vrfn rfn_1 0 sin(0 {-a_rf} 1.9e9)
rrfn rfn_1 rfn 50
vlop lop_1 0 sin(0 {a_lo} 1.8e9)
rlop lop_1 lop 50
vlon lon_1 0 sin(0 {-a_lo} 1.8e9)
rlon lon_1 lon 50

* buffered LO idle on its termination, enabled, direct LO and default IF
rlobp lobp 0 50
rlobn lobn 0 50
ven en 0 {vdd}
vlobuf lobuf 0 0
vifw ifw 0 0

* 10 uA into IREF
iref vdd iref 10u

* IF load
cifp ifp 0 2p
cifn ifn 0 2p
rif ifp ifn 1k

.control
pre_osdi build/view/fenmix_view.osdi
set num_threads=1

* settle 20 ns, then record four periods of the 100 MHz IF at the view's 8 ps step
tran 8p 60n 20n 8p
meas tran supply avg i(vdd) from=20n to=60n
meas tran if_level avg v(ifp) from=20n to=60n
meas tran if_high max v(ifp) from=20n to=60n
meas tran if_low min v(ifp) from=20n to=60n
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
linearize vif vrf

* the IF at 100 MHz over the RF at the pins is the conversion gain
fourier 100e6 vif
fourier 1.9e9 vrf
.endc
.end
