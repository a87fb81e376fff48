v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -80 -770 1450 -530 {dash=6 fill=false}
B 4 1460 -770 2530 -530 {dash=6 fill=false}
B 4 -80 -450 1450 -340 {dash=6 fill=false}
B 4 -80 -300 1450 -190 {dash=6 fill=false}
B 4 -80 -180 1450 -30 {dash=6 fill=false}
B 4 -80 -15 1450 215 {dash=6 fill=false}
T {gm_input: Gm5, the input transconductor, a scaled replica of gm_large} -380 -1000 0 0 0.5 0.5 {}
T {built from one unit: a 1 um / 0.2 um pair finger at 2.5 uA a side with its tail, tail cascode and load fingers} -380 -950 0 0 0.3 0.3 {}
T {MOS ad/as/pd/ps are explicit, the kit model's junction figures for the device's w and ng; recompute them when w or ng changes.} -380 -915 0 0 0.25 0.25 {layer=8}
T {With f = w/ng in um (at least 0.15), odd ng: ad = as = f (0.34 + 0.19 (ng-1)), pd = ps = f (ng+1) + 0.68 + 0.38 (ng-1);} -380 -893 0 0 0.25 0.25 {layer=8}
T {even ng: ad = 0.19 f ng, as = f (0.68 + 0.19 (ng-2)), pd = (f + 0.38) ng, ps = f (ng+2) + 1.36 + 0.38 (ng-2).} -380 -871 0 0 0.25 0.25 {layer=8}
T {fixed loads} 1000 -762 0 0 0.35 0.35 {layer=4}
T {R2, R3: 4 units of 0.6 um / 46 um in parallel; 50 mV at 2.5 uA
a unit, a small drop that leaves headroom at 1.14 V} 1000 -730 0 0 0.25 0.25 {}
T {M5, M6: 4 fingers of the bias block's 16 um / 2 um, 10 uA;
wide for a low saturation voltage at slow_hot} 1000 -600 0 0 0.25 0.25 {}
T {CMFB-controlled loads} 2120 -762 0 0 0.35 0.35 {layer=4}
T {R4, R5: 2 units of 0.6 um / 46 um, as R2} 2120 -730 0 0 0.25 0.25 {}
T {M7, M8: 2 fingers of the CMFB diode's 8 um / 1 um,
5 uA at rest; small gates keep the diode pole high
enough for the loop's phase margin} 2120 -610 0 0 0.25 0.25 {}
T {pair cascodes} 1000 -442 0 0 0.35 0.35 {layer=4}
T {M9, M10: 4 um fingers, 2 um a unit. Wide fingers sit about 0.1 V
below the pair's Vgs, so vcasn stays low enough for the bias
mirror at 1.14 V; the small gate area keeps the pole at the
pair drain far above F0} 1000 -420 0 0 0.25 0.25 {}
T {input pair} 1000 -292 0 0 0.35 0.35 {layer=4}
T {M1, M2: 6 unit fingers, 15 uA: the pair density of gm_large} 1000 -272 0 0 0.25 0.25 {}
T {degeneration strips} 1000 -172 0 0 0.35 0.35 {layer=4}
T {R1_0 to R1_6: 7 strips of 1 um / 10.1 um in series set
Gm5 = Gd / A_buf, unity gain at F0. Gm5 is not drawn, so its
strip may differ from the core's unit} 1000 -135 0 0 0.25 0.25 {}
T {tails and tail cascodes} 1000 -7 0 0 0.35 0.35 {layer=4}
T {M11, M12: tail cascodes, the pair's own finger and density, so
the bias replica sets their source; they hide the tails' drain
capacitance from the pair's sources} 1000 15 0 0 0.25 0.25 {}
T {M3, M4: 6 fingers of the bias block's 8 um / 2 um, 15 uA; weak
inversion for a saturation voltage near 0.15 V at 85 C, and gate
area for matching} 1000 140 0 0 0.25 0.25 {}
N -340 -800 20 -800 {lab=vdd}
N 20 -800 820 -800 {lab=vdd}
N 820 -800 1620 -800 {lab=vdd}
N 1620 -800 1940 -800 {lab=vdd}
N -340 260 20 260 {lab=vss}
N 20 260 820 260 {lab=vss}
N -340 -580 -20 -580 {lab=vbp}
N -340 -390 -20 -390 {lab=vcasn}
N -340 -250 -20 -250 {lab=inp}
N -340 40 -20 40 {lab=vbnc}
N -340 160 -20 160 {lab=vbn}
N 20 -800 20 -730 {lab=vdd}
N 20 -670 20 -640 {lab=lbp}
N 20 -640 20 -610 {lab=lbp}
N 20 -550 20 -510 {lab=outn}
N 20 -510 20 -420 {lab=outn}
N 20 -360 20 -320 {lab=dn}
N 20 -320 20 -280 {lab=dn}
N 20 -220 20 -80 {lab=sp}
N 20 -80 20 10 {lab=sp}
N 20 70 20 100 {lab=ta}
N 20 100 20 130 {lab=ta}
N 20 190 20 260 {lab=vss}
N 20 -580 100 -580 {lab=vdd}
N 20 -390 100 -390 {lab=vss}
N 20 -250 100 -250 {lab=vss}
N 20 40 100 40 {lab=vss}
N 20 160 100 160 {lab=vss}
N 20 -640 -20 -640 {lab=lbp}
N 20 -320 -20 -320 {lab=dn}
N 20 -80 -20 -80 {lab=sp}
N 20 100 -20 100 {lab=ta}
N 20 -510 -20 -510 {lab=outn}
N 820 -800 820 -730 {lab=vdd}
N 820 -670 820 -640 {lab=lbn}
N 820 -640 820 -610 {lab=lbn}
N 820 -550 820 -470 {lab=outp}
N 820 -470 820 -420 {lab=outp}
N 820 -360 820 -320 {lab=dp}
N 820 -320 820 -280 {lab=dp}
N 820 -220 820 -80 {lab=sn}
N 820 -80 820 10 {lab=sn}
N 820 70 820 100 {lab=tb}
N 820 100 820 130 {lab=tb}
N 820 190 820 260 {lab=vss}
N 820 -580 900 -580 {lab=vdd}
N 820 -390 900 -390 {lab=vss}
N 820 -250 900 -250 {lab=vss}
N 820 40 900 40 {lab=vss}
N 820 160 900 160 {lab=vss}
N 820 -640 860 -640 {lab=lbn}
N 820 -320 860 -320 {lab=dp}
N 820 -80 860 -80 {lab=sn}
N 820 100 860 100 {lab=tb}
N 740 -580 780 -580 {lab=vbp}
N 740 -390 780 -390 {lab=vcasn}
N 740 -250 780 -250 {lab=inn}
N 740 40 780 40 {lab=vbnc}
N 740 160 780 160 {lab=vbn}
N 820 -470 1620 -470 {lab=outp}
N 1620 -470 2560 -470 {lab=outp}
N 1940 -510 2560 -510 {lab=outn}
N 1620 -800 1620 -730 {lab=vdd}
N 1620 -670 1620 -640 {lab=lcn}
N 1620 -640 1620 -610 {lab=lcn}
N 1620 -640 1660 -640 {lab=lcn}
N 1620 -550 1620 -470 {lab=outp}
N 1540 -580 1580 -580 {lab=vcmfb}
N 1620 -580 1700 -580 {lab=vdd}
N 1940 -800 1940 -730 {lab=vdd}
N 1940 -670 1940 -640 {lab=lcp}
N 1940 -640 1940 -610 {lab=lcp}
N 1940 -640 1980 -640 {lab=lcp}
N 1940 -550 1940 -510 {lab=outn}
N 1860 -580 1900 -580 {lab=vcmfb}
N 1940 -580 2020 -580 {lab=vdd}
N 20 -80 110 -80 {lab=sp}
N 170 -80 190 -80 {lab=sm1}
N 190 -80 210 -80 {lab=sm1}
N 190 -80 190 -50 {lab=sm1}
N 270 -80 290 -80 {lab=sm2}
N 290 -80 310 -80 {lab=sm2}
N 290 -80 290 -50 {lab=sm2}
N 370 -80 390 -80 {lab=sm3}
N 390 -80 410 -80 {lab=sm3}
N 390 -80 390 -50 {lab=sm3}
N 470 -80 490 -80 {lab=sm4}
N 490 -80 510 -80 {lab=sm4}
N 490 -80 490 -50 {lab=sm4}
N 570 -80 590 -80 {lab=sm5}
N 590 -80 610 -80 {lab=sm5}
N 590 -80 590 -50 {lab=sm5}
N 670 -80 690 -80 {lab=sm6}
N 690 -80 710 -80 {lab=sm6}
N 690 -80 690 -50 {lab=sm6}
N 770 -80 820 -80 {lab=sn}
C {devices/ipin.sym} -340 -250 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -340 -210 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 2560 -470 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 2560 -510 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -340 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -340 40 0 0 {name=p6 lab=vbnc}
C {devices/ipin.sym} -340 -580 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -340 -640 0 0 {name=p8 lab=vcmfb}
C {devices/ipin.sym} -340 -390 0 0 {name=p9 lab=vcasn}
C {devices/iopin.sym} -340 -800 2 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -340 260 2 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -700 0 0 {name=R2
w=2.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=5k
}
C {sg13g2_pr/rppd.sym} 820 -700 0 0 {name=R3
w=2.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=5k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -580 0 0 {name=M5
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
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -580 0 0 {name=M6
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
C {sg13g2_pr/rppd.sym} 1940 -700 0 0 {name=R4
w=1.2u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=9.98k
}
C {sg13g2_pr/rppd.sym} 1620 -700 0 0 {name=R5
w=1.2u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=9.98k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -580 0 0 {name=M7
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -580 0 0 {name=M8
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -390 0 0 {name=M9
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -390 0 0 {name=M10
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=M2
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
C {sg13g2_pr/rppd.sym} 140 -80 3 0 {name=R1_0
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.68k
}
C {sg13g2_pr/rppd.sym} 240 -80 3 0 {name=R1_1
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.68k
}
C {sg13g2_pr/rppd.sym} 340 -80 3 0 {name=R1_2
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.68k
}
C {sg13g2_pr/rppd.sym} 440 -80 3 0 {name=R1_3
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.68k
}
C {sg13g2_pr/rppd.sym} 540 -80 3 0 {name=R1_4
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.68k
}
C {sg13g2_pr/rppd.sym} 640 -80 3 0 {name=R1_5
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.68k
}
C {sg13g2_pr/rppd.sym} 740 -80 3 0 {name=R1_6
w=1u
l=10.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.68k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M3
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M4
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M11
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=M12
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
C {devices/lab_pin.sym} 100 -580 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -390 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -250 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 40 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 160 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l6 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l7 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l8 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l9 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -20 -510 0 0 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 900 -580 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 40 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 160 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -640 0 1 {name=l16 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 860 -320 0 1 {name=l17 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l18 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 860 100 0 1 {name=l19 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 740 -580 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 740 -390 0 0 {name=l21 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 740 -250 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 740 40 0 0 {name=l23 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 740 160 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1660 -640 0 1 {name=l25 sig_type=std_logic lab=lcn}
C {devices/lab_pin.sym} 1540 -580 0 0 {name=l26 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1700 -580 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -640 0 1 {name=l28 sig_type=std_logic lab=lcp}
C {devices/lab_pin.sym} 1860 -580 0 0 {name=l29 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2020 -580 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 190 -50 0 0 {name=l31 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} 290 -50 0 0 {name=l32 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 390 -50 0 0 {name=l33 sig_type=std_logic lab=sm3}
C {devices/lab_pin.sym} 490 -50 0 0 {name=l34 sig_type=std_logic lab=sm4}
C {devices/lab_pin.sym} 590 -50 0 0 {name=l35 sig_type=std_logic lab=sm5}
C {devices/lab_pin.sym} 690 -50 0 0 {name=l36 sig_type=std_logic lab=sm6}
