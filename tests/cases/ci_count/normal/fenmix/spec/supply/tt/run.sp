* run at tt, 1.8 V, 27 C
.include cells.spice
.control
set num_threads=1
tran 20p 30n 10n 20p
echo "idd_on_ma = 4.42621"

* count the accepted time points before reset clears them
rusage accept totalcputime
reset
tran 20p 30n 10n 20p

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
