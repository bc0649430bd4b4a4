Fenmix IF droop testbench, wide IF
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include build/lvs/fenmix_core.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* IFW high and one tone of -25 dBm at 1.900 GHz, with the LO at 1.800 GHz for a 100 MHz IF and
* then at 1.650 GHz for a 250 MHz IF, so that the RF path is the same in both records
.param a_rf1=0 a_rf2=12.75m a_lo=0.4
.param f_rf2=1.9e9 f_lo=1.8e9
.param f_lo_high=1.65e9
.param en_from={vdd} en_to={vdd} t_en=0
.param ifw_from={vdd} ifw_to={vdd} t_ifw=0
.csparam rf_run={f_rf2}
.csparam lo_run={f_lo}
.csparam high_run={f_lo_high}

* maximum time step, as the one-tone gain testbench's
.param tran_step=4p
.csparam step_run={tran_step}
.options klu

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* settle 10 ns, then record one 20 ns period of the 50 MHz grid at each LO
tran $&step_run 30n 10n $&step_run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let vifp = v(ifp)
let vifn = v(ifn)
wrdata droop_low.dat vif vrf vifp vifn

* the tone plan of each record for the post script, in words so that it is not read as a figure
echo "droop: droop_low.dat at $&rf_run Hz RF and $&lo_run Hz LO"

* move the LO for the upper IF
alterparam f_lo=$&high_run

* count the accepted time points before reset clears them
rusage accept totalcputime
reset

* reset drops the save list, so name the vectors again
save v(ifp) v(ifn) v(rfp) v(rfn)
tran $&step_run 30n 10n $&step_run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let vifp = v(ifp)
let vifn = v(ifn)
wrdata droop_high.dat vif vrf vifp vifn
echo "droop: droop_high.dat at $&rf_run Hz RF and $&lo_run Hz LO"

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
