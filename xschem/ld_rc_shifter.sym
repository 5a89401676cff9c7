v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xrc"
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
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK5 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=PG dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VHV dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {CLK5} -55 -6 0 0 0.2 0.2 {}
T {PG} 55 -6 0 1 0.2 0.2 {}
T {VHV} 4 -46 0 0 0.2 0.2 {}
T {VSS} 4 34 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 62 -66 0 0 0.2 0.2 {}
