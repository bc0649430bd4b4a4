Fenmix load block noise at the IF output
* The model testbench puts the corner header, the cell netlists, the block wiring, the
* load block and the side current before this.

* the IF, with the two points below it
.param f_if=100e6
.csparam noise_if={f_if}
.csparam noise_if_low={f_if - 40e6}

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* differential IF output at the IF and 20 and 40 MHz below it
noise v(ifp, ifn) itest_p lin 3 $&noise_if_low $&noise_if 1
setplot noise1
wrdata noise_output.dat all

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
