* Fenmix Gilbert core

.subckt fenmix_core VDD VSS RFP_G RFN_G LOP_G LON_G OUTP OUTN DEGP DEGN TAIL NB_TAIL PB_LOAD

xgm VSS RFP_G RFN_G DP DN DEGP DEGN TAIL NB_TAIL fenmix_gm
xquad VSS LOP_G LON_G DP DN OUTP OUTN fenmix_quad
xload VDD VSS OUTP OUTN PB_LOAD fenmix_load

* Estimated wire loads from the floorplan, at 0.2 to 0.3 fF/um of metal over the arrays.
* Drop them once the core is extracted.

* pair drains up to the quad sources directly above, straps across both arrays
cdp DP VSS 45f
cdn DN VSS 45f

* pair sources to Rs (30 fF) and Rs to the coil pins (30 fF)
* SP and SN lie inside fenmix_gm, so their share is lumped here. The 40 ohm between SP and
* DEGP is small against the 2.8 kohm of 30 fF at 1.9 GHz.
cdegp DEGP VSS 60f
cdegn DEGN VSS 60f

* quad drains across the load array, over to the injectors beside it and out to the buffer
coutp OUTP VSS 40f
coutn OUTN VSS 40f

* injector gate line from the core edge to the injector pair
cpb PB_LOAD VSS 20f

* tail drain to the coil pins at the core edge, about 100 um of wide metal
ctail TAIL VSS 30f

* LO entry at the core edge to the cross-coupled quad gates, about 80 um each
clop LOP_G VSS 20f
clon LON_G VSS 20f

.ends fenmix_core
