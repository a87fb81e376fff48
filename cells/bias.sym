v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=iref dir=inout}
L 4 -100 -20 -80 -20 {}
T {iref} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 4 -100 0 -80 0 {}
T {pd} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=out}
L 4 80 -20 100 -20 {}
T {vbn} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbnc dir=out}
L 4 80 0 100 0 {}
T {vbnc} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vbp dir=out}
L 4 80 20 100 20 {}
T {vbp} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vcasn dir=out}
L 4 80 40 100 40 {}
T {vcasn} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vcm dir=out}
L 4 80 60 100 60 {}
T {vcm} 75 54 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} -80 105 0 0 0.3 0.3 {}
T {@name} -80 -90 0 0 0.25 0.25 {}
