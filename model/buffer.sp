* Fenmix buffer block: followers into the IF load

* DC level, differential peak and frequency of each IF tone at OUTP and OUTN
.param v_out=1.3 a_if1=30m a_if2=30m f_if1=100e6 f_if2=120e6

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

* clean two-tone at OUTP and OUTN, 1 V differential for AC
vif1p outp_1 0 dc {v_out} ac 0.5 sin({v_out} {a_if1 / 2} {f_if1})
vif2p outp outp_1 dc 0 sin(0 {a_if2 / 2} {f_if2})
vif1n outn_1 0 dc {v_out} ac 0.5 180 sin({v_out} {-a_if1 / 2} {f_if1})
vif2n outn outn_1 dc 0 sin(0 {-a_if2 / 2} {f_if2})

xbuffer vdd 0 outp outn ifp ifn nb_buf enb ifw fenmix_buffer_model

* IF load
cifp ifp 0 2p
cifn ifn 0 2p
rif ifp ifn 1k
