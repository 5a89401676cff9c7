v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xls"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VDD dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=V5 dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {IN} -55 -6 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {VDD} -16 -46 0 1 0.2 0.2 {}
T {V5} 16 -46 0 0 0.2 0.2 {}
T {VSS} 4 34 0 0 0.2 0.2 {}
T {@symname} 0 -25 0 0 0.25 0.25 {hcenter=true}
T {@name} 62 -66 0 0 0.2 0.2 {}
