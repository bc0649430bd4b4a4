* Headroom test core from the schematic

.subckt fenmix_core VDD VSS OUTP NB
xgm VSS OUTP NB fenmix_gm
xload VDD OUTP fenmix_load
cout OUTP VSS 30f
.ends fenmix_core
