Fenmix comparison run, one tone, extracted core
* The model testbench puts the corner header, the cell netlists, the upper levels that the
* netlist does not define and the fixture before this deck.

vdd vdd 0 {vdd}

* one tone of -25 dBm at the pins, LO running
.param a_rf1=12.75m a_rf2=0 a_lo=0.4
.param en_from={vdd} en_to={vdd} t_en=0

* KLU and a 4 ps maximum step, as in the gain testbench: against the default solver at 2 ps they move
* the gain by under 0.001 dB at every corner (design notes, section CPU time)
.options klu

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* settle 10 ns, as the gain testbench does, then two 10 ns periods of the 100 MHz grid
tran 4p 30n 10n 4p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata compare.dat vif vrf

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
