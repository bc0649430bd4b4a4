* Fenmix macro

.subckt fenmix VDD VSS RFP RFN LOP LON IREF EN IFP IFN DEGP DEGN TAIL LOBP LOBN LOBUF IFW

xbias VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM PB_LOAD fenmix_bias
xcm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G LON_G ICM EN ENB LOBUF fenmix_cm
xcore VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL PB_LOAD IFW fenmix_core
xbuffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB IFW fenmix_buffer
xlobuf VDD VSS LOBP LOBN LOBUF EN LOP_G LON_G fenmix_lobuf

.ends fenmix
