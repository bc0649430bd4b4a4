Fenmix IIP2 testbench with a threshold step on one quad switch
.include build/netlist/fenmix_bias.spice
.include build/netlist/fenmix_cm.spice
.include build/netlist/fenmix_buffer.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* source EMF per side for -15 dBm a tone at the pins
* At -25 dBm the IM2 that the step adds lies only 6 dB above the floor of the difference
* of the two records. IM2 rises 2 dB for each dB of drive while that floor does not, so
* the check runs 10 dB higher, where the IIP2 of a second-order product is the same.
.param a_rf1=40.32m a_rf2=40.32m a_lo=0.4
.param en_from={vdd} en_to={vdd} t_en=0

* threshold step on the switch, 2 mV as in the model's IIP2 figure
.param vt_step=2m
.csparam vt_step_run={vt_step}

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* raise the threshold of quad switch M1
* The device keeps its schematic name only under signoff sim --schematic, and this line
* fails the run everywhere else, because sign-off renumbers the extracted devices.
* The kit puts each corner's threshold shift into delvto, so the step is added to it.
let delvto_nominal = @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]
let delvto_stepped = delvto_nominal + vt_step_run
set delvto_restore = $&delvto_nominal
alter @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&delvto_stepped
tran 2p 140n 40n 2p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata iip2_step.dat vif vrf

* repeat without the step
alter @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $delvto_restore
tran 2p 140n 40n 2p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata iip2_plain.dat vif vrf
.endc
.end
