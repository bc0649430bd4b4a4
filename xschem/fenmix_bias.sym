v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -62.5 -137.5 -57.5 {name=IREF dir=in}
L 4 -140 -60 -120 -60 {}
T {IREF} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=EN dir=in}
L 4 -140 -40 -120 -40 {}
T {EN} -115 -46 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=ENB dir=out}
L 4 120 -60 140 -60 {}
T {ENB} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=NB_TAIL dir=out}
L 4 120 -20 140 -20 {}
T {NB_TAIL} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=NB_BUF dir=out}
L 4 120 0 140 0 {}
T {NB_BUF} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=ICM dir=out}
L 4 120 40 140 40 {}
T {ICM} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=PB_LOAD dir=out}
L 4 120 60 140 60 {}
T {PB_LOAD} 115 54 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -120 0 0 0.2 0.2 {}
