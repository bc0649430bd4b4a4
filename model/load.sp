* Fenmix load block: loads and injectors into the buffer

* DC current of each quad output
.param i_side=1m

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

* quad stand-in, DC sinks of the measured side current
isink_p outp 0 {i_side}
isink_n outn 0 {i_side}

* AC test currents sunk from OUTP and OUTN, differential as written
itest_p outp 0 dc 0 ac 0.5
itest_n outn 0 dc 0 ac 0.5 180

xload vdd 0 outp outn pb_load ifw fenmix_load
xbuffer vdd 0 outp outn ifp ifn nb_buf enb ifw fenmix_buffer_model

* the core's share of the macro's extracted wiring at OUTP, OUTN and PB_LOAD, lumped
xwiring vdd 0 outp outn pb_load fenmix_load_wiring

* IF load
cifp ifp 0 2p
cifn ifn 0 2p
rif ifp ifn 1k
