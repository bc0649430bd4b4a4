Fenmix two-tone testbench, wide IF
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* IFW high and the LO at 1.600 GHz, so that -25 dBm tones at 1.900 and 1.920 GHz land at 300 and 320 MHz
.param a_rf=12.75m
.param a_rf1={a_rf} a_rf2={a_rf} a_lo=0.4
.param f_lo=1.6e9
.csparam lo_run={f_lo}
.param en_from={vdd} en_to={vdd} t_en=0
.param ifw_from={vdd} ifw_to={vdd} t_ifw=0

* KLU gives the default solver's figures to the printed digit in less time (design notes,
* section CPU time); it breaks .noise, so it stays out of the noise decks
.options klu

.control
set num_threads=1

* keep only what the figures read, because the extracted core has hundreds of nodes
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* settle 60 ns, as the two-tone testbench does, then record two 50 ns periods of the 20 MHz grid at a 2 ps step
tran 2p 160n 60n 2p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata twotone_base.dat vif vrf

* the LO for the post script, in words so that it is not read as a figure
echo "twotone: LO at $&lo_run Hz"

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
