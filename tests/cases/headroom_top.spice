* Headroom test top level

.subckt fenmix VDD VSS EN OUTP
xbias VDD VSS EN ENB NB fenmix_bias
xcore VDD VSS OUTP NB fenmix_core
.ends fenmix
