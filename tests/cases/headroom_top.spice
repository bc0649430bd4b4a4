* Headroom test top level and fixture

.subckt fenmix VDD VSS EN OUTP
xbias VDD VSS EN ENB NB fenmix_bias
xcore VDD VSS OUTP NB fenmix_core
.ends fenmix

xdut vdd 0 en outp fenmix
