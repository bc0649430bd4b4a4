Fenmix supply testbench, buffered LO
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* buffered LO running with LOBUF high, direct LO idle on its 50 ohm, RF silent
.param a_rf1=0 a_rf2=0 a_lo=0 a_lob=141.4m
.param en_from={vdd} en_to={vdd} t_en=0
.param lobuf_from={vdd} lobuf_to={vdd} t_lobuf=0

.control
set num_threads=1

* keep only what the figures read, because the extracted core has hundreds of nodes
save i(vdd) i(viref) v(ifp) v(ifn) v(xdut.lop_g) v(xdut.lon_g) v(xdut.outp) v(xdut.outn) v(xdut.xcore.dp) v(xdut.xcore.dn)
define larger(x, y) (x + y + abs(x - y)) / 2

* enabled: average over 36 LO periods after settling
tran 20p 30n 10n 20p
meas tran idd_avg avg i(vdd) from=10n to=30n
meas tran iref_avg avg i(viref) from=10n to=30n
let idd_on_ma = (iref_avg - idd_avg) * 1e3
echo "idd_on_ma = $&idd_on_ma"

* IF common mode while enabled
let if_cm = (v(ifp) + v(ifn)) / 2
meas tran if_cm_v avg if_cm from=10n to=30n

* disabled from the start with LOBUF high and the buffered LO still running
alterparam en_from=0
alterparam en_to=0

* count the accepted time points before reset clears them
rusage accept totalcputime
reset

* reset drops the save list, so name the vectors again
save i(vdd) i(viref) v(ifp) v(ifn) v(xdut.lop_g) v(xdut.lon_g) v(xdut.outp) v(xdut.outn) v(xdut.xcore.dp) v(xdut.xcore.dn)
tran 20p 30n 10n 20p
meas tran idd_avg avg i(vdd) from=10n to=30n
meas tran iref_avg avg i(viref) from=10n to=30n
let idd_off_ua = abs(iref_avg - idd_avg) * 1e6
echo "idd_off_ua = $&idd_off_ua"

* farther IF output from ground
let if_off_mv = 1e3 * larger(vecmax(abs(v(ifp))), vecmax(abs(v(ifn))))
echo "if_off_mv = $&if_off_mv"

* worst gate-drain and gate-source voltage across a quad switch
let vox_p = larger(vecmax(abs(v(xdut.lop_g) - v(xdut.outp))), vecmax(abs(v(xdut.lop_g) - v(xdut.outn))))
let vox_n = larger(vecmax(abs(v(xdut.lon_g) - v(xdut.outp))), vecmax(abs(v(xdut.lon_g) - v(xdut.outn))))
let vox_sp = larger(vecmax(abs(v(xdut.lop_g) - v(xdut.xcore.dp))), vecmax(abs(v(xdut.lop_g) - v(xdut.xcore.dn))))
let vox_sn = larger(vecmax(abs(v(xdut.lon_g) - v(xdut.xcore.dp))), vecmax(abs(v(xdut.lon_g) - v(xdut.xcore.dn))))
let vox_quad_v = larger(larger(vox_p, vox_n), larger(vox_sp, vox_sn))
echo "vox_quad_v = $&vox_quad_v"

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
