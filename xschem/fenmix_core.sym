v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 100 120 100 {}
L 4 -120 -120 -120 100 {}
L 4 120 -120 120 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 117.5 -57.5 122.5 {name=VSS dir=inout}
L 4 -60 100 -60 120 {}
T {VSS} -60 84 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -82.5 -137.5 -77.5 {name=RFP_G dir=in}
L 4 -140 -80 -120 -80 {}
T {RFP_G} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=RFN_G dir=in}
L 4 -140 -60 -120 -60 {}
T {RFN_G} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=LOP_G dir=in}
L 4 -140 -20 -120 -20 {}
T {LOP_G} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=LON_G dir=in}
L 4 -140 0 -120 0 {}
T {LON_G} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=OUTP dir=out}
L 4 120 -80 140 -80 {}
T {OUTP} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=OUTN dir=out}
L 4 120 -60 140 -60 {}
T {OUTN} 115 -66 0 1 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=DEGP dir=inout}
L 4 -20 100 -20 120 {}
T {DEGP} -20 84 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 117.5 22.5 122.5 {name=DEGN dir=inout}
L 4 20 100 20 120 {}
T {DEGN} 20 84 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 117.5 62.5 122.5 {name=TAIL dir=inout}
L 4 60 100 60 120 {}
T {TAIL} 60 84 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 37.5 -137.5 42.5 {name=NB_TAIL dir=in}
L 4 -140 40 -120 40 {}
T {NB_TAIL} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=PB_LOAD dir=in}
L 4 -140 60 -120 60 {}
T {PB_LOAD} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=IFW dir=in}
L 4 -140 80 -120 80 {}
T {IFW} -115 74 0 0 0.2 0.2 {}
T {@symname} 0 -18 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -140 0 0 0.2 0.2 {}
