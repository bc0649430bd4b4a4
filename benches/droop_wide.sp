Fenmix IF droop testbench, wide IF
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include build/lvs/fenmix_core.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* IFW high and the LO at 1.600 GHz, with -25 dBm tones at 1.700 and 1.850 GHz, so that one record
* gives the gain at 100 and 250 MHz IFs; their third-order products fall at 50 and 400 MHz
.param a_rf1=12.75m a_rf2=12.75m a_lo=0.4
.param f_rf1=1.7e9 f_rf2=1.85e9 f_lo=1.6e9
.param en_from={vdd} en_to={vdd} t_en=0
.param ifw_from={vdd} ifw_to={vdd} t_ifw=0
.csparam low_run={f_rf1}
.csparam high_run={f_rf2}
.csparam lo_run={f_lo}

* maximum time step, as the one-tone gain testbench's
.param tran_step=4p
.csparam step_run={tran_step}
.options klu

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* settle 10 ns, then record one 20 ns period of the 50 MHz grid
tran $&step_run 30n 10n $&step_run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let vifp = v(ifp)
let vifn = v(ifn)
wrdata droop.dat vif vrf vifp vifn

* the tone plan for the post script, in words so that it is not read as a figure
echo "droop: tones at $&low_run and $&high_run Hz RF and $&lo_run Hz LO"

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
