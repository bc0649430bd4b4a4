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
L 4 -100 60 100 60 {}
L 4 -100 -80 -100 60 {}
L 4 100 -80 100 60 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
L 4 -60 60 -60 80 {}
T {VSS} -60 44 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RFP_G dir=in}
L 4 -120 -40 -100 -40 {}
T {RFP_G} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RFN_G dir=in}
L 4 -120 -20 -100 -20 {}
T {RFN_G} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=DP dir=inout}
L 4 100 -40 120 -40 {}
T {DP} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=DN dir=inout}
L 4 100 -20 120 -20 {}
T {DN} 95 -26 0 1 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=DEGP dir=inout}
L 4 -20 60 -20 80 {}
T {DEGP} -20 44 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 77.5 22.5 82.5 {name=DEGN dir=inout}
L 4 20 60 20 80 {}
T {DEGN} 20 44 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 77.5 62.5 82.5 {name=TAIL dir=inout}
L 4 60 60 60 80 {}
T {TAIL} 60 44 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 17.5 -117.5 22.5 {name=NB_TAIL dir=in}
L 4 -120 20 -100 20 {}
T {NB_TAIL} -95 14 0 0 0.2 0.2 {}
T {@symname} 0 -18 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -100 0 0 0.2 0.2 {}
