* Load resistance at 1 mA a side

* supply
vdd VDD 0 {vdd}

* quad stand-in, 1 mA a side
ioutp OUTP 0 dc 1m ac 1m
ioutn OUTN 0 1m

* injector bias, the diode of fenmix_bias at 100 uA
ipb PB_LOAD 0 100u
xmpb PB_LOAD PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=270 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

xl VDD 0 OUTP OUTN PB_LOAD fenmix_load

.control
set num_threads=1
op

* measure the drop and resistance of each load
let drop_p = v(vdd) - v(outp)
let drop_n = v(vdd) - v(outn)
let load_drop_mv = 1e3 * max(drop_p, drop_n)
let inject_p = abs(@m.xl.xm1.msky130_fd_pr__pfet_01v8[id])
let inject_n = abs(@m.xl.xm2.msky130_fd_pr__pfet_01v8[id])
let inject_ma = 1e3 * inject_p
let rload_p = drop_p / (1m - inject_p)
let rload_n = drop_n / (1m - inject_n)
let inject_gm_id = @m.xl.xm1.msky130_fd_pr__pfet_01v8[gm] / inject_p
let inject_margin_mv = 1e3 * (abs(@m.xl.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xl.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
echo inject_ma = $&inject_ma
echo inject_gm_id = $&inject_gm_id
echo inject_margin_mv = $&inject_margin_mv
echo load_drop_mv = $&load_drop_mv
echo rload_p_ohm = $&rload_p
echo rload_n_ohm = $&rload_n
echo outp_v = $&v(outp)
echo outn_v = $&v(outn)

* take the small-signal impedance at 100 MHz, injector and filter cap included
ac lin 1 1e8 1e8
let zload = mag(v(outp)) / 1m
echo zload_ac_ohm = $&zload
quit
.endc
.end
