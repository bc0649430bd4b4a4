Fenmix LO buffer stability testbench: LOBUF stepped high with the buffered LO at zero amplitude
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include build/lvs/fenmix_core.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* EN high throughout, RF and both LOs silent on their 50 ohm; LOBUF rises at 5 ns with a 1 ns
* edge, so that the ramping switched rails kick any loop through them, and a chain that settles
* from a symmetric operating point cannot hide an oscillation that its start-up would grow
.param a_rf1=0 a_rf2=0 a_lo=0 a_lob=0
.param en_from={vdd} en_to={vdd} t_en=0
.param lobuf_from=0 lobuf_to={vdd} t_lobuf=5n lobuf_width=1

* maximum time step: 5 ps resolves a ring of up to 20 GHz with ten points a period
.param tran_step=5p
.csparam step_run={tran_step}

* KLU gives the default solver's figures to the printed digit in less time (design notes,
* section CPU time)
.options klu

.control
set num_threads=1
save v(lobuf) v(xdut.lop_g) v(xdut.lon_g) v(xdut.outp) v(xdut.outn) v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xlobuf.vdd3) v(xdut.xlobuf.drvp) v(xdut.xlobuf.drvn)
set wr_singlescale
set wr_vecnames

* 5 ns before the step, 95 ns of start-up and self-bias settling, and the post script's 20 ns
* window; the figures are read from the simulator's own time points
tran $&step_run 120n 0 $&step_run
let lobuf = v(lobuf)
let lop_g = v(xdut.lop_g)
let lon_g = v(xdut.lon_g)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
let rail = v(xdut.xlobuf.vdd3)
let drvp = v(xdut.xlobuf.drvp)
let drvn = v(xdut.xlobuf.drvn)
wrdata stability.dat lobuf lop_g lon_g outp outn dp dn rail drvp drvn

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
