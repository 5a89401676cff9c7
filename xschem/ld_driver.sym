v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdrv"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=V5 dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VHV dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CLK} -75 -6 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {VDD} -44 -56 0 0 0.2 0.2 {}
T {V5} -4 -56 0 0 0.2 0.2 {}
T {VHV} 36 -56 0 0 0.2 0.2 {}
T {VSS} 4 44 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 82 -76 0 0 0.2 0.2 {}
