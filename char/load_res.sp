* Load resistance at 1 mA a side

* supply
vdd VDD 0 {vdd}

* quad stand-in, 1 mA a side
ioutp OUTP 0 dc 1m ac 1m
ioutn OUTN 0 1m

xl VDD 0 OUTP OUTN fenmix_load

.control
set num_threads=1
op

* measure the drop and resistance of each load
let drop_p = v(vdd) - v(outp)
let drop_n = v(vdd) - v(outn)
let load_drop_mv = 1e3 * max(drop_p, drop_n)
let rload_p = drop_p / 1m
let rload_n = drop_n / 1m
echo load_drop_mv = $&load_drop_mv
echo rload_p_ohm = $&rload_p
echo rload_n_ohm = $&rload_n
echo outp_v = $&v(outp)
echo outn_v = $&v(outn)

* take the small-signal resistance at 100 MHz
ac lin 1 1e8 1e8
let zload = mag(v(outp)) / 1m
echo zload_ac_ohm = $&zload
quit
.endc
.end
