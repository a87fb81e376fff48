v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @nfix=10 @symname nfix=@nfix"
template="name=x1 nfix=10"
spiceprefix=X
extra="nfix"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=p dir=inout}
L 4 -100 0 -80 0 {}
T {p} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=n dir=inout}
L 4 -100 20 -80 20 {}
T {n} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim0 dir=in}
L 4 -100 40 -80 40 {}
T {trim0} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim1 dir=in}
L 4 -100 60 -80 60 {}
T {trim1} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim2 dir=in}
L 4 -100 80 -80 80 {}
T {trim2} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim3 dir=in}
L 4 -100 100 -80 100 {}
T {trim3} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
L 4 -100 120 -80 120 {}
T {vss} -75 114 0 0 0.2 0.2 {}
T {@symname} 0 165 0 0 0.25 0.25 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {nfix=@nfix} 0 0 0 0 0.2 0.2 {layer=13}
