Fenmix poly resistor noise check
* One load unit of res_high_po fed from an ideal current. Its .noise density must be
* 4 k T R, because the kit's resistors have been seen to lose parts of their model
* in ngspice. The model testbench puts the corner header before this.

ibias 0 a dc 100u ac 1
xunit a 0 0 sky130_fd_pr__res_high_po w=5.73 l=11.3

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
dc ibias 100u 100u 1
wrdata noise_resistor_op.dat v(a)
noise v(a) ibias lin 3 1e6 3e6 1
setplot noise1
wrdata noise_resistor.dat onoise_spectrum

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
