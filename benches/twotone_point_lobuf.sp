Fenmix two-tone point testbench, buffered LO
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* source EMF per side, 12.75 mV for -25 dBm a tone at the pins, the buffered LO at -10 dBm
* across the termination with LOBUF high, the direct LO sources idle on their 50 ohm
.param a_rf=12.75m
.param a_rf1={a_rf} a_rf2={a_rf} a_lo=0 a_lob=141.4m
.param en_from={vdd} en_to={vdd} t_en=0
.param lobuf_from={vdd} lobuf_to={vdd} t_lobuf=0

* KLU gives the default solver's figures to the printed digit in less time (design notes,
* section CPU time); it breaks .noise, so it stays out of the noise decks
.options klu

.control
set num_threads=1

* keep only what the figures read, because the extracted core has hundreds of nodes
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* settle 100 ns, as the buffered two-tone testbench does, then record two 50 ns periods of the 20 MHz grid at a 2 ps step
tran 2p 200n 100n 2p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata twotone_base.dat vif vrf

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
