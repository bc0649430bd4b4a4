Fenmix wake-up testbench, buffered LO
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* one tone at -25 dBm, EN rising at 20 ns with a 1 ns edge, LOBUF high throughout and the
* buffered LO at -10 dBm across the termination, the direct LO sources idle on their 50 ohm
.param a_rf1=12.75m a_rf2=0 a_lo=0 a_lob=141.4m
.param en_from=0 en_to={vdd} t_en=20n
.param lobuf_from={vdd} lobuf_to={vdd} t_lobuf=0

* maximum time step, which a tolerance run can move from the command line; 40 ps gives the
* wake-up of 20 ps within one 1 ns hop of the envelope at every corner (design notes, section CPU time)
.param tran_step=40p
.csparam step_run={tran_step}

* KLU gives the default solver's figures to the printed digit in less time (design notes,
* section CPU time); it breaks .noise, so it stays out of the noise decks
.options klu

.control
set num_threads=1

* keep only what the figures read, because the extracted core has hundreds of nodes
save v(ifp) v(ifn) v(en) v(vdd)
set wr_singlescale
set wr_vecnames

* wake from EN low, 600 ns past the edge, so that a wake-up at the 500 ns limit still shows
* the 100 ns of settled amplitude that the post script asks for
tran $&step_run 620n 0 $&step_run
let supply_now = v(vdd)[0]
set supply = $&supply_now
linearize v(ifp) v(ifn) v(en)
let vif = v(ifp) - v(ifn)
let ven = v(en)
wrdata wakeup_step.dat vif ven

* reference with EN high from the start
alterparam en_from=$supply

* count the accepted time points before reset clears them
rusage accept totalcputime
reset

* reset drops the save list, so name the vectors again
save v(ifp) v(ifn) v(en) v(vdd)
tran $&step_run 100n 0 $&step_run
linearize v(ifp) v(ifn)
let vif = v(ifp) - v(ifn)
wrdata wakeup_ref.dat vif

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
