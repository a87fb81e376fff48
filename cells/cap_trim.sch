v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_trim: node capacitor with a 4-bit binary trim, per side} -560 -330 0 0 0.5 0.5 {}
T {typed out by cells/cap_trim_sheet.py; edit the script, not this sheet} -560 -285 0 0 0.3 0.3 {layer=8}
T {subcircuit parameter nfix: the .subckt line gets it from cap_trim.sym (format token @nfix=10, template nfix=10)} -560 -260 0 0 0.3 0.3 {layer=8}
T {MOS ad/as/pd/ps are explicit, computed with the kit model's formula} -560 -235 0 0 0.3 0.3 {layer=8}
T {ports, in .subckt order} -560 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -470 -130 0 0 {name=p1 lab=p sim_pinnumber=1}
C {devices/iopin.sym} -470 -100 0 0 {name=p2 lab=n sim_pinnumber=2}
C {devices/ipin.sym} -440 -70 0 0 {name=p3 lab=trim0 sim_pinnumber=3}
C {devices/ipin.sym} -440 -40 0 0 {name=p4 lab=trim1 sim_pinnumber=4}
C {devices/ipin.sym} -440 -10 0 0 {name=p5 lab=trim2 sim_pinnumber=5}
C {devices/ipin.sym} -440 20 0 0 {name=p6 lab=trim3 sim_pinnumber=6}
C {devices/iopin.sym} -470 50 0 0 {name=p7 lab=vss sim_pinnumber=7}
T {fixed part, nfix units of 7 um (about 75 fF) a side; 8 units
on the extracted node put typical on code 7 (20.17 MHz, the code
nearest 20 MHz) and keep every corner off the end codes} 175 -100 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cfp
model=cap_cmim
w=7u
l=7u
m=\{nfix\}
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
T {p side, 15 unit cells: bit k has 2^k of them} 520 -100 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C0p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=b0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 210 0 0 {name=S0p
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
C {devices/lab_pin.sym} 380 210 0 0 {name=l5 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 420 180 0 1 {name=l6 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 420 240 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 210 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C1p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l9 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 560 30 0 1 {name=l10 sig_type=std_logic lab=b1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 210 0 0 {name=S1p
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
C {devices/lab_pin.sym} 540 210 0 0 {name=l11 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 580 180 0 1 {name=l12 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 580 240 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 210 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l15 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 720 30 0 1 {name=l16 sig_type=std_logic lab=b2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 210 0 0 {name=S2p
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
C {devices/lab_pin.sym} 700 210 0 0 {name=l17 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 740 180 0 1 {name=l18 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 740 240 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 210 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C3p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -30 0 1 {name=l21 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 880 30 0 1 {name=l22 sig_type=std_logic lab=b3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 210 0 0 {name=S3p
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
C {devices/lab_pin.sym} 860 210 0 0 {name=l23 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 900 180 0 1 {name=l24 sig_type=std_logic lab=b3p}
C {devices/lab_pin.sym} 900 240 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 210 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C4p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l27 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l28 sig_type=std_logic lab=b4p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 210 0 0 {name=S4p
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
C {devices/lab_pin.sym} 1020 210 0 0 {name=l29 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1060 180 0 1 {name=l30 sig_type=std_logic lab=b4p}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l33 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l34 sig_type=std_logic lab=b5p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 210 0 0 {name=S5p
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
C {devices/lab_pin.sym} 1180 210 0 0 {name=l35 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l36 sig_type=std_logic lab=b5p}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=C6p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l39 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l40 sig_type=std_logic lab=b6p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 210 0 0 {name=S6p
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
C {devices/lab_pin.sym} 1340 210 0 0 {name=l41 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1380 180 0 1 {name=l42 sig_type=std_logic lab=b6p}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1520 0 0 0 {name=C7p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l45 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l46 sig_type=std_logic lab=b7p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 210 0 0 {name=S7p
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
C {devices/lab_pin.sym} 1500 210 0 0 {name=l47 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1540 180 0 1 {name=l48 sig_type=std_logic lab=b7p}
C {devices/lab_pin.sym} 1540 240 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 210 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C8p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l51 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l52 sig_type=std_logic lab=b8p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 210 0 0 {name=S8p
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
C {devices/lab_pin.sym} 1660 210 0 0 {name=l53 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1700 180 0 1 {name=l54 sig_type=std_logic lab=b8p}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1840 0 0 0 {name=C9p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l57 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l58 sig_type=std_logic lab=b9p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 210 0 0 {name=S9p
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
C {devices/lab_pin.sym} 1820 210 0 0 {name=l59 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1860 180 0 1 {name=l60 sig_type=std_logic lab=b9p}
C {devices/lab_pin.sym} 1860 240 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 210 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C10p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l63 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l64 sig_type=std_logic lab=b10p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 210 0 0 {name=S10p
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
C {devices/lab_pin.sym} 1980 210 0 0 {name=l65 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l66 sig_type=std_logic lab=b10p}
C {devices/lab_pin.sym} 2020 240 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=C11p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l69 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 2160 30 0 1 {name=l70 sig_type=std_logic lab=b11p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 210 0 0 {name=S11p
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
C {devices/lab_pin.sym} 2140 210 0 0 {name=l71 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2180 180 0 1 {name=l72 sig_type=std_logic lab=b11p}
C {devices/lab_pin.sym} 2180 240 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 210 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 0 0 0 {name=C12p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l75 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l76 sig_type=std_logic lab=b12p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 210 0 0 {name=S12p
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
C {devices/lab_pin.sym} 2300 210 0 0 {name=l77 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2340 180 0 1 {name=l78 sig_type=std_logic lab=b12p}
C {devices/lab_pin.sym} 2340 240 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 210 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2480 0 0 0 {name=C13p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -30 0 1 {name=l81 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 2480 30 0 1 {name=l82 sig_type=std_logic lab=b13p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 210 0 0 {name=S13p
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
C {devices/lab_pin.sym} 2460 210 0 0 {name=l83 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l84 sig_type=std_logic lab=b13p}
C {devices/lab_pin.sym} 2500 240 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 210 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 0 0 0 {name=C14p
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 -30 0 1 {name=l87 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 2640 30 0 1 {name=l88 sig_type=std_logic lab=b14p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 210 0 0 {name=S14p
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
C {devices/lab_pin.sym} 2620 210 0 0 {name=l89 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2660 180 0 1 {name=l90 sig_type=std_logic lab=b14p}
C {devices/lab_pin.sym} 2660 240 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 210 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=Cfn
model=cap_cmim
w=7u
l=7u
m=\{nfix\}
spiceprefix=X
}
C {devices/lab_pin.sym} 0 390 0 1 {name=l93 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 0 450 0 1 {name=l94 sig_type=std_logic lab=vss}
T {n side, 15 unit cells: bit k has 2^k of them} 520 320 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 400 420 0 0 {name=C0n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 390 0 1 {name=l95 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 400 450 0 1 {name=l96 sig_type=std_logic lab=b0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 630 0 0 {name=S0n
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
C {devices/lab_pin.sym} 380 630 0 0 {name=l97 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 420 600 0 1 {name=l98 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 420 660 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 630 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 420 0 0 {name=C1n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 390 0 1 {name=l101 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 560 450 0 1 {name=l102 sig_type=std_logic lab=b1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 630 0 0 {name=S1n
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
C {devices/lab_pin.sym} 540 630 0 0 {name=l103 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 580 600 0 1 {name=l104 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 580 660 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 630 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 420 0 0 {name=C2n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 390 0 1 {name=l107 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 720 450 0 1 {name=l108 sig_type=std_logic lab=b2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 630 0 0 {name=S2n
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
C {devices/lab_pin.sym} 700 630 0 0 {name=l109 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 740 600 0 1 {name=l110 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 740 660 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 630 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 420 0 0 {name=C3n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 880 390 0 1 {name=l113 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 880 450 0 1 {name=l114 sig_type=std_logic lab=b3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 630 0 0 {name=S3n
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
C {devices/lab_pin.sym} 860 630 0 0 {name=l115 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 900 600 0 1 {name=l116 sig_type=std_logic lab=b3n}
C {devices/lab_pin.sym} 900 660 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 630 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 420 0 0 {name=C4n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l119 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l120 sig_type=std_logic lab=b4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 630 0 0 {name=S4n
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
C {devices/lab_pin.sym} 1020 630 0 0 {name=l121 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l122 sig_type=std_logic lab=b4n}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 420 0 0 {name=C5n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l125 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l126 sig_type=std_logic lab=b5n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 630 0 0 {name=S5n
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
C {devices/lab_pin.sym} 1180 630 0 0 {name=l127 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l128 sig_type=std_logic lab=b5n}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 420 0 0 {name=C6n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 390 0 1 {name=l131 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1360 450 0 1 {name=l132 sig_type=std_logic lab=b6n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 630 0 0 {name=S6n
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
C {devices/lab_pin.sym} 1340 630 0 0 {name=l133 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l134 sig_type=std_logic lab=b6n}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1520 420 0 0 {name=C7n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l137 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l138 sig_type=std_logic lab=b7n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 630 0 0 {name=S7n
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
C {devices/lab_pin.sym} 1500 630 0 0 {name=l139 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l140 sig_type=std_logic lab=b7n}
C {devices/lab_pin.sym} 1540 660 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 630 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 420 0 0 {name=C8n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l143 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l144 sig_type=std_logic lab=b8n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 630 0 0 {name=S8n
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
C {devices/lab_pin.sym} 1660 630 0 0 {name=l145 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l146 sig_type=std_logic lab=b8n}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1840 420 0 0 {name=C9n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 390 0 1 {name=l149 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l150 sig_type=std_logic lab=b9n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 630 0 0 {name=S9n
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
C {devices/lab_pin.sym} 1820 630 0 0 {name=l151 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1860 600 0 1 {name=l152 sig_type=std_logic lab=b9n}
C {devices/lab_pin.sym} 1860 660 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 630 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 420 0 0 {name=C10n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 390 0 1 {name=l155 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2000 450 0 1 {name=l156 sig_type=std_logic lab=b10n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 630 0 0 {name=S10n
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
C {devices/lab_pin.sym} 1980 630 0 0 {name=l157 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l158 sig_type=std_logic lab=b10n}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 420 0 0 {name=C11n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 390 0 1 {name=l161 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2160 450 0 1 {name=l162 sig_type=std_logic lab=b11n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 630 0 0 {name=S11n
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
C {devices/lab_pin.sym} 2140 630 0 0 {name=l163 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l164 sig_type=std_logic lab=b11n}
C {devices/lab_pin.sym} 2180 660 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 630 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 420 0 0 {name=C12n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 390 0 1 {name=l167 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l168 sig_type=std_logic lab=b12n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 630 0 0 {name=S12n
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
C {devices/lab_pin.sym} 2300 630 0 0 {name=l169 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2340 600 0 1 {name=l170 sig_type=std_logic lab=b12n}
C {devices/lab_pin.sym} 2340 660 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 630 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2480 420 0 0 {name=C13n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 390 0 1 {name=l173 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2480 450 0 1 {name=l174 sig_type=std_logic lab=b13n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 630 0 0 {name=S13n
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
C {devices/lab_pin.sym} 2460 630 0 0 {name=l175 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2500 600 0 1 {name=l176 sig_type=std_logic lab=b13n}
C {devices/lab_pin.sym} 2500 660 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 420 0 0 {name=C14n
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 390 0 1 {name=l179 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2640 450 0 1 {name=l180 sig_type=std_logic lab=b14n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 630 0 0 {name=S14n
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
C {devices/lab_pin.sym} 2620 630 0 0 {name=l181 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2660 600 0 1 {name=l182 sig_type=std_logic lab=b14n}
C {devices/lab_pin.sym} 2660 660 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 630 0 1 {name=l184 sig_type=std_logic lab=vss}
T {Every unit capacitor has its own switch and bottom plate, so the
parasitic on a bit's plates grows with its weight and the bits stay
binary when off. 1.4 um / 0.13 um: on-resistance near 0.4 kOhm at
1.2 V of gate drive keeps the series loss below 0.5 uS a side} 400 760 0 0 0.25 0.25 {layer=11}
