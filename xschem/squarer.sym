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
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout}
L 7 -140 -60 -120 -60 {}
T {VDD} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VSS dir=inout}
L 7 -140 -20 -120 -20 {}
T {VSS} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=EN dir=in}
L 7 -140 20 -120 20 {}
T {EN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=XIN dir=in}
L 7 -140 60 -120 60 {}
T {XIN} -115 54 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=CLK dir=out}
L 7 140 -60 120 -60 {}
T {CLK} 115 -66 0 1 0.2 0.2 {}
T {@symname} -120 -130 0 0 0.3 0.3 {}
T {@name} -120 110 0 0 0.25 0.25 {}
