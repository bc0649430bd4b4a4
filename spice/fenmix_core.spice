* Fenmix Gilbert core

.subckt fenmix_core VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL

xgm VSS RFP_G RFN_G DP DN DEGP DEGN TAIL NB_TAIL fenmix_gm
xquad VSS LOP_G LON_G DP DN OUTP OUTN fenmix_quad
xload VDD VSS OUTP OUTN fenmix_load

* Estimated wire loads at 0.2 to 0.3 fF/um of metal over the arrays. Drop them once the
* core is extracted.

* pair drains to quad sources, about 50 um each. They are kept short and symmetric because
* this capacitance steals RF current at 1.9 GHz.
cdp DP VSS 15f
cdn DN VSS 15f

* quad drains across the load array and out to the buffer, about 120 um each
coutp OUTP VSS 30f
coutn OUTN VSS 30f

* tail drain to the coil pins at the core edge, about 100 um of wide metal
ctail TAIL VSS 30f

* LO entry at the core edge to the cross-coupled quad gates, about 80 um each
clop LOP_G VSS 20f
clon LON_G VSS 20f

.ends fenmix_core
