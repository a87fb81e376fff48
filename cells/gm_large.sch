v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -80 -770 970 -530 {dash=6 fill=false}
B 4 980 -770 2050 -530 {dash=6 fill=false}
B 4 -80 -450 970 -340 {dash=6 fill=false}
B 4 -80 -300 970 -190 {dash=6 fill=false}
B 4 -80 -180 970 -30 {dash=6 fill=false}
B 4 -80 -15 970 215 {dash=6 fill=false}
T {gm_large: Gm1 and Gm2, cascoded NMOS pair with resistive degeneration} -380 -1000 0 0 0.5 0.5 {}
T {built from one unit: a 1 um / 0.2 um pair finger at 2.5 uA a side with its tail, tail cascode and load fingers} -380 -950 0 0 0.3 0.3 {}
T {MOS ad/as/pd/ps are explicit, the kit model's junction figures for the device's w and ng; recompute them when w or ng changes.} -380 -915 0 0 0.25 0.25 {layer=8}
T {With f = w/ng in um (at least 0.15), odd ng: ad = as = f (0.34 + 0.19 (ng-1)), pd = ps = f (ng+1) + 0.68 + 0.38 (ng-1);} -380 -893 0 0 0.25 0.25 {layer=8}
T {even ng: ad = 0.19 f ng, as = f (0.68 + 0.19 (ng-2)), pd = (f + 0.38) ng, ps = f (ng+2) + 1.36 + 0.38 (ng-2).} -380 -871 0 0 0.25 0.25 {layer=8}
T {fixed loads} 520 -762 0 0 0.35 0.35 {layer=4}
T {R2, R3: 19 units of 0.6 um / 46 um in parallel; 50 mV at 2.5 uA
a unit, a small drop that leaves headroom at 1.14 V} 520 -730 0 0 0.25 0.25 {}
T {M5, M6: 19 fingers of the bias block's 16 um / 2 um, 47.5 uA;
wide for a low saturation voltage at slow_hot} 520 -600 0 0 0.25 0.25 {}
T {CMFB-controlled loads} 1640 -762 0 0 0.35 0.35 {layer=4}
T {R4, R5: 9 units of 0.6 um / 46 um, as R2} 1640 -730 0 0 0.25 0.25 {}
T {M7, M8: 9 fingers of the CMFB diode's 8 um / 1 um,
22.5 uA at rest; small gates keep the diode pole high
enough for the loop's phase margin} 1640 -610 0 0 0.25 0.25 {}
T {pair cascodes} 520 -442 0 0 0.35 0.35 {layer=4}
T {M9, M10: 4 um fingers, 2 um a unit. Wide fingers sit about 0.1 V
below the pair's Vgs, so vcasn stays low enough for the bias
mirror at 1.14 V; the small gate area keeps the pole at the
pair drain far above F0} 520 -420 0 0 0.25 0.25 {}
T {input pair} 520 -292 0 0 0.35 0.35 {layer=4}
T {M1, M2: 28 unit fingers of 1 um / 0.2 um, 70 uA. The narrow
fingers raise Vth by about 70 mV, which gives the pair and its
cascode their height at fast_hot; gm near 1.3 mS puts 2/gm near
a fifth of 1/Gm} 520 -272 0 0 0.25 0.25 {}
T {degeneration strips} 520 -172 0 0 0.35 0.35 {layer=4}
T {R1_0, R1_1: two unit strips of 1 um / 9.5 um in series, so that
Gm3's and Gm5's strips interleave with these in the drawn array} 520 -135 0 0 0.25 0.25 {}
T {tails and tail cascodes} 520 -7 0 0 0.35 0.35 {layer=4}
T {M11, M12: tail cascodes, the pair's own finger and density, so
the bias replica sets their source; they hide the tails' drain
capacitance from the pair's sources} 520 15 0 0 0.25 0.25 {}
T {M3, M4: 28 fingers of the bias block's 8 um / 2 um, 70 uA; weak
inversion for a saturation voltage near 0.15 V at 85 C, and gate
area for matching} 520 140 0 0 0.25 0.25 {}
N -340 -800 20 -800 {lab=vdd}
N 20 -800 340 -800 {lab=vdd}
N 340 -800 1140 -800 {lab=vdd}
N 1140 -800 1460 -800 {lab=vdd}
N -340 260 20 260 {lab=vss}
N 20 260 340 260 {lab=vss}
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
N 340 -800 340 -730 {lab=vdd}
N 340 -670 340 -640 {lab=lbn}
N 340 -640 340 -610 {lab=lbn}
N 340 -550 340 -470 {lab=outp}
N 340 -470 340 -420 {lab=outp}
N 340 -360 340 -320 {lab=dp}
N 340 -320 340 -280 {lab=dp}
N 340 -220 340 -80 {lab=sn}
N 340 -80 340 10 {lab=sn}
N 340 70 340 100 {lab=tb}
N 340 100 340 130 {lab=tb}
N 340 190 340 260 {lab=vss}
N 340 -580 420 -580 {lab=vdd}
N 340 -390 420 -390 {lab=vss}
N 340 -250 420 -250 {lab=vss}
N 340 40 420 40 {lab=vss}
N 340 160 420 160 {lab=vss}
N 340 -640 380 -640 {lab=lbn}
N 340 -320 380 -320 {lab=dp}
N 340 -80 380 -80 {lab=sn}
N 340 100 380 100 {lab=tb}
N 260 -580 300 -580 {lab=vbp}
N 260 -390 300 -390 {lab=vcasn}
N 260 -250 300 -250 {lab=inn}
N 260 40 300 40 {lab=vbnc}
N 260 160 300 160 {lab=vbn}
N 340 -470 1140 -470 {lab=outp}
N 1140 -470 2080 -470 {lab=outp}
N 1460 -510 2080 -510 {lab=outn}
N 1140 -800 1140 -730 {lab=vdd}
N 1140 -670 1140 -640 {lab=lcn}
N 1140 -640 1140 -610 {lab=lcn}
N 1140 -640 1180 -640 {lab=lcn}
N 1140 -550 1140 -470 {lab=outp}
N 1060 -580 1100 -580 {lab=vcmfb}
N 1140 -580 1220 -580 {lab=vdd}
N 1460 -800 1460 -730 {lab=vdd}
N 1460 -670 1460 -640 {lab=lcp}
N 1460 -640 1460 -610 {lab=lcp}
N 1460 -640 1500 -640 {lab=lcp}
N 1460 -550 1460 -510 {lab=outn}
N 1380 -580 1420 -580 {lab=vcmfb}
N 1460 -580 1540 -580 {lab=vdd}
N 20 -80 110 -80 {lab=sp}
N 170 -80 190 -80 {lab=sm1}
N 190 -80 210 -80 {lab=sm1}
N 190 -80 190 -50 {lab=sm1}
N 270 -80 340 -80 {lab=sn}
C {devices/ipin.sym} -340 -250 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -340 -210 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 2080 -470 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 2080 -510 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -340 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -340 40 0 0 {name=p6 lab=vbnc}
C {devices/ipin.sym} -340 -580 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -340 -640 0 0 {name=p8 lab=vcmfb}
C {devices/ipin.sym} -340 -390 0 0 {name=p9 lab=vcasn}
C {devices/iopin.sym} -340 -800 2 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -340 260 2 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -700 0 0 {name=R2
w=11.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=1.05k
}
C {sg13g2_pr/rppd.sym} 340 -700 0 0 {name=R3
w=11.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=1.05k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -580 0 0 {name=M5
l=2u
w=304u
ng=19
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=60.16p
as=60.16p
pd=327.52u
ps=327.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -580 0 0 {name=M6
l=2u
w=304u
ng=19
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=60.16p
as=60.16p
pd=327.52u
ps=327.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/rppd.sym} 1460 -700 0 0 {name=R4
w=5.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=2.23k
}
C {sg13g2_pr/rppd.sym} 1140 -700 0 0 {name=R5
w=5.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
value=2.23k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -580 0 0 {name=M7
l=1u
w=72u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=14.88p
as=14.88p
pd=83.72u
ps=83.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -580 0 0 {name=M8
l=1u
w=72u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=14.88p
as=14.88p
pd=83.72u
ps=83.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -390 0 0 {name=M9
l=0.3u
w=56u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=10.64p
as=11.84p
pd=61.32u
ps=69.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -390 0 0 {name=M10
l=0.3u
w=56u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=10.64p
as=11.84p
pd=61.32u
ps=69.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1
l=0.2u
w=28u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=5.32p
as=5.62p
pd=38.64u
ps=41.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -250 0 0 {name=M2
l=0.2u
w=28u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=5.32p
as=5.62p
pd=38.64u
ps=41.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/rppd.sym} 140 -80 3 0 {name=R1_0
w=1u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.53k
}
C {sg13g2_pr/rppd.sym} 240 -80 3 0 {name=R1_1
w=1u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.53k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M3
l=2u
w=224u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=42.56p
as=44.96p
pd=234.64u
ps=251.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=M4
l=2u
w=224u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=42.56p
as=44.96p
pd=234.64u
ps=251.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M11
l=0.2u
w=28u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=5.32p
as=5.62p
pd=38.64u
ps=41.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 40 0 0 {name=M12
l=0.2u
w=28u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=5.32p
as=5.62p
pd=38.64u
ps=41.24u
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
C {devices/lab_pin.sym} 420 -580 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 40 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 160 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -640 0 1 {name=l16 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l17 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l18 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 100 0 1 {name=l19 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 260 -580 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 260 -390 0 0 {name=l21 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 260 -250 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 260 40 0 0 {name=l23 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 260 160 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 -640 0 1 {name=l25 sig_type=std_logic lab=lcn}
C {devices/lab_pin.sym} 1060 -580 0 0 {name=l26 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1220 -580 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -640 0 1 {name=l28 sig_type=std_logic lab=lcp}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l29 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1540 -580 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 190 -50 0 0 {name=l31 sig_type=std_logic lab=sm1}
