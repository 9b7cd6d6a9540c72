v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* dectrimxtal is defined in spice/dectrimxtal.spice"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
L 4 0 -160 0 -140 {}
T {VDD} -10 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 0 140 0 160 {}
T {VSS} -10 120 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=XIN dir=inout}
L 4 120 -60 140 -60 {}
T {XIN} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=XOUT dir=inout}
L 4 120 -20 140 -20 {}
T {XOUT} 115 -26 0 1 0.2 0.2 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=EN dir=in}
L 4 -140 -110 -120 -110 {}
T {EN} -115 -116 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=VREF dir=in}
L 4 -140 -90 -120 -90 {}
T {VREF} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=CODE0 dir=in}
L 4 -140 -70 -120 -70 {}
T {CODE0} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=CODE1 dir=in}
L 4 -140 -50 -120 -50 {}
T {CODE1} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=CODE2 dir=in}
L 4 -140 -30 -120 -30 {}
T {CODE2} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=CODE3 dir=in}
L 4 -140 -10 -120 -10 {}
T {CODE3} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=CODE4 dir=in}
L 4 -140 10 -120 10 {}
T {CODE4} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=CODE5 dir=in}
L 4 -140 30 -120 30 {}
T {CODE5} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=CODE6 dir=in}
L 4 -140 50 -120 50 {}
T {CODE6} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=CODE7 dir=in}
L 4 -140 70 -120 70 {}
T {CODE7} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=TEST dir=in}
L 4 -140 90 -120 90 {}
T {TEST} -115 84 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=ATEST dir=in}
L 4 -140 110 -120 110 {}
T {ATEST} -115 104 0 0 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=CLK dir=out}
L 4 120 60 140 60 {}
T {CLK} 115 54 0 1 0.2 0.2 {}
T {@symname} -110 -135 0 0 0.25 0.25 {}
T {@name} 125 -165 0 0 0.2 0.2 {}
