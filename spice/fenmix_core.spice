* Fenmix Gilbert core

.subckt fenmix_core VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL PB_LOAD IFW

xgm VSS RFP_G RFN_G DP DN DEGP DEGN TAIL NB_TAIL fenmix_gm
xquad VSS LOP_G LON_G DP DN OUTP OUTN fenmix_quad
xload VDD VSS OUTP OUTN PB_LOAD IFW fenmix_load

.ends fenmix_core
