Fenmix IF offset testbench
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* LO running, RF sources at zero amplitude
.param a_rf1=0 a_rf2=0 a_lo=0.4
.param en_from={vdd} en_to={vdd} t_en=0

* KLU gives the default solver's figures to the printed digit in less time (design notes,
* section CPU time); it breaks .noise, so it stays out of the noise decks
.options klu

* maximum time step, which a tolerance run can move from the command line; 40 ps gave each sample's
* offset of 20 ps within 0.03 mV at tt and slow when the average ran from 20 to 40 ns, and 80 ps moved
* the figure by up to 0.54 mV (design notes, section CPU time)
.param tran_step=40p
.csparam step_run={tran_step}

.control
set num_threads=1

* keep only what the figures read, because the extracted core has hundreds of nodes
save v(ifp) v(ifn)

* average the differential IF over 18 LO periods after 10 ns of settling, which gives each sample's
* offset of a 20 ns average after 20 ns within 0.01 mV at tt and slow (design notes, section CPU time)
tran $&step_run 20n 10n $&step_run
let vdiff = v(ifp) - v(ifn)
meas tran offset_v avg vdiff from=10n to=20n
let offset_mv = offset_v * 1e3
echo "offset_mv = $&offset_mv"

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
