* Fenmix top level

.subckt fenmix VDD VSS RFP RFN LOP LON IREF EN IFP IFN params: c_coil=0

* degeneration coil, Q 10 at 1.9 GHz
.param l_deg=8.75n
.param r_coil={2 * 3.14159265 * 1.9e9 * l_deg / 10}

xbias VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM PB_LOAD fenmix_bias
xcm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G LON_G ICM EN ENB fenmix_cm
xcore VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL PB_LOAD fenmix_core
xbuffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB fenmix_buffer

* coils outside the drawn core, from each degeneration pin to the tail
ldegp DEGP coil_p {l_deg}
rdegp coil_p TAIL {r_coil}
ldegn DEGN coil_n {l_deg}
rdegn coil_n TAIL {r_coil}

* routes outside the drawn core, never extracted
* coil pins out to the coils
croute_degp DEGP VSS 20f
croute_degn DEGN VSS 20f
croute_tail TAIL VSS 20f

* what your floorplan adds at each coil terminal, set from the testbench
ccoil_degp DEGP VSS {c_coil}
ccoil_degn DEGN VSS {c_coil}

* gate feeds from fenmix_cm to the core edge
croute_rfp RFP_G VSS 15f
croute_rfn RFN_G VSS 15f
croute_lop LOP_G VSS 15f
croute_lon LON_G VSS 15f

.ends fenmix
