Fenmix headroom testbench
.include spice/fenmix_core.spice
.include spice/fenmix.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* two tones at -25 dBm each with the LO running
.param a_rf1=12.75m a_rf2=12.75m a_lo=0.4
.param en_from={vdd} en_to={vdd} t_en=0

.control
set num_threads=1

* every device that carries signal or bias current; power-down switches are left out
set devices = ( xdut.xbias.xm4.msky130_fd_pr__nfet_01v8 xdut.xbias.xm5.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xdut.xbias.xm6.msky130_fd_pr__pfet_01v8 xdut.xbias.xm7.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xdut.xbias.xm8.msky130_fd_pr__pfet_01v8 xdut.xbias.xm9.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xdut.xbias.xm10.msky130_fd_pr__nfet_01v8 xdut.xbias.xm11.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xdut.xcm.xm1.msky130_fd_pr__nfet_01v8_lvt xdut.xcm.xm2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8_lvt xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xdut.xbuffer.xm1.msky130_fd_pr__nfet_01v8 xdut.xbuffer.xm2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xdut.xbuffer.xm5.msky130_fd_pr__nfet_01v8 xdut.xbuffer.xm6.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  save @m.{$device}[vds] @m.{$device}[vdsat] @m.{$device}[id]
end

* settle, then step through one LO period
tran 2p 40.5556n 40n 2p

* least Vds - Vdsat while a device carries more than a tenth of its peak current
let worst = 1e3
foreach device $devices
  let vds = abs(@m.{$device}[vds])
  let vdsat = abs(@m.{$device}[vdsat])
  let id = abs(@m.{$device}[id])
  let on = id gt 0.1 * vecmax(id)
  let margin = 1e3 * vecmin((vds - vdsat) * on + 1e3 * (1 - on))
  echo "headroom: $device margin $&margin mV"
  if margin lt worst
    let worst = margin
  end
end
let sat_margin_mv = worst
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
