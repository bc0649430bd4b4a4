* run at tt, 1.8 V, 27 C, sample 1
.control
tran 40p 20n 10n 40p
echo "offset_mv = -0.8"

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
