v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 -120 60 120 60 {}
L 4 -120 -40 -120 60 {}
L 4 120 -40 120 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
B 5 137.5 -2.5 142.5 2.5 {name=OUTP dir=inout}
L 4 120 0 140 0 {}
T {OUTP} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=inout}
L 4 120 20 140 20 {}
T {OUTN} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=PB_LOAD dir=in}
L 4 -140 0 -120 0 {}
T {PB_LOAD} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IFW dir=in}
L 4 -140 40 -120 40 {}
T {IFW} -115 34 0 0 0.2 0.2 {}
T {@symname} 0 2 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -60 0 0 0.2 0.2 {}
