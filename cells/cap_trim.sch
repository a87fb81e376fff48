v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -330 -80 150 740 {dash=6 fill=false}
B 4 170 -80 630 740 {dash=6 fill=false}
B 4 650 -80 1110 740 {dash=6 fill=false}
B 4 1130 -80 1670 740 {dash=6 fill=false}
B 4 1690 -80 2460 740 {dash=6 fill=false}
T {cap_trim: node capacitor with a 4-bit binary trim, one of each a side} -480 -260 0 0 0.5 0.5 {}
T {subcircuit parameter nfix: the .subckt line gets it from cap_trim.sym (format token @nfix=10, template nfix=10)} -480 -210 0 0 0.25 0.25 {layer=8}
T {switch ad/as/pd/ps are explicit, the kit model's junction figures for ng = 1: ad = as = 0.34 w, pd = ps = 2 (w + 0.34), in um; recompute them when w changes} -480 -188 0 0 0.25 0.25 {layer=8}
T {each bank instance is a vector of identical units, one cap_cmim and one switch with its own bottom plate each, so that every unit draws its own mismatch} -480 -166 0 0 0.25 0.25 {layer=8}
T {fixed part} -320 -72 0 0 0.35 0.35 {layer=4}
T {Cfp, Cfn: nfix units of 7 um x 7 um
(about 75 fF) a side in one device.
8 units on the extracted node put typical
on code 7 (20.17 MHz, the code nearest
20 MHz) and keep every corner off the
end codes} -310 305 0 0 0.25 0.25 {}
T {bit 0: 1 unit a side} 180 -72 0 0 0.35 0.35 {layer=4}
T {bit 1: 2 units a side} 660 -72 0 0 0.35 0.35 {layer=4}
T {bit 2: 4 units a side} 1140 -72 0 0 0.35 0.35 {layer=4}
T {bit 3: 8 units a side} 1700 -72 0 0 0.35 0.35 {layer=4}
T {C0p to C14n: 7 um x 7 um cap_cmim units, about 75 fF.
S0p to S14n: 1.4 um / 0.13 um; an on-resistance near
0.4 kOhm at 1.2 V of gate drive keeps the series loss
below 0.5 uS a side} 190 305 0 0 0.25 0.25 {}
T {Every unit has its own switch and bottom plate, so
the parasitic on a bit's plates grows with its weight
and the bits stay binary when off} 670 305 0 0 0.25 0.25 {}
N 0 0 490 0 {lab=p}
N 490 0 970 0 {lab=p}
N 970 0 1450 0 {lab=p}
N 1450 0 2010 0 {lab=p}
N 2010 0 2500 0 {lab=p}
N -380 290 0 290 {lab=vss}
N 0 290 490 290 {lab=vss}
N 490 290 970 290 {lab=vss}
N 970 290 1450 290 {lab=vss}
N 1450 290 2010 290 {lab=vss}
N 0 0 0 40 {lab=p}
N 0 100 0 290 {lab=vss}
N 490 0 490 40 {lab=p}
N 490 100 490 135 {lab=b0p}
N 490 135 490 170 {lab=b0p}
N 490 135 530 135 {lab=b0p}
N 490 230 490 290 {lab=vss}
N 410 200 450 200 {lab=trim0}
N 490 200 570 200 {lab=vss}
N 970 0 970 40 {lab=p}
N 970 100 970 135 {lab=b1p,b2p}
N 970 135 970 170 {lab=b1p,b2p}
N 970 135 1010 135 {lab=b1p,b2p}
N 970 230 970 290 {lab=vss}
N 890 200 930 200 {lab=trim1}
N 970 200 1050 200 {lab=vss}
N 1450 0 1450 40 {lab=p}
N 1450 100 1450 135 {lab=b3p,b4p,b5p,b6p}
N 1450 135 1450 170 {lab=b3p,b4p,b5p,b6p}
N 1450 135 1490 135 {lab=b3p,b4p,b5p,b6p}
N 1450 230 1450 290 {lab=vss}
N 1370 200 1410 200 {lab=trim2}
N 1450 200 1530 200 {lab=vss}
N 2010 0 2010 40 {lab=p}
N 2010 100 2010 135 {lab=b7p,b8p,b9p,b10p,b11p,b12p,b13p,b14p}
N 2010 135 2010 170 {lab=b7p,b8p,b9p,b10p,b11p,b12p,b13p,b14p}
N 2010 135 2050 135 {lab=b7p,b8p,b9p,b10p,b11p,b12p,b13p,b14p}
N 2010 230 2010 290 {lab=vss}
N 1930 200 1970 200 {lab=trim3}
N 2010 200 2090 200 {lab=vss}
N 0 420 490 420 {lab=n}
N 490 420 970 420 {lab=n}
N 970 420 1450 420 {lab=n}
N 1450 420 2010 420 {lab=n}
N 2010 420 2500 420 {lab=n}
N -380 710 0 710 {lab=vss}
N 0 710 490 710 {lab=vss}
N 490 710 970 710 {lab=vss}
N 970 710 1450 710 {lab=vss}
N 1450 710 2010 710 {lab=vss}
N 0 420 0 460 {lab=n}
N 0 520 0 710 {lab=vss}
N 490 420 490 460 {lab=n}
N 490 520 490 555 {lab=b0n}
N 490 555 490 590 {lab=b0n}
N 490 555 530 555 {lab=b0n}
N 490 650 490 710 {lab=vss}
N 410 620 450 620 {lab=trim0}
N 490 620 570 620 {lab=vss}
N 970 420 970 460 {lab=n}
N 970 520 970 555 {lab=b1n,b2n}
N 970 555 970 590 {lab=b1n,b2n}
N 970 555 1010 555 {lab=b1n,b2n}
N 970 650 970 710 {lab=vss}
N 890 620 930 620 {lab=trim1}
N 970 620 1050 620 {lab=vss}
N 1450 420 1450 460 {lab=n}
N 1450 520 1450 555 {lab=b3n,b4n,b5n,b6n}
N 1450 555 1450 590 {lab=b3n,b4n,b5n,b6n}
N 1450 555 1490 555 {lab=b3n,b4n,b5n,b6n}
N 1450 650 1450 710 {lab=vss}
N 1370 620 1410 620 {lab=trim2}
N 1450 620 1530 620 {lab=vss}
N 2010 420 2010 460 {lab=n}
N 2010 520 2010 555 {lab=b7n,b8n,b9n,b10n,b11n,b12n,b13n,b14n}
N 2010 555 2010 590 {lab=b7n,b8n,b9n,b10n,b11n,b12n,b13n,b14n}
N 2010 555 2050 555 {lab=b7n,b8n,b9n,b10n,b11n,b12n,b13n,b14n}
N 2010 650 2010 710 {lab=vss}
N 1930 620 1970 620 {lab=trim3}
N 2010 620 2090 620 {lab=vss}
N -380 290 -380 710 {lab=vss}
N -440 710 -380 710 {lab=vss}
C {devices/iopin.sym} 2500 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} 2500 420 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -440 140 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -440 180 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -440 220 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -440 260 0 0 {name=p6 lab=trim3}
C {devices/iopin.sym} -440 710 2 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 70 0 0 {name=Cfp
model=cap_cmim
w=7u
l=7u
m=\{nfix\}
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 490 70 0 0 {name=C0p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 200 0 0 {name=S0p
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.476p
as=0.476p
pd=3.48u
ps=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/cap_cmim.sym} 970 70 0 0 {name=C1p,C2p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 200 0 0 {name=S1p,S2p
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.476p
as=0.476p
pd=3.48u
ps=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/cap_cmim.sym} 1450 70 0 0 {name=C3p,C4p,C5p,C6p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 200 0 0 {name=S3p,S4p,S5p,S6p
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.476p
as=0.476p
pd=3.48u
ps=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/cap_cmim.sym} 2010 70 0 0 {name=C7p,C8p,C9p,C10p,C11p,C12p,C13p,C14p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 200 0 0 {name=S7p,S8p,S9p,S10p,S11p,S12p,S13p,S14p
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.476p
as=0.476p
pd=3.48u
ps=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/cap_cmim.sym} 0 490 0 0 {name=Cfn
model=cap_cmim
w=7u
l=7u
m=\{nfix\}
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 490 490 0 0 {name=C0n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 620 0 0 {name=S0n
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.476p
as=0.476p
pd=3.48u
ps=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/cap_cmim.sym} 970 490 0 0 {name=C1n,C2n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 620 0 0 {name=S1n,S2n
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.476p
as=0.476p
pd=3.48u
ps=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/cap_cmim.sym} 1450 490 0 0 {name=C3n,C4n,C5n,C6n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 620 0 0 {name=S3n,S4n,S5n,S6n
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.476p
as=0.476p
pd=3.48u
ps=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/cap_cmim.sym} 2010 490 0 0 {name=C7n,C8n,C9n,C10n,C11n,C12n,C13n,C14n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 620 0 0 {name=S7n,S8n,S9n,S10n,S11n,S12n,S13n,S14n
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.476p
as=0.476p
pd=3.48u
ps=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 530 135 0 1 {name=l1 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 410 200 0 0 {name=l2 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 570 200 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1010 135 0 1 {name=l4 sig_type=std_logic lab=b1p,b2p}
C {devices/lab_pin.sym} 890 200 0 0 {name=l5 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1050 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1490 135 0 1 {name=l7 sig_type=std_logic lab=b3p,b4p,b5p,b6p}
C {devices/lab_pin.sym} 1370 200 0 0 {name=l8 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1530 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2050 135 0 1 {name=l10 sig_type=std_logic lab=b7p,b8p,b9p,b10p,b11p,b12p,b13p,b14p}
C {devices/lab_pin.sym} 1930 200 0 0 {name=l11 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2090 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 530 555 0 1 {name=l13 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 410 620 0 0 {name=l14 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 570 620 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1010 555 0 1 {name=l16 sig_type=std_logic lab=b1n,b2n}
C {devices/lab_pin.sym} 890 620 0 0 {name=l17 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1050 620 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1490 555 0 1 {name=l19 sig_type=std_logic lab=b3n,b4n,b5n,b6n}
C {devices/lab_pin.sym} 1370 620 0 0 {name=l20 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1530 620 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2050 555 0 1 {name=l22 sig_type=std_logic lab=b7n,b8n,b9n,b10n,b11n,b12n,b13n,b14n}
C {devices/lab_pin.sym} 1930 620 0 0 {name=l23 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2090 620 0 1 {name=l24 sig_type=std_logic lab=vss}
