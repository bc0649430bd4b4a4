* Fenmix top level

.subckt fenmix VDD VSS RFP RFN LOP LON IREF EN IFP IFN

* degeneration coil, Q 10 at 1.9 GHz
.param l_deg=6.5n
.param r_coil={2 * 3.14159265 * 1.9e9 * l_deg / 10}

xbias VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM fenmix_bias
xcm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G LON_G ICM EN ENB fenmix_cm
xcore VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL fenmix_core
xbuffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB fenmix_buffer

* coils outside the drawn core, from each degeneration pin to the tail
ldegp DEGP coil_p {l_deg}
rdegp coil_p TAIL {r_coil}
ldegn DEGN coil_n {l_deg}
rdegn coil_n TAIL {r_coil}

.ends fenmix
