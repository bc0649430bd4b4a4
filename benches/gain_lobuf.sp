Fenmix one-tone gain testbench, buffered LO
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include build/lvs/fenmix_core.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* the two-tone testbench's worse tone alone, -25 dBm at the pins, IF at 120 MHz
.param a_rf1=0 a_rf2=12.75m
.param en_from={vdd} en_to={vdd} t_en=0

* buffered LO at -10 dBm across the termination, the direct LO sources idle on their 50 ohm
.param a_lo=0 a_lob=141.4m
.param lobuf_from={vdd} lobuf_to={vdd} t_lobuf=0

* record length, one period of the 40 MHz grid unless the IF response asks for more
.param t_record=25n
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
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lop_g) v(xdut.lon_g) v(xdut.outp) v(xdut.outn) v(xdut.xcore.dp) v(xdut.xcore.dn)
set wr_singlescale
set wr_vecnames

* settle 10 ns, then record at the maximum step; records after 10 to 40 ns of settling give the
* gain within 0.003 dB at every corner (design notes, section CPU time)
let stop_run = 10e-9 + record_run
tran $&step_run $&stop_run 10n $&step_run

* write the gate nodes at the simulator's own time points, for the LO edge, peak and oxide
let lop_g = v(xdut.lop_g)
let lon_g = v(xdut.lon_g)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
wrdata lo_drive.dat lop_g lon_g outp outn dp dn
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
