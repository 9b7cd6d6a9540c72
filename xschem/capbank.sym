v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VDD dir=inout}
L 7 -140 -140 -120 -140 {}
T {VDD} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VSS dir=inout}
L 7 -140 -100 -120 -100 {}
T {VSS} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=EN dir=in}
L 7 -140 -60 -120 -60 {}
T {EN} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=PIN dir=inout}
L 7 -140 -20 -120 -20 {}
T {PIN} -115 -26 0 0 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=CODE0 dir=in}
L 7 140 -140 120 -140 {}
T {CODE0} 115 -146 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=CODE1 dir=in}
L 7 140 -100 120 -100 {}
T {CODE1} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=CODE2 dir=in}
L 7 140 -60 120 -60 {}
T {CODE2} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=CODE3 dir=in}
L 7 140 -20 120 -20 {}
T {CODE3} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=CODE4 dir=in}
L 7 140 20 120 20 {}
T {CODE4} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=CODE5 dir=in}
L 7 140 60 120 60 {}
T {CODE5} 115 54 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=CODE6 dir=in}
L 7 140 100 120 100 {}
T {CODE6} 115 94 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=CODE7 dir=in}
L 7 140 140 120 140 {}
T {CODE7} 115 134 0 1 0.2 0.2 {}
T {@symname} -120 -210 0 0 0.3 0.3 {}
T {@name} -120 190 0 0 0.25 0.25 {}
