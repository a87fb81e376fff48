v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference current mirror, PMOS load replica and the vcm and vcasn chain} -560 -330 0 0 0.5 0.5 {}
T {MOS ad/as/pd/ps are explicit, computed with the sg13_lv_nmos/pmos model formula for the device's ng (instance format = kit format + ad as pd ps)} -560 -285 0 0 0.3 0.3 {layer=8}
T {ports, in .subckt order} -560 -170 0 0 0.3 0.3 {}
T {load replica} -80 -100 0 0 0.35 0.35 {layer=4}
T {four load resistor units (0.6 um / 46 um) in
parallel, 50 mV at 10 uA as in the loads} 175 -40 0 0 0.25 0.25 {layer=11}
T {common-mode and cascode references} 1120 -100 0 0 0.35 0.35 {layer=4}
T {four of the 16 um / 2 um PMOS load fingers at
10 uA; every fixed load copies this finger} 175 170 0 0 0.25 0.25 {layer=11}
T {four tail cascode fingers (1 um / 0.2 um) on vbnc,
so the copy sees a tail's drain voltage} 175 380 0 0 0.25 0.25 {layer=11}
T {reference diode} 520 320 0 0 0.35 0.35 {layer=4}
T {the tails' gate line vbn, joined to the iref pin while pd is low} 520 342 0 0 0.25 0.25 {layer=8}
T {as M1, copy for the load line} 175 590 0 0 0.25 0.25 {layer=11}
T {four 8 um / 2 um tail fingers at 10 uA, diode
connected with no cascode: a cascode would leave
the saturation it needs at fast_hot, and the
copies see the same error, so the loads still
balance the tails} 775 590 0 0 0.25 0.25 {layer=11}
N 0 -30 0 -50 {lab=vdd}
N 0 30 0 50 {lab=lr}
N -20 210 -60 210 {lab=vbp}
N 20 180 20 160 {lab=lr}
N 20 240 20 260 {lab=vbp}
N 20 210 130 210 {lab=vdd}
N -20 420 -60 420 {lab=vbnc}
N 20 390 20 370 {lab=vbp}
N 20 450 20 470 {lab=nc}
N 20 420 130 420 {lab=vss}
N -20 630 -60 630 {lab=vbn}
N 20 600 20 580 {lab=nc}
N 20 660 20 680 {lab=vss}
N 20 630 130 630 {lab=vss}
N 580 630 540 630 {lab=vbn}
N 620 600 620 580 {lab=vbn}
N 620 660 620 680 {lab=vss}
N 620 630 730 630 {lab=vss}
C {devices/iopin.sym} -470 -130 0 0 {name=p1 lab=iref sim_pinnumber=1}
C {devices/opin.sym} -470 -80 0 0 {name=p2 lab=vbp sim_pinnumber=5}
C {devices/opin.sym} -470 -50 0 0 {name=p3 lab=vcasn sim_pinnumber=6}
C {devices/opin.sym} -470 -20 0 0 {name=p4 lab=vcm sim_pinnumber=7}
C {devices/iopin.sym} -470 30 0 0 {name=p5 lab=vdd sim_pinnumber=8}
C {devices/iopin.sym} -470 60 0 0 {name=p6 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 630 0 0 {name=M1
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 630 0 0 {name=M2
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M3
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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=2.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 210 0 0 {name=M4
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
C {devices/lab_pin.sym} 0 -50 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 50 0 1 {name=l8 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} -60 210 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} 20 260 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 130 210 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 420 0 0 {name=l17 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 130 420 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 630 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 580 0 1 {name=l28 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 20 680 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 630 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 630 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 580 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 680 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 630 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wide and in weak inversion, no source resistor:
its copy M7 keeps 9 mV beyond saturation at
slow_hot with vcasn near 1 V, the least margin
in the design, enough for a bias source} 1375 170 0 0 0.25 0.25 {layer=11}
T {sources the chain current into vcasn} 1975 170 0 0 0.25 0.25 {layer=11}
T {as M1, the chain current} 1375 590 0 0 0.25 0.25 {layer=11}
T {36 um: vcasn about 0.12 V above vcm. The wide
cascode fingers sit about 0.1 V below the pair's
Vgs, so the pair keeps its saturation voltage
plus 38 to 105 mV at the corners and the
cascode takes the rest} 1975 380 0 0 0.25 0.25 {layer=11}
T {four of the pair's 1 um / 0.2 um fingers at its
current density, so vcm tracks the pair's Vgs
over process and temperature} 1975 590 0 0 0.25 0.25 {layer=11}
T {51 um: holds the tails' drains about 0.19 V
above ground, 40 mV beyond saturation at 85 C} 1975 800 0 0 0.25 0.25 {layer=11}
N 1180 210 1140 210 {lab=vbq}
N 1220 180 1220 160 {lab=vdd}
N 1220 240 1220 260 {lab=vbq}
N 1220 210 1330 210 {lab=vdd}
N 1780 210 1740 210 {lab=vbq}
N 1820 180 1820 160 {lab=vdd}
N 1820 240 1820 260 {lab=vcasn}
N 1820 210 1930 210 {lab=vdd}
N 1180 630 1140 630 {lab=vbn}
N 1220 600 1220 580 {lab=vbq}
N 1220 660 1220 680 {lab=vss}
N 1220 630 1330 630 {lab=vss}
N 1800 390 1800 370 {lab=vcasn}
N 1800 450 1800 470 {lab=vcm}
N 1780 630 1740 630 {lab=vbnc}
N 1820 600 1820 580 {lab=vbnc}
N 1820 660 1820 680 {lab=nr}
N 1820 630 1930 630 {lab=vss}
N 1800 810 1800 790 {lab=nr}
N 1800 870 1800 890 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 210 0 0 {name=M6
l=1u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=30.4p
as=33.4p
pd=166.08u
ps=186.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 1140 210 0 0 {name=l100 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l102 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 1330 210 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 210 0 0 {name=M7
l=1u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=30.4p
as=33.4p
pd=166.08u
ps=186.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 1740 210 0 0 {name=l104 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l106 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1930 210 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 630 0 0 {name=M5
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
C {devices/lab_pin.sym} 1140 630 0 0 {name=l108 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l109 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1330 630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 420 0 0 {name=R2
w=1u
l=36u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l112 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l113 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 630 0 0 {name=M8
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
C {devices/lab_pin.sym} 1740 630 0 0 {name=l114 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l115 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l116 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1930 630 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=R3
w=1u
l=51u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 790 0 1 {name=l118 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1800 890 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/opin.sym} -470 -115 0 0 {name=p7 lab=vbnc sim_pinnumber=4}
T {61 um: vcm about 0.2 V above vbnc, the tail
cascodes' drain-source voltage} 2575 380 0 0 0.25 0.25 {layer=11}
N 2400 390 2400 370 {lab=vcm}
N 2400 450 2400 470 {lab=vbnc}
C {sg13g2_pr/rppd.sym} 2400 420 0 0 {name=R4
w=1u
l=61u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l120 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l121 sig_type=std_logic lab=vbnc}
C {devices/ipin.sym} -440 -150 0 0 {name=p8 lab=pd sim_pinnumber=2}
C {devices/opin.sym} -470 -100 0 0 {name=p9 lab=vbn sim_pinnumber=3}
T {power-down} -80 1100 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l901 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l902 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l903 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l904 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1410 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} -20 1410 0 0 {name=l905 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l906 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l907 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l908 sig_type=std_logic lab=vss}
T {minimum inverter for the static pd pin} 175 1160 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M22
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.36p
as=1.36p
pd=8.68u
ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l909 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l910 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l911 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l912 sig_type=std_logic lab=vss}
T {joins the iref pin to the tails' gate line;
4 um so its drop is well under 1 mV at 10 uA} 775 1160 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1410 0 0 {name=M23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 580 1410 0 0 {name=l913 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 620 1380 0 1 {name=l914 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l915 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l916 sig_type=std_logic lab=vss}
T {holds the tails' gate line at vss in power-down} 775 1370 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l917 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l918 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l919 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l920 sig_type=std_logic lab=vdd}
T {holds the iref pin at vdd in power-down, so the
reference that feeds it carries no current} 1375 1160 0 0 0.25 0.25 {layer=11}
