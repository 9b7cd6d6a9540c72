v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
L 4 -100 0 -80 0 {}
T {EN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IBC dir=out}
L 4 80 -20 100 -20 {}
T {IBC} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=IBR dir=out}
L 4 80 20 100 20 {}
T {IBR} 75 14 0 1 0.2 0.2 {}
T {@symname} -70 -55 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
