Fenmix switch mismatch, 120 separate quads
* Run with a copy of the corner header in which MC_MM_SWITCH=1 and the seed is fixed,
* because the sign-off header of a command bench holds mismatch off (seed 1).
* Each unit holds two fenmix_quad instances. The first carries the pair current on DP
* alone and the second on DN alone, with the idle common node tied to the outputs so
* that its switches carry nothing. Each quad then shows one switch pair's offset.

* operating point, set by the model testbench
.param v_lo=1.15 v_out=1.34 i_drain=0.95m

.subckt quad_unit out lop lon
idp dp_a 0 {i_drain}
xqa 0 lop lon dp_a out op_a on_a fenmix_quad
vp_a out op_a 0
vn_a out on_a 0
idn dn_b 0 {i_drain}
xqb 0 lop lon out dn_b op_b on_b fenmix_quad
vp_b out op_b 0
vn_b out on_b 0
.ends quad_unit

vout out 0 {v_out}
vlo lo_cm 0 {v_lo}
elop lop lo_cm step 0 0.5
elon lon lo_cm step 0 -0.5
vstep step 0 0

xu1 out lop lon quad_unit
xu2 out lop lon quad_unit
xu3 out lop lon quad_unit
xu4 out lop lon quad_unit
xu5 out lop lon quad_unit
xu6 out lop lon quad_unit
xu7 out lop lon quad_unit
xu8 out lop lon quad_unit
xu9 out lop lon quad_unit
xu10 out lop lon quad_unit
xu11 out lop lon quad_unit
xu12 out lop lon quad_unit
xu13 out lop lon quad_unit
xu14 out lop lon quad_unit
xu15 out lop lon quad_unit
xu16 out lop lon quad_unit
xu17 out lop lon quad_unit
xu18 out lop lon quad_unit
xu19 out lop lon quad_unit
xu20 out lop lon quad_unit
xu21 out lop lon quad_unit
xu22 out lop lon quad_unit
xu23 out lop lon quad_unit
xu24 out lop lon quad_unit
xu25 out lop lon quad_unit
xu26 out lop lon quad_unit
xu27 out lop lon quad_unit
xu28 out lop lon quad_unit
xu29 out lop lon quad_unit
xu30 out lop lon quad_unit
xu31 out lop lon quad_unit
xu32 out lop lon quad_unit
xu33 out lop lon quad_unit
xu34 out lop lon quad_unit
xu35 out lop lon quad_unit
xu36 out lop lon quad_unit
xu37 out lop lon quad_unit
xu38 out lop lon quad_unit
xu39 out lop lon quad_unit
xu40 out lop lon quad_unit
xu41 out lop lon quad_unit
xu42 out lop lon quad_unit
xu43 out lop lon quad_unit
xu44 out lop lon quad_unit
xu45 out lop lon quad_unit
xu46 out lop lon quad_unit
xu47 out lop lon quad_unit
xu48 out lop lon quad_unit
xu49 out lop lon quad_unit
xu50 out lop lon quad_unit
xu51 out lop lon quad_unit
xu52 out lop lon quad_unit
xu53 out lop lon quad_unit
xu54 out lop lon quad_unit
xu55 out lop lon quad_unit
xu56 out lop lon quad_unit
xu57 out lop lon quad_unit
xu58 out lop lon quad_unit
xu59 out lop lon quad_unit
xu60 out lop lon quad_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential LO steps of -5, 0 and +5 mV about the common mode
dc vstep -0.005 0.005 0.005
wrdata mismatch_quad.dat all

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
