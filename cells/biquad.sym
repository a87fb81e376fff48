v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path biquad.sym]]/../spice/biquad.spice])"
}
V {}
S {}
E {}
L 4 -180 -100 180 -100 {}
L 4 180 -100 180 100 {}
L 4 180 100 -180 100 {}
L 4 -180 100 -180 -100 {}
B 5 -202.5 -62.5 -197.5 -57.5 {name=inp dir=in}
L 4 -200 -60 -180 -60 {}
T {inp} -175 -66 0 0 0.2 0.2 {}
B 5 -202.5 -42.5 -197.5 -37.5 {name=inn dir=in}
L 4 -200 -40 -180 -40 {}
T {inn} -175 -46 0 0 0.2 0.2 {}
B 5 197.5 -62.5 202.5 -57.5 {name=outp dir=out}
L 4 180 -60 200 -60 {}
T {outp} 175 -66 0 1 0.2 0.2 {}
B 5 197.5 -42.5 202.5 -37.5 {name=outn dir=out}
L 4 180 -40 200 -40 {}
T {outn} 175 -46 0 1 0.2 0.2 {}
B 5 -202.5 -22.5 -197.5 -17.5 {name=trim0 dir=in}
L 4 -200 -20 -180 -20 {}
T {trim0} -175 -26 0 0 0.2 0.2 {}
B 5 -202.5 -2.5 -197.5 2.5 {name=trim1 dir=in}
L 4 -200 0 -180 0 {}
T {trim1} -175 -6 0 0 0.2 0.2 {}
B 5 -202.5 17.5 -197.5 22.5 {name=trim2 dir=in}
L 4 -200 20 -180 20 {}
T {trim2} -175 14 0 0 0.2 0.2 {}
B 5 -202.5 37.5 -197.5 42.5 {name=trim3 dir=in}
L 4 -200 40 -180 40 {}
T {trim3} -175 34 0 0 0.2 0.2 {}
B 5 -202.5 57.5 -197.5 62.5 {name=iref dir=inout}
L 4 -200 60 -180 60 {}
T {iref} -175 54 0 0 0.2 0.2 {}
B 5 -202.5 77.5 -197.5 82.5 {name=pd dir=in}
L 4 -200 80 -180 80 {}
T {pd} -175 74 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 4 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 4 84 0 0 0.2 0.2 {}
T {@symname} -180 125 0 0 0.3 0.3 {}
T {@name} -180 -130 0 0 0.25 0.25 {}
T {Netlist: spice/biquad.spice,
included through spice_sym_def. The deck
also needs the cell netlists
build/cells/*.spice (make netlists)
and the kit's models. Put the project's
cells folder on XSCHEM_LIBRARY_PATH.} -70 -15 0 0 0.2 0.2 {layer=8}
