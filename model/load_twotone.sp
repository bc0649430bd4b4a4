* Fenmix load block: loads and injectors into the buffer, driven by an IF two-tone

* DC current of each quad output, the quad's source level, and the peak and frequency of each differential
* IF test tone
.param i_side=1m v_drain=0.6 a_if1=70u a_if2=70u f_if1=100e6 f_if2=120e6

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* the IF mode, narrow unless a stimulus line sets ifw_level
.param ifw_level=0
vifw ifw 0 {ifw_level}

* 10 uA reference that folds back within about 0.1 V of its own rail
vref ref_rail 0 {vdd}
biref ref_rail iref_src i=10u*tanh((v(ref_rail) - v(iref_src)) / 0.05)
viref iref_src iref 0

xbias vdd 0 iref en enb nb_tail nb_buf icm pb_load fenmix_bias_model

* The quad is held off with its sources at their level in the core block, so that only its drain
* capacitance loads the outputs. With its gates at the LO's common mode every switch would be
* half on, as at the crossover, and take about 30% of the test current through its output conductance.
vdrain dp 0 {v_drain}
xquad 0 0 0 dp dp outp_q outn_q fenmix_quad

* DC sinks of the measured side current, and IF test currents, sunk from the quad's outputs
isink_p outp_q 0 {i_side}
isink_n outn_q 0 {i_side}
itest1_p outp_q 0 sin(0 {a_if1 / 2} {f_if1})
itest2_p outp_q 0 sin(0 {a_if2 / 2} {f_if2})
itest1_n outn_q 0 sin(0 {-a_if1 / 2} {f_if1})
itest2_n outn_q 0 sin(0 {-a_if2 / 2} {f_if2})

* quad output probes, from the load's OUTP and OUTN into the quad, as in the core block
vquad_p outp outp_q 0
vquad_n outn outn_q 0

xload vdd 0 outp outn pb_load ifw fenmix_load
xbuffer vdd 0 outp outn ifp ifn nb_buf enb ifw fenmix_buffer_model

* the core's share of the macro's extracted wiring at OUTP, OUTN and PB_LOAD, lumped
xwiring vdd 0 outp outn pb_load fenmix_load_wiring

* IF load
cifp ifp 0 2p
cifn ifn 0 2p
rif ifp ifn 1k
