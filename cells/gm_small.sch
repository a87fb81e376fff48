v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -80 -770 1950 -530 {dash=6 fill=false}
B 4 1960 -770 3030 -530 {dash=6 fill=false}
B 4 -80 -450 1950 -340 {dash=6 fill=false}
B 4 -80 -300 1950 -190 {dash=6 fill=false}
B 4 -80 -180 1950 -30 {dash=6 fill=false}
B 4 -80 -15 1950 215 {dash=6 fill=false}
T {gm_small: Gm3, the damping, a scaled replica of gm_large} -380 -1000 0 0 0.5 0.5 {}
T {built from one unit: a 1 um / 0.2 um pair finger at 2.5 uA a side with its tail, tail cascode and load fingers} -380 -950 0 0 0.3 0.3 {}
T {MOS ad/as/pd/ps are explicit, the kit model's junction figures for the device's w and ng; recompute them when w or ng changes.} -380 -915 0 0 0.25 0.25 {layer=8}
T {With f = w/ng in um (at least 0.15), odd ng: ad = as = f (0.34 + 0.19 (ng-1)), pd = ps = f (ng+1) + 0.68 + 0.38 (ng-1);} -380 -893 0 0 0.25 0.25 {layer=8}
T {even ng: ad = 0.19 f ng, as = f (0.68 + 0.19 (ng-2)), pd = (f + 0.38) ng, ps = f (ng+2) + 1.36 + 0.38 (ng-2).} -380 -871 0 0 0.25 0.25 {layer=8}
T {fixed loads} 1500 -762 0 0 0.35 0.35 {layer=4}
T {R2, R3: 2 units of 0.6 um / 46 um in parallel; 50 mV at 2.5 uA
a unit, a small drop that leaves headroom at 1.14 V} 1500 -730 0 0 0.25 0.25 {}
T {M5, M6: 2 fingers of the bias block's 16 um / 2 um, 5 uA;
wide for a low saturation voltage at slow_hot} 1500 -600 0 0 0.25 0.25 {}
T {CMFB-controlled loads} 2620 -762 0 0 0.35 0.35 {layer=4}
T {R4, R5: 2 units of 0.6 um / 46 um, as R2} 2620 -730 0 0 0.25 0.25 {}
T {M7, M8: 2 fingers of the CMFB diode's 8 um / 1 um,
5 uA at rest; small gates keep the diode pole high
enough for the loop's phase margin} 2620 -610 0 0 0.25 0.25 {}
T {pair cascodes} 1500 -442 0 0 0.35 0.35 {layer=4}
T {M9, M10: 4 um fingers, 2 um a unit. Wide fingers sit about 0.1 V
below the pair's Vgs, so vcasn stays low enough for the bias
mirror at 1.14 V; the small gate area keeps the pole at the
pair drain far above F0} 1500 -420 0 0 0.25 0.25 {}
T {input pair} 1500 -292 0 0 0.35 0.35 {layer=4}
T {M1, M2: 4 unit fingers, 10 uA: the pair density of gm_large,
so the 2/gm share tracks it over the corners} 1500 -272 0 0 0.25 0.25 {}
T {degeneration strips} 1500 -172 0 0 0.35 0.35 {layer=4}
T {R1_0 to R1_11: 12 strips of 1 um / 9.9 um in series, six times
gm_large's two at a seventh of its current; 0.4 um longer to
centre Q on 5 with the node losses. Q follows the strip ratio} 1500 -135 0 0 0.25 0.25 {}
T {tails and tail cascodes} 1500 -7 0 0 0.35 0.35 {layer=4}
T {M11, M12: tail cascodes, the pair's own finger and density, so
the bias replica sets their source; they hide the tails' drain
capacitance from the pair's sources} 1500 15 0 0 0.25 0.25 {}
T {M3, M4: 4 fingers of the bias block's 8 um / 2 um, 10 uA; weak
inversion for a saturation voltage near 0.15 V at 85 C, and gate
area for matching} 1500 140 0 0 0.25 0.25 {}
N -340 -800 20 -800 {lab=vdd}
N 20 -800 1320 -800 {lab=vdd}
N 1320 -800 2120 -800 {lab=vdd}
N 2120 -800 2440 -800 {lab=vdd}
N -340 260 20 260 {lab=vss}
N 20 260 1320 260 {lab=vss}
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
N 1320 -800 1320 -730 {lab=vdd}
N 1320 -670 1320 -640 {lab=lbn}
N 1320 -640 1320 -610 {lab=lbn}
N 1320 -550 1320 -470 {lab=outp}
N 1320 -470 1320 -420 {lab=outp}
N 1320 -360 1320 -320 {lab=dp}
N 1320 -320 1320 -280 {lab=dp}
N 1320 -220 1320 -80 {lab=sn}
N 1320 -80 1320 10 {lab=sn}
N 1320 70 1320 100 {lab=tb}
N 1320 100 1320 130 {lab=tb}
N 1320 190 1320 260 {lab=vss}
N 1320 -580 1400 -580 {lab=vdd}
N 1320 -390 1400 -390 {lab=vss}
N 1320 -250 1400 -250 {lab=vss}
N 1320 40 1400 40 {lab=vss}
N 1320 160 1400 160 {lab=vss}
N 1320 -640 1360 -640 {lab=lbn}
N 1320 -320 1360 -320 {lab=dp}
N 1320 -80 1360 -80 {lab=sn}
N 1320 100 1360 100 {lab=tb}
N 1240 -580 1280 -580 {lab=vbp}
N 1240 -390 1280 -390 {lab=vcasn}
N 1240 -250 1280 -250 {lab=inn}
N 1240 40 1280 40 {lab=vbnc}
N 1240 160 1280 160 {lab=vbn}
N 1320 -470 2120 -470 {lab=outp}
N 2120 -470 3060 -470 {lab=outp}
N 2440 -510 3060 -510 {lab=outn}
N 2120 -800 2120 -730 {lab=vdd}
N 2120 -670 2120 -640 {lab=lcn}
N 2120 -640 2120 -610 {lab=lcn}
N 2120 -640 2160 -640 {lab=lcn}
N 2120 -550 2120 -470 {lab=outp}
N 2040 -580 2080 -580 {lab=vcmfb}
N 2120 -580 2200 -580 {lab=vdd}
N 2440 -800 2440 -730 {lab=vdd}
N 2440 -670 2440 -640 {lab=lcp}
N 2440 -640 2440 -610 {lab=lcp}
N 2440 -640 2480 -640 {lab=lcp}
N 2440 -550 2440 -510 {lab=outn}
N 2360 -580 2400 -580 {lab=vcmfb}
N 2440 -580 2520 -580 {lab=vdd}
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
N 770 -80 790 -80 {lab=sm7}
N 790 -80 810 -80 {lab=sm7}
N 790 -80 790 -50 {lab=sm7}
N 870 -80 890 -80 {lab=sm8}
N 890 -80 910 -80 {lab=sm8}
N 890 -80 890 -50 {lab=sm8}
N 970 -80 990 -80 {lab=sm9}
N 990 -80 1010 -80 {lab=sm9}
N 990 -80 990 -50 {lab=sm9}
N 1070 -80 1090 -80 {lab=sm10}
N 1090 -80 1110 -80 {lab=sm10}
N 1090 -80 1090 -50 {lab=sm10}
N 1170 -80 1190 -80 {lab=sm11}
N 1190 -80 1210 -80 {lab=sm11}
N 1190 -80 1190 -50 {lab=sm11}
N 1270 -80 1320 -80 {lab=sn}
C {devices/ipin.sym} -340 -250 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -340 -210 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 3060 -470 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 3060 -510 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -340 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -340 40 0 0 {name=p6 lab=vbnc}
C {devices/ipin.sym} -340 -580 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -340 -640 0 0 {name=p8 lab=vcmfb}
C {devices/ipin.sym} -340 -390 0 0 {name=p9 lab=vcasn}
C {devices/iopin.sym} -340 -800 2 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -340 260 2 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -700 0 0 {name=R2
w=1.2u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=9.98k
}
C {sg13g2_pr/rppd.sym} 1320 -700 0 0 {name=R3
w=1.2u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=9.98k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -580 0 0 {name=M5
l=2u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.08p
as=10.88p
pd=32.76u
ps=65.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -580 0 0 {name=M6
l=2u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.08p
as=10.88p
pd=32.76u
ps=65.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/rppd.sym} 2440 -700 0 0 {name=R4
w=1.2u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=9.98k
}
C {sg13g2_pr/rppd.sym} 2120 -700 0 0 {name=R5
w=1.2u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=9.98k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -580 0 0 {name=M7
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -580 0 0 {name=M8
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
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52p
as=2.72p
pd=8.76u
ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -390 0 0 {name=M10
l=0.3u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52p
as=2.72p
pd=8.76u
ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1
l=0.2u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.76p
as=1.06p
pd=5.52u
ps=8.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=M2
l=0.2u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.76p
as=1.06p
pd=5.52u
ps=8.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/rppd.sym} 140 -80 3 0 {name=R1_0
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 240 -80 3 0 {name=R1_1
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 340 -80 3 0 {name=R1_2
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 440 -80 3 0 {name=R1_3
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 540 -80 3 0 {name=R1_4
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 640 -80 3 0 {name=R1_5
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 740 -80 3 0 {name=R1_6
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 840 -80 3 0 {name=R1_7
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 940 -80 3 0 {name=R1_8
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 1040 -80 3 0 {name=R1_9
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 1140 -80 3 0 {name=R1_10
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/rppd.sym} 1240 -80 3 0 {name=R1_11
w=1u
l=9.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.63k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M3
l=2u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=6.08p
as=8.48p
pd=33.52u
ps=50.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=M4
l=2u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=6.08p
as=8.48p
pd=33.52u
ps=50.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M11
l=0.2u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.76p
as=1.06p
pd=5.52u
ps=8.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=M12
l=0.2u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.76p
as=1.06p
pd=5.52u
ps=8.12u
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
C {devices/lab_pin.sym} 1400 -580 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -390 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -250 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 40 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 160 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -640 0 1 {name=l16 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 1360 -320 0 1 {name=l17 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1360 -80 0 1 {name=l18 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1360 100 0 1 {name=l19 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1240 -580 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1240 -390 0 0 {name=l21 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1240 -250 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1240 40 0 0 {name=l23 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2160 -640 0 1 {name=l25 sig_type=std_logic lab=lcn}
C {devices/lab_pin.sym} 2040 -580 0 0 {name=l26 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2200 -580 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -640 0 1 {name=l28 sig_type=std_logic lab=lcp}
C {devices/lab_pin.sym} 2360 -580 0 0 {name=l29 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2520 -580 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 190 -50 0 0 {name=l31 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} 290 -50 0 0 {name=l32 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 390 -50 0 0 {name=l33 sig_type=std_logic lab=sm3}
C {devices/lab_pin.sym} 490 -50 0 0 {name=l34 sig_type=std_logic lab=sm4}
C {devices/lab_pin.sym} 590 -50 0 0 {name=l35 sig_type=std_logic lab=sm5}
C {devices/lab_pin.sym} 690 -50 0 0 {name=l36 sig_type=std_logic lab=sm6}
C {devices/lab_pin.sym} 790 -50 0 0 {name=l37 sig_type=std_logic lab=sm7}
C {devices/lab_pin.sym} 890 -50 0 0 {name=l38 sig_type=std_logic lab=sm8}
C {devices/lab_pin.sym} 990 -50 0 0 {name=l39 sig_type=std_logic lab=sm9}
C {devices/lab_pin.sym} 1090 -50 0 0 {name=l40 sig_type=std_logic lab=sm10}
C {devices/lab_pin.sym} 1190 -50 0 0 {name=l41 sig_type=std_logic lab=sm11}
