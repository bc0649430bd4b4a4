Fenmix load mismatch, 60 separate loads
* Run with a copy of the corner header in which MC_MM_SWITCH=1 and the seed is fixed,
* because the sign-off header of a command bench holds mismatch off (seed 1).
* OUTP and OUTN of every load are held at the operating point. With PB_LOAD at VDD the
* injectors are off and the side currents are the resistor currents alone.

* operating point, set by the model testbench
.param v_out=1.34 v_pb_load=0.71

.subckt load_unit vdd out pb_load ifw
xload vdd 0 outp outn pb_load ifw fenmix_load
vp outp out 0
vn outn out 0
.ends load_unit

vdd vdd 0 {vdd}
vout out 0 {v_out}
bpb pb_load 0 v={v_pb_load} + v(off) * ({vdd} - {v_pb_load})
voff off 0 0

* the IF mode, narrow unless the model testbench sets ifw_level
.param ifw_level=0
vifw ifw 0 {ifw_level}

xu1 vdd out pb_load ifw load_unit
xu2 vdd out pb_load ifw load_unit
xu3 vdd out pb_load ifw load_unit
xu4 vdd out pb_load ifw load_unit
xu5 vdd out pb_load ifw load_unit
xu6 vdd out pb_load ifw load_unit
xu7 vdd out pb_load ifw load_unit
xu8 vdd out pb_load ifw load_unit
xu9 vdd out pb_load ifw load_unit
xu10 vdd out pb_load ifw load_unit
xu11 vdd out pb_load ifw load_unit
xu12 vdd out pb_load ifw load_unit
xu13 vdd out pb_load ifw load_unit
xu14 vdd out pb_load ifw load_unit
xu15 vdd out pb_load ifw load_unit
xu16 vdd out pb_load ifw load_unit
xu17 vdd out pb_load ifw load_unit
xu18 vdd out pb_load ifw load_unit
xu19 vdd out pb_load ifw load_unit
xu20 vdd out pb_load ifw load_unit
xu21 vdd out pb_load ifw load_unit
xu22 vdd out pb_load ifw load_unit
xu23 vdd out pb_load ifw load_unit
xu24 vdd out pb_load ifw load_unit
xu25 vdd out pb_load ifw load_unit
xu26 vdd out pb_load ifw load_unit
xu27 vdd out pb_load ifw load_unit
xu28 vdd out pb_load ifw load_unit
xu29 vdd out pb_load ifw load_unit
xu30 vdd out pb_load ifw load_unit
xu31 vdd out pb_load ifw load_unit
xu32 vdd out pb_load ifw load_unit
xu33 vdd out pb_load ifw load_unit
xu34 vdd out pb_load ifw load_unit
xu35 vdd out pb_load ifw load_unit
xu36 vdd out pb_load ifw load_unit
xu37 vdd out pb_load ifw load_unit
xu38 vdd out pb_load ifw load_unit
xu39 vdd out pb_load ifw load_unit
xu40 vdd out pb_load ifw load_unit
xu41 vdd out pb_load ifw load_unit
xu42 vdd out pb_load ifw load_unit
xu43 vdd out pb_load ifw load_unit
xu44 vdd out pb_load ifw load_unit
xu45 vdd out pb_load ifw load_unit
xu46 vdd out pb_load ifw load_unit
xu47 vdd out pb_load ifw load_unit
xu48 vdd out pb_load ifw load_unit
xu49 vdd out pb_load ifw load_unit
xu50 vdd out pb_load ifw load_unit
xu51 vdd out pb_load ifw load_unit
xu52 vdd out pb_load ifw load_unit
xu53 vdd out pb_load ifw load_unit
xu54 vdd out pb_load ifw load_unit
xu55 vdd out pb_load ifw load_unit
xu56 vdd out pb_load ifw load_unit
xu57 vdd out pb_load ifw load_unit
xu58 vdd out pb_load ifw load_unit
xu59 vdd out pb_load ifw load_unit
xu60 vdd out pb_load ifw load_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* injectors on, then off
dc voff 0 1 1
wrdata mismatch_load.dat all

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
