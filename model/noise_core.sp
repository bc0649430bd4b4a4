Fenmix core block noise with the LO frozen at the crossover
* The model testbench puts the corner header, the cell netlists, the block wiring and
* the core block before this. .noise linearizes at the DC operating point, where every
* LO source is at zero, so both switches of each pair conduct.

* LO at rest
.param a_lo=0

* the image, and the IF with the two points below it, at the deck's LO
.csparam noise_image={2 * f_lo - 1.9e9}
.csparam noise_if={1.9e9 - f_lo}
.csparam noise_if_low={1.9e9 - f_lo - 40e6}

* drain and quad output currents as voltages of 1 V per A, because .noise reads a voltage
hdrain_p drain_p 0 vdrain_p 1
hdrain_n drain_n 0 vdrain_n 1
hquad_p quad_p 0 vquad_p 1
hquad_n quad_n 0 vquad_n 1

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* differential drain current at the image, the LO and the RF
noise v(drain_p, drain_n) vrf1p lin 3 $&noise_image 1.9e9 1
setplot noise1
wrdata noise_drain.dat all

* differential quad output current at the IF and 20 and 40 MHz below it
noise v(quad_p, quad_n) vrf1p lin 3 $&noise_if_low $&noise_if 1
setplot noise3
wrdata noise_quad.dat all

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
