Fenmix one-tone gain testbench
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/lvs/fenmix_core.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* the two-tone testbench's worse tone alone, -25 dBm at the pins, IF at 120 MHz
.param a_rf1=0 a_rf2=12.75m a_lo=0.4
.param en_from={vdd} en_to={vdd} t_en=0

* record length, one period of the 40 MHz grid unless the IF response asks for more
.param t_record=25n
.csparam record_run={t_record}
.csparam rf_run={f_rf2}
.csparam lo_run={f_lo}

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* settle 40 ns, then record at a 2 ps step
let stop_run = 40e-9 + record_run
tran 2p $&stop_run 40n 2p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata gain.dat vif vrf

* the tone plan for the post script, in words so that it is not read as a figure
echo "gain: tones at $&rf_run Hz RF and $&lo_run Hz LO"
.endc
.end
