Garbled deck of the model testbench's pool tests: its load resistor has lost its value
rload outp
vout outp 0 1.3

.control
set num_threads=1
op
wrdata model_garbled.dat v(outp)
rusage accept totalcputime
.endc
.end
