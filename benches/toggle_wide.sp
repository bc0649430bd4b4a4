Fenmix wide-IF toggle testbench
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include build/lvs/fenmix_core.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* the direct LO running and RF silent, EN high throughout, IFW high from 100 to 400 ns
.param a_rf1=0 a_rf2=0 a_lo=0.4
.param en_from={vdd} en_to={vdd} t_en=0
.param ifw_from=0 ifw_to={vdd} t_ifw=100n ifw_width=300n

.param tran_step=40p
.csparam step_run={tran_step}
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.nb_tail) v(xdut.pb_load) v(xdut.nb_buf) v(xdut.icm) v(xdut.xcm.lo_cm) v(xdut.xcm.rf_cm)
+ v(xdut.outp) v(xdut.outn) v(ifp) v(ifn) v(xdut.lop_g) v(xdut.lon_g) v(ifw) i(vdd)
tran $&step_run 1000n 0 $&step_run
linearize
let nb_tail = v(xdut.nb_tail)
let pb_load = v(xdut.pb_load)
let nb_buf = v(xdut.nb_buf)
let icm = v(xdut.icm)
let lo_cm = v(xdut.xcm.lo_cm)
let rf_cm = v(xdut.xcm.rf_cm)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let ifp = v(ifp)
let ifn = v(ifn)
let lop_g = v(xdut.lop_g)
let lon_g = v(xdut.lon_g)
let ifw = v(ifw)
let idd = -i(vdd)
wrdata toggle.dat nb_tail pb_load nb_buf icm lo_cm rf_cm outp outn ifp ifn lop_g lon_g ifw idd

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
