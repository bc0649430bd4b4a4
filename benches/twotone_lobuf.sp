Fenmix two-tone testbench, buffered LO
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* source EMF per side for -25 dBm a tone at the pins, the buffered LO at -10 dBm across the
* termination with LOBUF high, the direct LO sources idle on their 50 ohm
.param a_rf1=12.75m a_rf2=12.75m a_lo=0 a_lob=141.4m
.param en_from={vdd} en_to={vdd} t_en=0
.param lobuf_from={vdd} lobuf_to={vdd} t_lobuf=0

* integration settings, which the tolerance run halves from the command line
.param tran_reltol=1e-3 tran_step=2p t_settle=100n
.csparam settle_run={t_settle}
.csparam reltol_run={tran_reltol}
.csparam step_run={tran_step}

* KLU gives the default solver's figures to the printed digit in less time (design notes,
* section CPU time); it breaks .noise, so it stays out of the noise decks
.options klu

.control
set num_threads=1
option reltol=$&reltol_run
echo "twotone: reltol $reltol, maximum step $&step_run s"

* keep only what the figures read, because the extracted core has hundreds of nodes
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* settle 100 ns, because with the buffered LO the gate nodes settle to their DC level through the
* cm block's gate resistors for tens of ns, and after 40 ns at slow the tones' slow change of gain
* put sidebands 7.6 dB under the IM3 into the empty bins; then record two 50 ns periods of the
* 20 MHz grid at a 2 ps step, one record without the 3 dB step, so that CI keeps its count budget
let stop_run = settle_run + 100e-9
tran $&step_run $&stop_run $&settle_run $&step_run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata twotone_base.dat vif vrf

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
