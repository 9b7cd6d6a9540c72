v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDD dir=inout}
L 7 -140 -100 -120 -100 {}
T {VDD} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
L 7 -140 -60 -120 -60 {}
T {VSS} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=EN dir=in}
L 7 -140 -20 -120 -20 {}
T {EN} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VREF dir=in}
L 7 -140 20 -120 20 {}
T {VREF} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=XIN dir=inout}
L 7 -140 60 -120 60 {}
T {XIN} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=IBR dir=inout}
L 7 -140 100 -120 100 {}
T {IBR} -115 94 0 0 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=ISTEAL dir=inout}
L 7 140 -100 120 -100 {}
T {ISTEAL} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=TEST dir=in}
L 7 140 -60 120 -60 {}
T {TEST} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=ATEST dir=in}
L 7 140 -20 120 -20 {}
T {ATEST} 115 -26 0 1 0.2 0.2 {}
T {@symname} -120 -170 0 0 0.3 0.3 {}
T {@name} -120 150 0 0 0.25 0.25 {}
