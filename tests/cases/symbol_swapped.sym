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
L 4 -100 -120 100 -120 {}
L 4 -100 100 100 100 {}
L 4 -100 -120 -100 100 {}
L 4 100 -120 100 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 117.5 -57.5 122.5 {name=VSS dir=inout}
L 4 -60 100 -60 120 {}
T {VSS} -60 84 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -102.5 -117.5 -97.5 {name=RFP dir=in}
L 4 -120 -100 -100 -100 {}
T {RFP} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=RFN dir=in}
L 4 -120 -80 -100 -80 {}
T {RFN} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=LOP dir=in}
L 4 -120 -50 -100 -50 {}
T {LOP} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=LON dir=in}
L 4 -120 -30 -100 -30 {}
T {LON} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IREF dir=in}
L 4 -120 60 -100 60 {}
T {IREF} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=EN dir=in}
L 4 -120 80 -100 80 {}
T {EN} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=IFN dir=out}
L 4 100 -60 120 -60 {}
T {IFN} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=IFP dir=out}
L 4 100 -80 120 -80 {}
T {IFP} 95 -86 0 1 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=DEGP dir=inout}
L 4 -20 100 -20 120 {}
T {DEGP} -20 84 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 117.5 22.5 122.5 {name=DEGN dir=inout}
L 4 20 100 20 120 {}
T {DEGN} 20 84 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 117.5 62.5 122.5 {name=TAIL dir=inout}
L 4 60 100 60 120 {}
T {TAIL} 60 84 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -12.5 -117.5 -7.5 {name=LOBP dir=in}
L 4 -120 -10 -100 -10 {}
T {LOBP} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=LOBN dir=in}
L 4 -120 10 -100 10 {}
T {LOBN} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=LOBUF dir=in}
L 4 -120 30 -100 30 {}
T {LOBUF} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=IFW dir=in}
L 4 -120 90 -100 90 {}
T {IFW} -95 84 0 0 0.2 0.2 {}
T {@symname} 0 -18 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -140 0 0 0.2 0.2 {}
