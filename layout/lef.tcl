# Fenmix macro LEF

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build lef]
file mkdir $out
cd $out

# read the drawn macro as sign-off judges it
gds read [file join $root build layout fenmix.gds]
load fenmix -silent
select top cell

# give each pin its use and direction for the chip team's router
foreach {net class use} {
    VDD inout power  VSS inout ground
    RFP input signal  RFN input signal  LOP input signal  LON input signal
    LOBP input signal  LOBN input signal  LOBUF input signal
    IREF input signal  EN input signal  IFW input signal  IFP output signal  IFN output signal
    DEGP inout signal  DEGN inout signal  TAIL inout signal
} {
    port $net class $class
    port $net use $use
}

# write pins on their metal and every other shape as obstruction
lef write fenmix.lef -hide
puts "lef: wrote [file join $out fenmix.lef]"
quit -noprompt
