Fenmix follower mismatch, 60 separate buffers
* Run with a copy of the corner header in which MC_MM_SWITCH=1 and the seed is fixed,
* because the sign-off header of a command bench holds mismatch off (seed 1).
* Both inputs of every buffer are held at the OUTP level and the outputs are unloaded,
* so the differential output is the follower offset, the sinks' mismatch included.

* operating point, set by the model testbench
.param v_out=1.34 v_nb_buf=0.6

.subckt buffer_unit vdd in nb_buf ifw
xbuffer vdd 0 in in ifp ifn nb_buf 0 ifw fenmix_buffer_model
.ends buffer_unit

vdd vdd 0 {vdd}
vin in 0 {v_out}
vnb nb_buf 0 {v_nb_buf}

* the IF mode, narrow unless the model testbench sets ifw_level
.param ifw_level=0
vifw ifw 0 {ifw_level}

* idle source of a single-point sweep, which gives wrdata a sweep scale
vrest rest 0 0
rrest rest 0 1k

xu1 vdd in nb_buf ifw buffer_unit
xu2 vdd in nb_buf ifw buffer_unit
xu3 vdd in nb_buf ifw buffer_unit
xu4 vdd in nb_buf ifw buffer_unit
xu5 vdd in nb_buf ifw buffer_unit
xu6 vdd in nb_buf ifw buffer_unit
xu7 vdd in nb_buf ifw buffer_unit
xu8 vdd in nb_buf ifw buffer_unit
xu9 vdd in nb_buf ifw buffer_unit
xu10 vdd in nb_buf ifw buffer_unit
xu11 vdd in nb_buf ifw buffer_unit
xu12 vdd in nb_buf ifw buffer_unit
xu13 vdd in nb_buf ifw buffer_unit
xu14 vdd in nb_buf ifw buffer_unit
xu15 vdd in nb_buf ifw buffer_unit
xu16 vdd in nb_buf ifw buffer_unit
xu17 vdd in nb_buf ifw buffer_unit
xu18 vdd in nb_buf ifw buffer_unit
xu19 vdd in nb_buf ifw buffer_unit
xu20 vdd in nb_buf ifw buffer_unit
xu21 vdd in nb_buf ifw buffer_unit
xu22 vdd in nb_buf ifw buffer_unit
xu23 vdd in nb_buf ifw buffer_unit
xu24 vdd in nb_buf ifw buffer_unit
xu25 vdd in nb_buf ifw buffer_unit
xu26 vdd in nb_buf ifw buffer_unit
xu27 vdd in nb_buf ifw buffer_unit
xu28 vdd in nb_buf ifw buffer_unit
xu29 vdd in nb_buf ifw buffer_unit
xu30 vdd in nb_buf ifw buffer_unit
xu31 vdd in nb_buf ifw buffer_unit
xu32 vdd in nb_buf ifw buffer_unit
xu33 vdd in nb_buf ifw buffer_unit
xu34 vdd in nb_buf ifw buffer_unit
xu35 vdd in nb_buf ifw buffer_unit
xu36 vdd in nb_buf ifw buffer_unit
xu37 vdd in nb_buf ifw buffer_unit
xu38 vdd in nb_buf ifw buffer_unit
xu39 vdd in nb_buf ifw buffer_unit
xu40 vdd in nb_buf ifw buffer_unit
xu41 vdd in nb_buf ifw buffer_unit
xu42 vdd in nb_buf ifw buffer_unit
xu43 vdd in nb_buf ifw buffer_unit
xu44 vdd in nb_buf ifw buffer_unit
xu45 vdd in nb_buf ifw buffer_unit
xu46 vdd in nb_buf ifw buffer_unit
xu47 vdd in nb_buf ifw buffer_unit
xu48 vdd in nb_buf ifw buffer_unit
xu49 vdd in nb_buf ifw buffer_unit
xu50 vdd in nb_buf ifw buffer_unit
xu51 vdd in nb_buf ifw buffer_unit
xu52 vdd in nb_buf ifw buffer_unit
xu53 vdd in nb_buf ifw buffer_unit
xu54 vdd in nb_buf ifw buffer_unit
xu55 vdd in nb_buf ifw buffer_unit
xu56 vdd in nb_buf ifw buffer_unit
xu57 vdd in nb_buf ifw buffer_unit
xu58 vdd in nb_buf ifw buffer_unit
xu59 vdd in nb_buf ifw buffer_unit
xu60 vdd in nb_buf ifw buffer_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vrest 0 0 1
wrdata mismatch_buffer.dat all

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
