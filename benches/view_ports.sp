Fenmix pin testbench for the behavioural view
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include build/netlist/fenmix_lobuf.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* RF silent and every LO source at zero amplitude
.param a_rf1=0 a_rf2=0 a_lo=0 a_lob=0
.param en_high=1 lobuf_high=0 ifw_high=0
.param en_from={en_high * vdd} en_to={en_high * vdd} t_en=0
.param lobuf_from={lobuf_high * vdd} lobuf_to={lobuf_high * vdd} t_lobuf=0
.param ifw_from={ifw_high * vdd} ifw_to={ifw_high * vdd} t_ifw=0

* IF test currents, idle until an AC run drives them
iifp_test 0 ifp dc 0 ac 0
iifn_test 0 ifn dc 0 ac 0

.control
set num_threads=1
define larger(x, y) (x + y + abs(x - y)) / 2

* The figures below are of the macro's pins alone. Each input pair is driven in antiphase through the
* fixture's sources, and each pin's admittance to ground is its current through the source resistor
* over its voltage. The IF pins take test currents in antiphase, and the current of the fixture's IF
* load, read from its own devices, is taken out of each side's current.

* enabled, direct LO, default IF
save v(rfp) v(rfn) v(lop) v(lon) v(lobp) v(lobn) v(iref) v(ifp) v(ifn) v(degp) v(degn) v(tail) v(rfp_2) v(rfn_2) v(lop_1) v(lon_1) v(lobp_1) v(lobn_1) i(vdd) i(viref) i(ldegp) i(ldegn)
op
set op_plot = $curplot
tran 1n 100n 0 1n
let last = length(time) - 1

* compare the operating point with the transient's end
let op_error_v = 0
foreach node rfp rfn lop lon lobp lobn iref ifp ifn degp degn tail
  let op_error_v = larger(op_error_v, abs(v($node)[last] - {$op_plot}.v($node)))
end
let op_error_a = abs(i(vdd)[last] - {$op_plot}.vdd#branch)
echo "view_ports: enabled, operating point within $&op_error_v V and $&op_error_a A of the transient's end"
if op_error_v > 1e-3
  echo "Error: view_ports: enabled, the operating point lies $&op_error_v V from the transient's end"
end
if op_error_a > 1e-6
  echo "Error: view_ports: enabled, the operating point's supply current lies $&op_error_a A from the transient's end"
end

* print the pin levels and currents
foreach node rfp rfn lop lon lobp lobn iref ifp ifn degp degn tail
  let level = v($node)[last]
  echo "{$node}_v = $&level"
end
let idd_a = -i(vdd)[last]
let iref_a = i(viref)[last]
let coil_a = i(ldegp)[last] + i(ldegn)[last]
echo "idd_a = $&idd_a"
echo "iref_a = $&iref_a"
echo "coil_a = $&coil_a"

* drive RFP and RFN in antiphase
alter @vrf1p[acmag] = 1
alter @vrf1n[acmag] = 1
alter @vrf1n[acphase] = 180
ac lin 1 1.9e9 1.9e9
let y_p = (v(rfp_2) - v(rfp)) / @rrfp[resistance] / v(rfp)
let y_n = (v(rfn_2) - v(rfn)) / @rrfn[resistance] / v(rfn)
let g_p = real(y_p)
let b_p = imag(y_p)
let g_n = real(y_n)
let b_n = imag(y_n)
echo "rfp_g_1g9_s = $&g_p"
echo "rfp_b_1g9_s = $&b_p"
echo "rfn_g_1g9_s = $&g_n"
echo "rfn_b_1g9_s = $&b_n"
ac lin 1 1e6 1e6
let y_p = (v(rfp_2) - v(rfp)) / @rrfp[resistance] / v(rfp)
let y_n = (v(rfn_2) - v(rfn)) / @rrfn[resistance] / v(rfn)
let g_p = real(y_p)
let b_p = imag(y_p)
let g_n = real(y_n)
let b_n = imag(y_n)
echo "rfp_g_1meg_s = $&g_p"
echo "rfp_b_1meg_s = $&b_p"
echo "rfn_g_1meg_s = $&g_n"
echo "rfn_b_1meg_s = $&b_n"
alter @vrf1p[acmag] = 0
alter @vrf1n[acmag] = 0

* drive LOP and LON in antiphase. AC linearises at the operating point, so these are the
* admittances of the switches at their balanced point, not with the LO running
alter @vlop[acmag] = 1
alter @vlon[acmag] = 1
alter @vlon[acphase] = 180
ac lin 1 1.8e9 1.8e9
let y_p = (v(lop_1) - v(lop)) / @rlop[resistance] / v(lop)
let y_n = (v(lon_1) - v(lon)) / @rlon[resistance] / v(lon)
let g_p = real(y_p)
let b_p = imag(y_p)
let g_n = real(y_n)
let b_n = imag(y_n)
echo "lop_g_1g8_s = $&g_p"
echo "lop_b_1g8_s = $&b_p"
echo "lon_g_1g8_s = $&g_n"
echo "lon_b_1g8_s = $&b_n"
ac lin 1 1e6 1e6
let y_p = (v(lop_1) - v(lop)) / @rlop[resistance] / v(lop)
let y_n = (v(lon_1) - v(lon)) / @rlon[resistance] / v(lon)
let g_p = real(y_p)
let b_p = imag(y_p)
let g_n = real(y_n)
let b_n = imag(y_n)
echo "lop_g_1meg_s = $&g_p"
echo "lop_b_1meg_s = $&b_p"
echo "lon_g_1meg_s = $&g_n"
echo "lon_b_1meg_s = $&b_n"
alter @vlop[acmag] = 0
alter @vlon[acmag] = 0

* drive the IF outputs in antiphase
alter @iifp_test[acmag] = 1
alter @iifn_test[acmag] = 1
alter @iifn_test[acphase] = 180
ac lin 1 1e6 1e6
let w = 2 * pi * real(frequency)
let z_p = v(ifp) / (1 - j(w * @cifp[capacitance]) * v(ifp) - (v(ifp) - v(ifn)) / @rif[resistance])
let z_n = v(ifn) / (-1 - j(w * @cifn[capacitance]) * v(ifn) - (v(ifn) - v(ifp)) / @rif[resistance])
let r_p = real(z_p)
let x_p = imag(z_p)
let r_n = real(z_n)
let x_n = imag(z_n)
echo "ifp_r_1meg_ohm = $&r_p"
echo "ifp_x_1meg_ohm = $&x_p"
echo "ifn_r_1meg_ohm = $&r_n"
echo "ifn_x_1meg_ohm = $&x_n"
ac lin 1 100e6 100e6
let w = 2 * pi * real(frequency)
let z_p = v(ifp) / (1 - j(w * @cifp[capacitance]) * v(ifp) - (v(ifp) - v(ifn)) / @rif[resistance])
let z_n = v(ifn) / (-1 - j(w * @cifn[capacitance]) * v(ifn) - (v(ifn) - v(ifp)) / @rif[resistance])
let r_p = real(z_p)
let x_p = imag(z_p)
let r_n = real(z_n)
let x_n = imag(z_n)
echo "ifp_r_100meg_ohm = $&r_p"
echo "ifp_x_100meg_ohm = $&x_p"
echo "ifn_r_100meg_ohm = $&r_n"
echo "ifn_x_100meg_ohm = $&x_n"

* count the accepted time points before reset clears them
rusage accept totalcputime

* wide IF: reset drops the save list and every alter, so both are given again
alterparam ifw_high=1
reset
save v(rfp) v(rfn) v(lop) v(lon) v(lobp) v(lobn) v(iref) v(ifp) v(ifn) v(degp) v(degn) v(tail) i(vdd) i(viref)
op
set op_plot = $curplot
tran 1n 100n 0 1n
let last = length(time) - 1
let op_error_v = 0
foreach node rfp rfn lop lon lobp lobn iref ifp ifn degp degn tail
  let op_error_v = larger(op_error_v, abs(v($node)[last] - {$op_plot}.v($node)))
end
let op_error_a = abs(i(vdd)[last] - {$op_plot}.vdd#branch)
echo "view_ports: wide IF, operating point within $&op_error_v V and $&op_error_a A of the transient's end"
if op_error_v > 1e-3
  echo "Error: view_ports: wide IF, the operating point lies $&op_error_v V from the transient's end"
end
if op_error_a > 1e-6
  echo "Error: view_ports: wide IF, the operating point's supply current lies $&op_error_a A from the transient's end"
end
let idd_a = -i(vdd)[last]
let ifp_v = v(ifp)[last]
let ifn_v = v(ifn)[last]
echo "wide_idd_a = $&idd_a"
echo "wide_ifp_v = $&ifp_v"
echo "wide_ifn_v = $&ifn_v"

alter @iifp_test[acmag] = 1
alter @iifn_test[acmag] = 1
alter @iifn_test[acphase] = 180
ac lin 1 1e6 1e6
let w = 2 * pi * real(frequency)
let z_p = v(ifp) / (1 - j(w * @cifp[capacitance]) * v(ifp) - (v(ifp) - v(ifn)) / @rif[resistance])
let z_n = v(ifn) / (-1 - j(w * @cifn[capacitance]) * v(ifn) - (v(ifn) - v(ifp)) / @rif[resistance])
let r_p = real(z_p)
let x_p = imag(z_p)
let r_n = real(z_n)
let x_n = imag(z_n)
echo "wide_ifp_r_1meg_ohm = $&r_p"
echo "wide_ifp_x_1meg_ohm = $&x_p"
echo "wide_ifn_r_1meg_ohm = $&r_n"
echo "wide_ifn_x_1meg_ohm = $&x_n"
ac lin 1 300e6 300e6
let w = 2 * pi * real(frequency)
let z_p = v(ifp) / (1 - j(w * @cifp[capacitance]) * v(ifp) - (v(ifp) - v(ifn)) / @rif[resistance])
let z_n = v(ifn) / (-1 - j(w * @cifn[capacitance]) * v(ifn) - (v(ifn) - v(ifp)) / @rif[resistance])
let r_p = real(z_p)
let x_p = imag(z_p)
let r_n = real(z_n)
let x_n = imag(z_n)
echo "wide_ifp_r_300meg_ohm = $&r_p"
echo "wide_ifp_x_300meg_ohm = $&x_p"
echo "wide_ifn_r_300meg_ohm = $&r_n"
echo "wide_ifn_x_300meg_ohm = $&x_n"

* count the accepted time points before reset clears them
rusage accept totalcputime

* buffered LO
alterparam ifw_high=0
alterparam lobuf_high=1
reset
save v(rfp) v(rfn) v(lop) v(lon) v(lobp) v(lobn) v(iref) v(ifp) v(ifn) v(degp) v(degn) v(tail) v(lobp_1) v(lobn_1) i(vdd) i(viref)
op
set op_plot = $curplot
tran 1n 100n 0 1n
let last = length(time) - 1
let op_error_v = 0
foreach node rfp rfn lop lon lobp lobn iref ifp ifn degp degn tail
  let op_error_v = larger(op_error_v, abs(v($node)[last] - {$op_plot}.v($node)))
end
let op_error_a = abs(i(vdd)[last] - {$op_plot}.vdd#branch)
echo "view_ports: buffered LO, operating point within $&op_error_v V and $&op_error_a A of the transient's end"
if op_error_v > 1e-3
  echo "Error: view_ports: buffered LO, the operating point lies $&op_error_v V from the transient's end"
end
if op_error_a > 1e-6
  echo "Error: view_ports: buffered LO, the operating point's supply current lies $&op_error_a A from the transient's end"
end
let idd_a = -i(vdd)[last]
let ifp_v = v(ifp)[last]
let ifn_v = v(ifn)[last]
echo "lobuf_idd_a = $&idd_a"
echo "lobuf_ifp_v = $&ifp_v"
echo "lobuf_ifn_v = $&ifn_v"

* drive LOBP and LOBN in antiphase, at the limiter's operating point as above
alter @vlobp[acmag] = 1
alter @vlobn[acmag] = 1
alter @vlobn[acphase] = 180
ac lin 1 1.8e9 1.8e9
let y_p = (v(lobp_1) - v(lobp)) / @rlobp[resistance] / v(lobp)
let y_n = (v(lobn_1) - v(lobn)) / @rlobn[resistance] / v(lobn)
let g_p = real(y_p)
let b_p = imag(y_p)
let g_n = real(y_n)
let b_n = imag(y_n)
echo "lobp_g_1g8_s = $&g_p"
echo "lobp_b_1g8_s = $&b_p"
echo "lobn_g_1g8_s = $&g_n"
echo "lobn_b_1g8_s = $&b_n"
ac lin 1 1e6 1e6
let y_p = (v(lobp_1) - v(lobp)) / @rlobp[resistance] / v(lobp)
let y_n = (v(lobn_1) - v(lobn)) / @rlobn[resistance] / v(lobn)
let g_p = real(y_p)
let b_p = imag(y_p)
let g_n = real(y_n)
let b_n = imag(y_n)
echo "lobp_g_1meg_s = $&g_p"
echo "lobp_b_1meg_s = $&b_p"
echo "lobn_g_1meg_s = $&g_n"
echo "lobn_b_1meg_s = $&b_n"

* count the accepted time points before reset clears them
rusage accept totalcputime

* disabled
alterparam lobuf_high=0
alterparam en_high=0
reset
save v(rfp) v(rfn) v(lop) v(lon) v(lobp) v(lobn) v(iref) v(ifp) v(ifn) v(degp) v(degn) v(tail) i(vdd) i(viref)
op
set op_plot = $curplot
tran 1n 100n 0 1n
let last = length(time) - 1
let op_error_v = 0
foreach node rfp rfn lop lon lobp lobn iref ifp ifn degp degn tail
  let op_error_v = larger(op_error_v, abs(v($node)[last] - {$op_plot}.v($node)))
end
let op_error_a = abs(i(vdd)[last] - {$op_plot}.vdd#branch)
echo "view_ports: disabled, operating point within $&op_error_v V and $&op_error_a A of the transient's end"
if op_error_v > 1e-3
  echo "Error: view_ports: disabled, the operating point lies $&op_error_v V from the transient's end"
end
if op_error_a > 1e-6
  echo "Error: view_ports: disabled, the operating point's supply current lies $&op_error_a A from the transient's end"
end
let idd_a = -i(vdd)[last]
let ifp_v = v(ifp)[last]
let ifn_v = v(ifn)[last]
let iref_v = v(iref)[last]
let tail_v = v(tail)[last]
echo "off_idd_a = $&idd_a"
echo "off_ifp_v = $&ifp_v"
echo "off_ifn_v = $&ifn_v"
echo "off_iref_v = $&iref_v"
echo "off_tail_v = $&tail_v"

alter @iifp_test[acmag] = 1
alter @iifn_test[acmag] = 1
alter @iifn_test[acphase] = 180
ac lin 1 1e6 1e6
let w = 2 * pi * real(frequency)
let z_p = v(ifp) / (1 - j(w * @cifp[capacitance]) * v(ifp) - (v(ifp) - v(ifn)) / @rif[resistance])
let z_n = v(ifn) / (-1 - j(w * @cifn[capacitance]) * v(ifn) - (v(ifn) - v(ifp)) / @rif[resistance])
let r_p = real(z_p)
let x_p = imag(z_p)
let r_n = real(z_n)
let x_n = imag(z_n)
echo "off_ifp_r_1meg_ohm = $&r_p"
echo "off_ifp_x_1meg_ohm = $&x_p"
echo "off_ifn_r_1meg_ohm = $&r_n"
echo "off_ifn_x_1meg_ohm = $&x_n"

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
