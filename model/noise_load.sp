Fenmix load block noise at the IF output
* The model testbench puts the corner header, the cell netlists, the block wiring, the
* load block and the side current before this.

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* differential IF output at 60, 80 and 100 MHz
noise v(ifp, ifn) itest_p lin 3 60e6 100e6 1
setplot noise1
wrdata noise_output.dat all

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
