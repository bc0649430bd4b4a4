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

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* settle 40 ns, then one 25 ns period of the 40 MHz grid at a 2 ps step
tran 2p 65n 40n 2p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata gain.dat vif vrf
.endc
.end
