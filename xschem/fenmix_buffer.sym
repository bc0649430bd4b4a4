v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -42.5 -137.5 -37.5 {name=OUTP dir=in}
L 4 -140 -40 -120 -40 {}
T {OUTP} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=OUTN dir=in}
L 4 -140 -20 -120 -20 {}
T {OUTN} -115 -26 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=IFP dir=out}
L 4 120 -40 140 -40 {}
T {IFP} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=IFN dir=out}
L 4 120 -20 140 -20 {}
T {IFN} 115 -26 0 1 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=NB_BUF dir=in}
L 4 -140 20 -120 20 {}
T {NB_BUF} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ENB dir=in}
L 4 -140 40 -120 40 {}
T {ENB} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=IFW dir=in}
L 4 -140 60 -120 60 {}
T {IFW} -115 54 0 0 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -100 0 0 0.2 0.2 {}
