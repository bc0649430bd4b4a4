v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -42.5 -117.5 -37.5 {name=LOP_G dir=in}
L 4 -120 -40 -100 -40 {}
T {LOP_G} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=LON_G dir=in}
L 4 -120 -20 -100 -20 {}
T {LON_G} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=DP dir=inout}
L 4 -120 20 -100 20 {}
T {DP} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=DN dir=inout}
L 4 -120 40 -100 40 {}
T {DN} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=inout}
L 4 100 -40 120 -40 {}
T {OUTP} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTN dir=inout}
L 4 100 -20 120 -20 {}
T {OUTN} 95 -26 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -100 0 0 0.2 0.2 {}
