Fenmix operating point of the mismatch decks
* The core block circuit at rest: the RF sources at zero and the LO sources at their
* DC value, so every quad switch sits at the crossover. The model testbench puts
* the corner header, the cell netlists, the block wiring and the core block before this.

* idle source of a single-point sweep, which gives wrdata a sweep scale
vrest rest 0 0
rrest rest 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp_g) v(rfn_g) v(lop_g) v(lon_g) v(dp) v(dn) v(tail) v(nb_tail) v(outp) v(outn) v(pb_load) v(nb_buf) v(ifp) v(ifn) vdrain_p#branch vdrain_n#branch vquad_p#branch vquad_n#branch
dc vrest 0 0 1
wrdata mismatch_operating.dat v(rfp_g) v(rfn_g) v(lop_g) v(lon_g) v(dp) v(dn) v(tail) v(nb_tail) v(outp) v(outn) v(pb_load) v(nb_buf) v(ifp) v(ifn) vdrain_p#branch vdrain_n#branch vquad_p#branch vquad_n#branch

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
