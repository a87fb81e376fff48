v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path biquad_core.sym]]/../spice/biquad_core.spice])"
}
V {}
S {}
E {}
L 4 -180 -120 180 -120 {}
L 4 180 -120 180 140 {}
L 4 180 140 -180 140 {}
L 4 -180 140 -180 -120 {}
B 5 197.5 -82.5 202.5 -77.5 {name=bpp dir=inout}
L 4 180 -80 200 -80 {}
T {bpp} 175 -86 0 1 0.2 0.2 {}
B 5 197.5 -62.5 202.5 -57.5 {name=bpn dir=inout}
L 4 180 -60 200 -60 {}
T {bpn} 175 -66 0 1 0.2 0.2 {}
B 5 197.5 -42.5 202.5 -37.5 {name=lpp dir=inout}
L 4 180 -40 200 -40 {}
T {lpp} 175 -46 0 1 0.2 0.2 {}
B 5 197.5 -22.5 202.5 -17.5 {name=lpn dir=inout}
L 4 180 -20 200 -20 {}
T {lpn} 175 -26 0 1 0.2 0.2 {}
B 5 -202.5 -82.5 -197.5 -77.5 {name=trim0 dir=in}
L 4 -200 -80 -180 -80 {}
T {trim0} -175 -86 0 0 0.2 0.2 {}
B 5 -202.5 -62.5 -197.5 -57.5 {name=trim1 dir=in}
L 4 -200 -60 -180 -60 {}
T {trim1} -175 -66 0 0 0.2 0.2 {}
B 5 -202.5 -42.5 -197.5 -37.5 {name=trim2 dir=in}
L 4 -200 -40 -180 -40 {}
T {trim2} -175 -46 0 0 0.2 0.2 {}
B 5 -202.5 -22.5 -197.5 -17.5 {name=trim3 dir=in}
L 4 -200 -20 -180 -20 {}
T {trim3} -175 -26 0 0 0.2 0.2 {}
B 5 -202.5 -2.5 -197.5 2.5 {name=vbn dir=in}
L 4 -200 0 -180 0 {}
T {vbn} -175 -6 0 0 0.2 0.2 {}
B 5 -202.5 17.5 -197.5 22.5 {name=vbnc dir=in}
L 4 -200 20 -180 20 {}
T {vbnc} -175 14 0 0 0.2 0.2 {}
B 5 -202.5 37.5 -197.5 42.5 {name=vbp dir=in}
L 4 -200 40 -180 40 {}
T {vbp} -175 34 0 0 0.2 0.2 {}
B 5 -202.5 57.5 -197.5 62.5 {name=vcasn dir=in}
L 4 -200 60 -180 60 {}
T {vcasn} -175 54 0 0 0.2 0.2 {}
B 5 -202.5 77.5 -197.5 82.5 {name=vcm dir=in}
L 4 -200 80 -180 80 {}
T {vcm} -175 74 0 0 0.2 0.2 {}
B 5 197.5 -2.5 202.5 2.5 {name=cmfb_out dir=out}
L 4 180 0 200 0 {}
T {cmfb_out} 175 -6 0 1 0.2 0.2 {}
B 5 -202.5 97.5 -197.5 102.5 {name=cmfb_in dir=in}
L 4 -200 100 -180 100 {}
T {cmfb_in} -175 94 0 0 0.2 0.2 {}
B 5 -202.5 117.5 -197.5 122.5 {name=cmfb_lp dir=in}
L 4 -200 120 -180 120 {}
T {cmfb_lp} -175 114 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
T {vdd} 4 -116 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} 4 124 0 0 0.2 0.2 {}
T {@symname} -180 165 0 0 0.3 0.3 {}
T {@name} -180 -150 0 0 0.25 0.25 {}
T {Netlist: spice/biquad_core.spice,
included through spice_sym_def. The deck
also needs the cell netlists
build/cells/*.spice (make netlists)
and the kit's models. Put the project's
cells folder on XSCHEM_LIBRARY_PATH.} -70 25 0 0 0.2 0.2 {layer=8}
