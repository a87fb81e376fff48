v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
L 4 -100 -40 -80 -40 {}
T {inn} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
L 4 80 -60 100 -60 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
L 4 80 -40 100 -40 {}
T {outn} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
L 4 -100 80 -80 80 {}
T {vbn} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbnc dir=in}
L 4 -100 60 -80 60 {}
T {vbnc} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbp dir=in}
L 4 -100 0 -80 0 {}
T {vbp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcmfb dir=in}
L 4 -100 20 -80 20 {}
T {vcmfb} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcasn dir=in}
L 4 -100 40 -80 40 {}
T {vcasn} -75 34 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {@symname} -20 10 0 0 0.25 0.25 {}
T {@name} 10 -135 0 0 0.25 0.25 {}
