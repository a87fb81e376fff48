v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_input: Gm5, the input transconductor, a scaled replica of gm_large} -560 -330 0 0 0.5 0.5 {}
T {typed out by cells/gm_cells.py from one unit cell; edit the script, not this sheet} -560 -285 0 0 0.3 0.3 {layer=8}
T {MOS ad/as/pd/ps are explicit, computed with the kit model's formula for the device's ng} -560 -260 0 0 0.3 0.3 {layer=8}
T {ports, in .subckt order} -560 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -440 -130 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} -440 -100 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/opin.sym} -470 -70 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {devices/opin.sym} -470 -40 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/ipin.sym} -440 -10 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {devices/ipin.sym} -440 20 0 0 {name=p6 lab=vbnc sim_pinnumber=6}
C {devices/ipin.sym} -440 50 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {devices/ipin.sym} -440 80 0 0 {name=p8 lab=vcmfb sim_pinnumber=8}
C {devices/ipin.sym} -440 110 0 0 {name=p9 lab=vcasn sim_pinnumber=9}
C {devices/iopin.sym} -470 140 0 0 {name=p10 lab=vdd sim_pinnumber=10}
C {devices/iopin.sym} -470 170 0 0 {name=p11 lab=vss sim_pinnumber=11}
T {loads, fixed part} -80 -100 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2
w=2.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=lbp}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3
w=2.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 1 {name=l4 sig_type=std_logic lab=lbn}
T {4 units of 0.6 um / 46 um in parallel, 50 mV at
2.5 uA a unit; a small drop, for headroom at 1.14 V} 175 -40 0 0 0.25 0.25 {layer=11}
T {as R2} 775 -40 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 210 0 0 {name=M5
l=2u
w=64u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=12.16p
as=16.96p
pd=65.52u
ps=98.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} -20 210 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 180 0 1 {name=l6 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 20 240 0 1 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 210 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 210 0 0 {name=M6
l=2u
w=64u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=12.16p
as=16.96p
pd=65.52u
ps=98.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 580 210 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 180 0 1 {name=l10 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 620 240 0 1 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 210 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {4 units of the bias block's 16 um / 2 um finger, 10 uA;
wide for a low saturation voltage at slow_hot} 175 170 0 0 0.25 0.25 {layer=11}
T {as M5} 775 170 0 0 0.25 0.25 {layer=11}
T {loads, common-mode part} 1120 -100 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4
w=1.2u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 sig_type=std_logic lab=lcp}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R5
w=1.2u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l16 sig_type=std_logic lab=lcn}
T {2 units, as R2} 1375 -40 0 0 0.25 0.25 {layer=11}
T {as R4} 1975 -40 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 210 0 0 {name=M7
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.04p
as=5.44p
pd=16.76u
ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 1180 210 0 0 {name=l17 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l18 sig_type=std_logic lab=lcp}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 210 0 0 {name=M8
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.04p
as=5.44p
pd=16.76u
ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 1780 210 0 0 {name=l21 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l22 sig_type=std_logic lab=lcn}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2 units of the CMFB diode's 8 um / 1 um finger,
5 uA nominal; small gates keep the diode pole
high enough for the loop's phase margin} 1375 170 0 0 0.25 0.25 {layer=11}
T {as M7} 1975 170 0 0 0.25 0.25 {layer=11}
T {cascodes} -80 320 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M9
l=0.3u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=2.88p
as=2.88p
pd=17.44u
ps=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} -20 420 0 0 {name=l25 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 390 0 1 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=M10
l=0.3u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=2.88p
as=2.88p
pd=17.44u
ps=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 580 420 0 0 {name=l29 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 620 390 0 1 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 450 0 1 {name=l31 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 620 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {4 um fingers, 2 um a unit: wide fingers sit about
0.1 V below the pair's Vgs, so vcasn stays low
enough for the bias mirror at 1.14 V; small gate
area keeps the pole at the pair drain far above F0} 175 380 0 0 0.25 0.25 {layer=11}
T {as M9} 775 380 0 0 0.25 0.25 {layer=11}
T {input pair} -80 530 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 630 0 0 {name=M1
l=0.2u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.14p
as=1.44p
pd=8.28u
ps=10.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} -20 630 0 0 {name=l33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 660 0 1 {name=l35 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 630 0 0 {name=M2
l=0.2u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.14p
as=1.44p
pd=8.28u
ps=10.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 580 630 0 0 {name=l37 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 600 0 1 {name=l38 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 620 660 0 1 {name=l39 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 620 630 0 1 {name=l40 sig_type=std_logic lab=vss}
T {6 unit fingers, 15 uA: the pair density of gm_large} 175 590 0 0 0.25 0.25 {layer=11}
T {same as M1, matched pair} 775 590 0 0 0.25 0.25 {layer=11}
T {degeneration} 1120 530 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=R1_0
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l41 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l42 sig_type=std_logic lab=sm1}
C {sg13g2_pr/rppd.sym} 1300 700 0 0 {name=R1_1
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l43 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l44 sig_type=std_logic lab=sm2}
C {sg13g2_pr/rppd.sym} 1400 700 0 0 {name=R1_2
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l45 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l46 sig_type=std_logic lab=sm3}
C {sg13g2_pr/rppd.sym} 1500 700 0 0 {name=R1_3
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l47 sig_type=std_logic lab=sm3}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l48 sig_type=std_logic lab=sm4}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=R1_4
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l49 sig_type=std_logic lab=sm4}
C {devices/lab_pin.sym} 1600 730 0 1 {name=l50 sig_type=std_logic lab=sm5}
C {sg13g2_pr/rppd.sym} 1700 700 0 0 {name=R1_5
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l51 sig_type=std_logic lab=sm5}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l52 sig_type=std_logic lab=sm6}
C {sg13g2_pr/rppd.sym} 1800 700 0 0 {name=R1_6
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 670 0 1 {name=l53 sig_type=std_logic lab=sm6}
C {devices/lab_pin.sym} 1800 730 0 1 {name=l54 sig_type=std_logic lab=sn}
T {7 rppd strips of 1 um / 10.1 um in series: 7 strips of 10.1 um set Gm5 = Gd / A_buf, unity
gain at F0; not drawn, so the strip may differ
from the core's unit} 1200 760 0 0 0.25 0.25 {layer=11}
T {tails} -80 840 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=M3
l=2u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=9.12p
as=11.52p
pd=50.28u
ps=66.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} -20 940 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 910 0 1 {name=l56 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 20 970 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 940 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 940 0 0 {name=M4
l=2u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=9.12p
as=11.52p
pd=50.28u
ps=66.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 580 940 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 910 0 1 {name=l60 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 620 970 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 940 0 1 {name=l62 sig_type=std_logic lab=vss}
T {6 units of the bias block's 8 um / 2 um finger,
15 uA; weak inversion for a saturation voltage
near 0.15 V at 85 C, and gate area for matching} 175 900 0 0 0.25 0.25 {layer=11}
T {as M3} 775 900 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 940 0 0 {name=M11
l=0.2u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.14p
as=1.44p
pd=8.28u
ps=10.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 1180 940 0 0 {name=l63 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 910 0 1 {name=l64 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l65 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1220 940 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 940 0 0 {name=M12
l=0.2u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.14p
as=1.44p
pd=8.28u
ps=10.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 1780 940 0 0 {name=l67 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l68 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l69 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1820 940 0 1 {name=l70 sig_type=std_logic lab=vss}
T {tail cascode, the pair's own finger and density,
so the bias replica sets its source; hides the
tail's drain capacitance from the pair's sources} 1375 900 0 0 0.25 0.25 {layer=11}
T {as M11} 1975 900 0 0 0.25 0.25 {layer=11}
