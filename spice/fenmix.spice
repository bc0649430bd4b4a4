* Fenmix top level

.subckt fenmix VDD VSS RFP RFN LOP LON IREF EN IFP IFN DEGP DEGN TAIL

xbias VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM PB_LOAD fenmix_bias
xcm VDD VSS RFP RFN LOP LON RFP_G RFN_G LOP_G LON_G ICM EN ENB fenmix_cm
xcore VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL PB_LOAD fenmix_core
xbuffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB fenmix_buffer

* gate feeds from fenmix_cm to the core edge, estimated until the top level is extracted
croute_rfp RFP_G VSS 15f
croute_rfn RFN_G VSS 15f
croute_lop LOP_G VSS 15f
croute_lon LON_G VSS 15f

.ends fenmix
