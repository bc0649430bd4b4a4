Fenmix core block noise with the LO frozen at the crossover
.control
set num_threads=1
noise v(drain_p, drain_n) vrf1p lin 3 1.7e9 1.9e9 1

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
