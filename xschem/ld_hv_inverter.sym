v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xinv"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PG dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=NG dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VHV dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {PG} -55 -26 0 0 0.2 0.2 {}
T {NG} -55 14 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {VHV} 4 -46 0 0 0.2 0.2 {}
T {VSS} 4 34 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 62 -66 0 0 0.2 0.2 {}
