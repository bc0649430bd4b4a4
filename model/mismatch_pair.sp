Fenmix pair mismatch, 60 separate transconductors
* Run with a copy of the corner header in which MC_MM_SWITCH=1 and the seed is fixed,
* because the sign-off header of a command bench holds mismatch off (seed 1).
* Each fenmix_gm is its own instance, so every pair device and degeneration resistor
* draws its own mismatch. TAIL is held, so the two sides are independent and a common
* gate step gives each side's own second-order coefficient.

* operating point, set by the model testbench
.param v_gate=0.95 v_drain=0.57 v_tail=0.22 v_nb_tail=0.6 r_coil=10.45

.subckt pair_unit drain gate tail nb_tail
vp drain dp 0
vn drain dn 0
xgm 0 gate gate dp dn degp degn tail nb_tail fenmix_gm
rcoil_p degp tail {r_coil}
rcoil_n degn tail {r_coil}
.ends pair_unit

vdrain drain 0 {v_drain}
vtail tail 0 {v_tail}
vnb nb_tail 0 {v_nb_tail}
vgate gate_0 0 {v_gate}
vstep gate gate_0 0

xu1 drain gate tail nb_tail pair_unit
xu2 drain gate tail nb_tail pair_unit
xu3 drain gate tail nb_tail pair_unit
xu4 drain gate tail nb_tail pair_unit
xu5 drain gate tail nb_tail pair_unit
xu6 drain gate tail nb_tail pair_unit
xu7 drain gate tail nb_tail pair_unit
xu8 drain gate tail nb_tail pair_unit
xu9 drain gate tail nb_tail pair_unit
xu10 drain gate tail nb_tail pair_unit
xu11 drain gate tail nb_tail pair_unit
xu12 drain gate tail nb_tail pair_unit
xu13 drain gate tail nb_tail pair_unit
xu14 drain gate tail nb_tail pair_unit
xu15 drain gate tail nb_tail pair_unit
xu16 drain gate tail nb_tail pair_unit
xu17 drain gate tail nb_tail pair_unit
xu18 drain gate tail nb_tail pair_unit
xu19 drain gate tail nb_tail pair_unit
xu20 drain gate tail nb_tail pair_unit
xu21 drain gate tail nb_tail pair_unit
xu22 drain gate tail nb_tail pair_unit
xu23 drain gate tail nb_tail pair_unit
xu24 drain gate tail nb_tail pair_unit
xu25 drain gate tail nb_tail pair_unit
xu26 drain gate tail nb_tail pair_unit
xu27 drain gate tail nb_tail pair_unit
xu28 drain gate tail nb_tail pair_unit
xu29 drain gate tail nb_tail pair_unit
xu30 drain gate tail nb_tail pair_unit
xu31 drain gate tail nb_tail pair_unit
xu32 drain gate tail nb_tail pair_unit
xu33 drain gate tail nb_tail pair_unit
xu34 drain gate tail nb_tail pair_unit
xu35 drain gate tail nb_tail pair_unit
xu36 drain gate tail nb_tail pair_unit
xu37 drain gate tail nb_tail pair_unit
xu38 drain gate tail nb_tail pair_unit
xu39 drain gate tail nb_tail pair_unit
xu40 drain gate tail nb_tail pair_unit
xu41 drain gate tail nb_tail pair_unit
xu42 drain gate tail nb_tail pair_unit
xu43 drain gate tail nb_tail pair_unit
xu44 drain gate tail nb_tail pair_unit
xu45 drain gate tail nb_tail pair_unit
xu46 drain gate tail nb_tail pair_unit
xu47 drain gate tail nb_tail pair_unit
xu48 drain gate tail nb_tail pair_unit
xu49 drain gate tail nb_tail pair_unit
xu50 drain gate tail nb_tail pair_unit
xu51 drain gate tail nb_tail pair_unit
xu52 drain gate tail nb_tail pair_unit
xu53 drain gate tail nb_tail pair_unit
xu54 drain gate tail nb_tail pair_unit
xu55 drain gate tail nb_tail pair_unit
xu56 drain gate tail nb_tail pair_unit
xu57 drain gate tail nb_tail pair_unit
xu58 drain gate tail nb_tail pair_unit
xu59 drain gate tail nb_tail pair_unit
xu60 drain gate tail nb_tail pair_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gate steps of 10 mV from -20 to +20 mV around the operating point
dc vstep -0.02 0.02 0.01
wrdata mismatch_pair.dat all

* count the accepted time points for the CI budget
rusage accept totalcputime
.endc
.end
