v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 140 120 140 {}
L 4 -120 -120 -120 140 {}
L 4 120 -120 120 140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 0 140 0 160 {}
T {VSS} 0 124 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -82.5 -137.5 -77.5 {name=RFP dir=in}
L 4 -140 -80 -120 -80 {}
T {RFP} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=RFN dir=in}
L 4 -140 -60 -120 -60 {}
T {RFN} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=LOP dir=in}
L 4 -140 -20 -120 -20 {}
T {LOP} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=LON dir=in}
L 4 -140 0 -120 0 {}
T {LON} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=RFP_G dir=out}
L 4 120 -80 140 -80 {}
T {RFP_G} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=RFN_G dir=out}
L 4 120 -60 140 -60 {}
T {RFN_G} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=LOP_G dir=out}
L 4 120 -20 140 -20 {}
T {LOP_G} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=LON_G dir=out}
L 4 120 0 140 0 {}
T {LON_G} 115 -6 0 1 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ICM dir=in}
L 4 -140 40 -120 40 {}
T {ICM} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=EN dir=in}
L 4 -140 80 -120 80 {}
T {EN} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=ENB dir=in}
L 4 -140 100 -120 100 {}
T {ENB} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=LOBUF dir=in}
L 4 -140 120 -120 120 {}
T {LOBUF} -115 114 0 0 0.2 0.2 {}
T {@symname} 0 2 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -140 0 0 0.2 0.2 {}
