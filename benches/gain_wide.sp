Fenmix one-tone gain testbench, wide IF
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include build/lvs/fenmix_core.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* IFW high and the LO at 1.600 GHz, so that one tone of -25 dBm at 1.900 GHz lands at a 300 MHz IF
.param a_rf1=0 a_rf2=12.75m a_lo=0.4
.param f_rf2=1.9e9 f_lo=1.6e9
.param en_from={vdd} en_to={vdd} t_en=0
.param ifw_from={vdd} ifw_to={vdd} t_ifw=0

* record length, one period of the 100 MHz grid unless the IF response asks for more
.param t_record=10n
.csparam record_run={t_record}
.csparam rf_run={f_rf2}
.csparam lo_run={f_lo}

* maximum time step, which a tolerance run can move from the command line; 4 ps gives the
* gain of 2 ps within 0.001 dB at every corner, while IM3 needs the two-tone's 2 ps
* (design notes, section CPU time)
.param tran_step=4p
.csparam step_run={tran_step}

* KLU gives the default solver's figures to the printed digit in less time (design notes,
* section CPU time); it breaks .noise, so it stays out of the noise decks
.options klu

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* settle 10 ns, then record at the maximum step; records after 10 to 40 ns of settling give the
* gain within 0.003 dB at every corner (design notes, section CPU time)
let stop_run = 10e-9 + record_run
tran $&step_run $&stop_run 10n $&step_run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata gain.dat vif vrf

* the tone plan for the post script, in words so that it is not read as a figure
echo "gain: tones at $&rf_run Hz RF and $&lo_run Hz LO"

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
