v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xch"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 120 -200 120 200 {}
L 4 120 200 -120 200 {}
L 4 -120 200 -120 -200 {}
L 4 -140 -180 -120 -180 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=SDI dir=in}
T {SDI} -115 -186 0 0 0.2 0.2 {}
L 4 -140 -160 -120 -160 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=SCLK dir=in}
T {SCLK} -115 -166 0 0 0.2 0.2 {}
L 4 -140 -140 -120 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=EN dir=in}
T {EN} -115 -146 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=CK0 dir=in}
T {CK0} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=CK45 dir=in}
T {CK45} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CK90 dir=in}
T {CK90} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CK135 dir=in}
T {CK135} -115 -46 0 0 0.2 0.2 {}
L 4 120 -180 140 -180 {}
B 5 137.5 -182.5 142.5 -177.5 {name=SDO dir=out}
T {SDO} 115 -186 0 1 0.2 0.2 {}
L 4 120 -100 140 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=OUT dir=out}
T {OUT} 115 -106 0 1 0.2 0.2 {}
L 4 -40 -220 -40 -200 {}
B 5 -42.5 -222.5 -37.5 -217.5 {name=VDD dir=inout}
T {VDD} -48 -196 0 0 0.2 0.2 {}
L 4 0 -220 0 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=V5 dir=inout}
T {V5} -8 -196 0 0 0.2 0.2 {}
L 4 40 -220 40 -200 {}
B 5 37.5 -222.5 42.5 -217.5 {name=VHV dir=inout}
T {VHV} 32 -196 0 0 0.2 0.2 {}
L 4 0 200 0 220 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {VSS} -8 184 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 122 -216 0 0 0.2 0.2 {}
