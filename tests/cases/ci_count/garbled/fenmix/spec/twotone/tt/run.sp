* run at slow, 1.62 V, -40 C
.control
tran 4p 35n 10n 4p

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
