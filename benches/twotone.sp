Fenmix two-tone testbench
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* source EMF per side for -25 dBm a tone at the pins
.param a_rf1=12.75m a_rf2=12.75m a_lo=0.4
.param en_from={vdd} en_to={vdd} t_en=0

* integration settings, which the tolerance run halves from the command line
.param tran_reltol=1e-3 tran_step=2p t_settle=60n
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

* settle 60 ns unless a settling run moves t_settle, then record two 50 ns periods of the 20 MHz
* grid at a 2 ps step. The quad gates' DC drifts by about 10 mV over the first 100 ns as the LO
* starts, and after 40 ns at slow the IM3 stood only 12 dB over the sidebands of that drift
let stop_run = settle_run + 100e-9
tran $&step_run $&stop_run $&settle_run $&step_run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata twotone_base.dat vif vrf

* repeat with both tones 3 dB higher
alterparam a_rf1=18.01m
alterparam a_rf2=18.01m

* count the accepted time points before reset clears them
rusage accept totalcputime
reset

* reset drops the save list, so name the vectors again
save v(ifp) v(ifn) v(rfp) v(rfn)
tran $&step_run $&stop_run $&settle_run $&step_run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata twotone_step.dat vif vrf

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
