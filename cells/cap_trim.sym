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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 97.5 -22.5 102.5 -17.5 {name=p dir=inout}
L 4 80 -20 100 -20 {}
T {p} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=n dir=inout}
L 4 80 20 100 20 {}
T {n} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim0 dir=in}
L 4 -100 -30 -80 -30 {}
T {trim0} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim1 dir=in}
L 4 -100 -10 -80 -10 {}
T {trim1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=trim2 dir=in}
L 4 -100 10 -80 10 {}
T {trim2} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=trim3 dir=in}
L 4 -100 30 -80 30 {}
T {trim3} -75 24 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {@symname} -30 -55 0 0 0.25 0.25 {}
T {@name} -80 -85 0 0 0.25 0.25 {}
T {nfix=@nfix} -30 -35 0 0 0.2 0.2 {layer=13}
