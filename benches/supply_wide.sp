Fenmix supply testbench, wide IF
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* IFW high and the LO running at 1.600 GHz, RF silent; LOBUF low while enabled, so that the enabled
* current is the wide mode's alone, and high with the buffered LO running while disabled
.param a_rf1=0 a_rf2=0 a_lo=0.4 a_lob=0
.param f_lo=1.6e9
.param en_from={vdd} en_to={vdd} t_en=0
.param ifw_from={vdd} ifw_to={vdd} t_ifw=0
.param lobuf_high=0
.param lobuf_from={lobuf_high * vdd} lobuf_to={lobuf_high * vdd} t_lobuf=0

.control
set num_threads=1

* keep only what the figures read, because the extracted core has hundreds of nodes
save i(vdd) i(viref) v(ifp) v(ifn) v(xdut.lop_g) v(xdut.lon_g) v(xdut.outp) v(xdut.outn) v(xdut.xcore.dp) v(xdut.xcore.dn)
define larger(x, y) (x + y + abs(x - y)) / 2

* enabled: average over 32 LO periods after settling
tran 20p 30n 10n 20p
meas tran idd_avg avg i(vdd) from=10n to=30n
meas tran iref_avg avg i(viref) from=10n to=30n
let idd_on_ma = (iref_avg - idd_avg) * 1e3
echo "idd_on_ma = $&idd_on_ma"

* IF common mode while enabled
let if_cm = (v(ifp) + v(ifn)) / 2
meas tran if_cm_v avg if_cm from=10n to=30n

* disabled from the start with IFW and LOBUF high and both LOs still running
alterparam en_from=0
alterparam en_to=0
alterparam lobuf_high=1
alterparam a_lob=141.4m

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
