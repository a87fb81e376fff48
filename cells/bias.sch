v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirror, load replica, PTAT generator, level chain and power-down} 40 -305 0 0 0.5 0.5 {}
T {MOS ad, as, pd and ps are typed out: rework them with any change of w or ng. The kit model's formula,
for ng fingers of wf = w / ng (at least 0.15 um), with z1 = 0.34 um and z2 = 0.38 um:
  odd ng:  ad = as = wf (z1 + (ng - 1)/2 z2),  pd = ps = 2 (wf ((ng - 1)/2 + 1) + z1 + (ng - 1)/2 z2)
  even ng: ad = wf z2 ng/2,  as = wf (2 z1 + (ng - 2)/2 z2),  pd = (wf + z2) ng,  ps = 2 (wf (ng/2 + 1) + 2 z1 + (ng - 2)/2 z2)} 40 -260 0 0 0.2 0.2 {layer=8}
T {Where a body is wired out, the symbol's ng and m texts are hidden (text_size_3=0, text_size_4=0) to clear the wire.} 40 -208 0 0 0.2 0.2 {layer=8}
T {The kit's resistor and capacitor symbols print an R or C formula that xschem 3.4.7 leaves unevaluated;
each instance hides it (text_size_3=0 on rppd and rhigh, text_size_5=0 on cap_cmim).} 40 -189 0 0 0.2 0.2 {layer=8}
T {reference diode and its mirror} 150 298 0 0 0.3 0.3 {layer=4}
T {PMOS load replica} 930 33 0 0 0.3 0.3 {layer=4}
T {4 um / 0.13 um: joins the iref pin to vbn
while pd is low; 4 um keeps its drop
well under 1 mV at 10 uA} 370 375 0 0 0.2 0.2 {}
T {32 um / 2 um, four 8 um tail fingers at
10 uA, diode connected; every tail
copies this finger} 370 455 0 0 0.2 0.2 {}
T {as M1: the replica's current} 1230 470 0 0 0.2 0.2 {}
T {20 um / 0.13 um, 2 fingers: opens the replica in
power-down; its drop is near 1 mV, 2% of the load drop} 1230 58 0 0 0.2 0.2 {}
T {2.4 um / 46 um, four load resistor units
(0.6 um / 46 um) in parallel: 50 mV at
10 uA, as in the loads} 1230 155 0 0 0.2 0.2 {}
T {64 um / 2 um, four of the 16 um / 2 um load
fingers at 10 uA; every fixed load copies
this finger} 1230 250 0 0 0.2 0.2 {}
T {4 um / 0.2 um, four tail cascode fingers
on vbnc, so the copy sees a tail's
drain voltage} 1230 355 0 0 0.2 0.2 {}
T {PTAT generator, a beta multiplier, with its start-up (M34 to M36)} 450 753 0 0 0.3 0.3 {layer=4}
T {keep-alive divider} 2140 753 0 0 0.3 0.3 {layer=4}
T {level chain: vcasn, vcm, vbnc} 2640 753 0 0 0.3 0.3 {layer=4}
T {0.5 um / 40 um: a weak pull-up of a few
hundred nA, so st stays high until the
loop carries current} 530 895 0 0 0.2 0.2 {}
T {8 um / 1 um, one M30 finger, 1.5 uA once
the loop runs: it outweighs M34 at every
corner and st falls to 20 mV} 530 1095 0 0 0.2 0.2 {}
T {0.5 um / 2 um: draws pg down while st is
high, which starts the loop from the zero
state; it passes nothing once st is at 20 mV} 940 1185 0 0 0.2 0.2 {}
T {16 um / 1 um, two 8 um fingers: long
enough to match M33 and M40, wide enough
to stay near weak inversion} 1270 845 0 1 0.2 0.2 {}
T {256 um / 1 um, 32 fingers, 8 times M30:
with the mirror's Vds skew the drop is
78 mV at typical, 89 mV at slow_hot} 1270 1010 0 1 0.2 0.2 {}
T {1 um / 50 um: 6 uA at typical, and the
chain's rppd, so the drops it makes
are ratios times Ut} 1270 1115 0 1 0.2 0.2 {}
T {as M32} 1790 860 0 0 0.2 0.2 {}
T {32 um / 1 um, four 8 um fingers at 6 uA,
weak inversion: M31's source sits near
Ut ln 8 above vss} 1790 1015 0 0 0.2 0.2 {}
T {rhigh 0.5 um / 340 um and 0.5 um / 985 um:
4.3 MOhm at typical, 0.28 uA. They hold vcm
and the input gates near their level in
power-down, for a quick wake-up; vcm sits
at 0.74 of vdd} 2240 1100 0 0 0.2 0.2 {}
T {16 um / 1 um, as M32: the PTAT current into
vcm, so the drops of R4 and R3 rise with
temperature like the saturation voltage
of the weak-inversion tails} 2730 905 0 0 0.2 0.2 {}
T {5.6 um / 1 um, 0.7 of an M30 finger: draws
a sixth of M40's current back out of vcm,
trimming the PTAT share} 2730 1125 0 0 0.2 0.2 {}
T {10 um / 0.13 um: opens the chain's top
in power-down; its 0.2 kOhm is 1% of R6} 3210 780 0 0 0.2 0.2 {}
T {1 um / 72 um from vdd: with R2 a tap of
vdd - vcm, so vcasn and vcm leave room
for the loads at 1.14 V} 3210 870 0 0 0.2 0.2 {}
T {1 um / 44 um: vcasn 0.10 V (slow) to 0.14 V
(fast) above vcm, as high as the cascodes
allow at fast_hot: the pairs' drain voltage
holds up Q at slow_hot} 3210 970 0 0 0.2 0.2 {}
T {10 um / 0.13 um: opens the chain below vcm
in power-down; its 0.4 kOhm is part of the
drop R4 was set for} 3210 1075 0 0 0.2 0.2 {}
T {1 um / 59 um: vcm above vbnc, the tail
cascodes' drain-source voltage} 3210 1180 0 0 0.2 0.2 {}
T {4 um / 0.2 um, four of the pair's 1 um
fingers, so vbnc tracks the tail
cascode's Vgs} 3210 1275 0 0 0.2 0.2 {}
T {1 um / 52 um: holds the tails' drains
near 0.2 V} 3210 1380 0 0 0.2 0.2 {}
T {1 um / 0.13 um:
holds vbn at vss in power-down,
so every tail and sink is off;
1 um, it carries no current} 390 2030 0 0 0.2 0.2 {}
T {0.5 um / 0.13 um:
holds st low in power-down;
minimum, it carries no current} 760 2030 0 0 0.2 0.2 {}
T {0.5 um / 0.13 um:
holds ng at vss in power-down;
minimum, it carries no current} 1130 2030 0 0 0.2 0.2 {}
T {0.5 um / 0.13 um:
holds vbnc at vss in power-down:
each tail and its cascode are
then both off, which cuts their
leakage; minimum, it carries
no current} 1500 2030 0 0 0.2 0.2 {}
T {0.5 um and 0.3 um / 0.13 um:
minimum inverter for the
static pd pin} 1890 1770 0 0 0.2 0.2 {}
T {1 um / 0.13 um:
holds the iref pin at vdd in
power-down, so the reference
that feeds it carries no current;
1 um takes the benches' 10 uA
with a 15 mV drop} 2280 1705 0 0 0.2 0.2 {}
T {0.5 um / 0.13 um:
holds pg at vdd in power-down;
minimum, it carries M31's
leakage} 2650 1705 0 0 0.2 0.2 {}
T {0.5 um / 0.13 um:
ties vbp to vcm in power-down:
the loads turn into weak
pull-ups, every integrator node
sits at vdd, and vbp starts near
its level at wake-up; minimum,
the gate line draws no current} 3020 1705 0 0 0.2 0.2 {}
T {0.5 um / 0.13 um:
ties M4's source to vbp in
power-down, so lr and lt sit at
vcm rather than where leakage
leaves them; minimum, it
carries M25's leakage} 3390 1705 0 0 0.2 0.2 {}
T {power-down: pd inverter and switches} 160 1688 0 0 0.3 0.3 {layer=4}
P 4 5 920 25 1600 25 1600 425 920 425 920 25 {dash=6}
P 4 5 270 745 2020 745 2020 1280 270 1280 270 745 {dash=6}
P 4 5 2050 745 2490 745 2490 1280 2050 1280 2050 745 {dash=6}
P 4 5 2510 745 3530 745 3530 1460 2510 1460 2510 745 {dash=6}
P 4 5 150 1680 3570 1680 3570 2115 150 2115 150 1680 {dash=6}
P 4 5 20 -320 2420 -320 2420 -154 20 -154 20 -320 {dash=6}
P 4 7 140 290 920 290 920 440 1600 440 1600 575 140 575 140 290 {dash=6}
N 60 0 1120 0 {lab=vdd}
N 60 600 1120 600 {lab=vss}
N 60 430 260 430 {lab=iref}
N 220 400 180 400 {lab=pdb}
N 260 400 310 400 {lab=vss}
N 700 480 700 510 {lab=vss}
N 700 510 700 600 {lab=vss}
N 260 370 260 330 {lab=vbn}
N 260 330 700 330 {lab=vbn}
N 700 330 700 450 {lab=vbn}
N 700 330 760 330 {lab=vbn}
N 760 330 760 480 {lab=vbn}
N 740 480 760 480 {lab=vbn}
N 760 480 760 560 {lab=vbn}
N 760 560 3650 560 {lab=vbn}
N 760 480 1080 480 {lab=vbn}
N 1120 480 1120 510 {lab=vss}
N 1120 510 1120 600 {lab=vss}
N 1120 80 1120 50 {lab=vdd}
N 1120 50 1120 0 {lab=vdd}
N 1080 80 1040 80 {lab=pd}
N 1120 110 1120 150 {lab=lt}
N 1120 210 1120 250 {lab=lr}
N 1120 280 1170 280 {lab=vdd}
N 1120 310 1120 330 {lab=vbp}
N 1080 280 1060 280 {lab=vbp}
N 1060 280 1060 330 {lab=vbp}
N 1060 330 1120 330 {lab=vbp}
N 1120 330 3650 330 {lab=vbp}
N 1120 330 1120 350 {lab=vbp}
N 1080 380 1040 380 {lab=vbnc}
N 1120 380 1170 380 {lab=vss}
N 1120 410 1120 450 {lab=nc}
N 60 720 3100 720 {lab=vdd}
N 60 1520 3100 1520 {lab=vss}
N 420 920 420 890 {lab=vdd}
N 420 890 420 720 {lab=vdd}
N 380 920 340 920 {lab=pd}
N 420 1120 420 1150 {lab=vss}
N 420 1150 420 1520 {lab=vss}
N 380 1120 340 1120 {lab=ng}
N 920 1120 920 1150 {lab=vss}
N 920 1150 920 1520 {lab=vss}
N 420 950 420 1020 {lab=st}
N 420 1020 420 1090 {lab=st}
N 420 1020 840 1020 {lab=st}
N 840 1020 840 1120 {lab=st}
N 840 1120 880 1120 {lab=st}
N 920 1090 920 950 {lab=pg}
N 920 950 1380 950 {lab=pg}
N 1380 870 1380 840 {lab=vdd}
N 1380 840 1380 720 {lab=vdd}
N 1680 870 1680 840 {lab=vdd}
N 1680 840 1680 720 {lab=vdd}
N 1680 1040 1680 1070 {lab=vss}
N 1680 1070 1680 1520 {lab=vss}
N 1380 1040 1330 1040 {lab=vss}
N 1380 900 1380 950 {lab=pg}
N 1380 950 1380 1010 {lab=pg}
N 1380 950 1460 950 {lab=pg}
N 1460 950 1460 870 {lab=pg}
N 1420 870 1460 870 {lab=pg}
N 1460 870 1640 870 {lab=pg}
N 1680 900 1680 955 {lab=ng}
N 1680 955 1680 1010 {lab=ng}
N 1680 955 1600 955 {lab=ng}
N 1600 955 1600 1040 {lab=ng}
N 1420 1040 1600 1040 {lab=ng}
N 1600 1040 1640 1040 {lab=ng}
N 1380 1070 1380 1110 {lab=rs}
N 1380 1170 1380 1520 {lab=vss}
N 2120 890 2120 720 {lab=vdd}
N 2120 950 2120 1050 {lab=vcm}
N 2120 1050 2120 1150 {lab=vcm}
N 2120 1210 2120 1520 {lab=vss}
N 2620 950 2620 920 {lab=vdd}
N 2620 920 2620 720 {lab=vdd}
N 2620 1150 2620 1180 {lab=vss}
N 2620 1180 2620 1520 {lab=vss}
N 2580 950 2540 950 {lab=pg}
N 2580 1150 2540 1150 {lab=ng}
N 2620 980 2620 1050 {lab=vcm}
N 2620 1050 2620 1120 {lab=vcm}
N 2120 1050 2620 1050 {lab=vcm}
N 2620 1050 3100 1050 {lab=vcm}
N 3100 1050 3650 1050 {lab=vcm}
N 3100 800 3100 770 {lab=vdd}
N 3100 770 3100 720 {lab=vdd}
N 3060 800 3020 800 {lab=pd}
N 3100 830 3100 870 {lab=ht}
N 3100 930 3100 950 {lab=vcasn}
N 3100 950 3100 970 {lab=vcasn}
N 3100 950 3650 950 {lab=vcasn}
N 3100 1030 3100 1050 {lab=vcm}
N 3100 1050 3100 1070 {lab=vcm}
N 3060 1100 3020 1100 {lab=pd}
N 3100 1100 3150 1100 {lab=vdd}
N 3100 1130 3100 1170 {lab=cm4}
N 3100 1230 3100 1250 {lab=vbnc}
N 3100 1250 3100 1270 {lab=vbnc}
N 3060 1300 3040 1300 {lab=vbnc}
N 3040 1300 3040 1250 {lab=vbnc}
N 3040 1250 3100 1250 {lab=vbnc}
N 3100 1250 3650 1250 {lab=vbnc}
N 3100 1300 3150 1300 {lab=vss}
N 3100 1330 3100 1370 {lab=nr}
N 3100 1430 3100 1520 {lab=vss}
N 60 1660 2540 1660 {lab=vdd}
N 60 2140 1780 2140 {lab=vss}
N 60 1900 220 1900 {lab=pd}
N 280 2060 280 2090 {lab=vss}
N 280 2090 280 2140 {lab=vss}
N 240 2060 220 2060 {lab=pd}
N 220 2060 220 1900 {lab=pd}
N 220 1900 590 1900 {lab=pd}
N 280 2030 280 1990 {lab=vbn}
N 280 1990 330 1990 {lab=vbn}
N 650 2060 650 2090 {lab=vss}
N 650 2090 650 2140 {lab=vss}
N 610 2060 590 2060 {lab=pd}
N 590 2060 590 1900 {lab=pd}
N 590 1900 960 1900 {lab=pd}
N 650 2030 650 1990 {lab=st}
N 650 1990 700 1990 {lab=st}
N 1020 2060 1020 2090 {lab=vss}
N 1020 2090 1020 2140 {lab=vss}
N 980 2060 960 2060 {lab=pd}
N 960 2060 960 1900 {lab=pd}
N 960 1900 1330 1900 {lab=pd}
N 1020 2030 1020 1990 {lab=ng}
N 1020 1990 1070 1990 {lab=ng}
N 1390 2060 1390 2090 {lab=vss}
N 1390 2090 1390 2140 {lab=vss}
N 1350 2060 1330 2060 {lab=pd}
N 1330 2060 1330 1900 {lab=pd}
N 1330 1900 1720 1900 {lab=pd}
N 1390 2030 1390 1990 {lab=vbnc}
N 1390 1990 1440 1990 {lab=vbnc}
N 1780 1790 1780 1760 {lab=vdd}
N 1780 1760 1780 1660 {lab=vdd}
N 1780 2060 1780 2090 {lab=vss}
N 1780 2090 1780 2140 {lab=vss}
N 1740 1790 1720 1790 {lab=pd}
N 1720 1790 1720 1900 {lab=pd}
N 1720 1900 1720 2060 {lab=pd}
N 1720 2060 1740 2060 {lab=pd}
N 1780 1820 1780 1900 {lab=pdb}
N 1780 1900 1780 2030 {lab=pdb}
N 1780 1900 2110 1900 {lab=pdb}
N 2170 1760 2170 1730 {lab=vdd}
N 2170 1730 2170 1660 {lab=vdd}
N 2130 1760 2110 1760 {lab=pdb}
N 2110 1760 2110 1900 {lab=pdb}
N 2110 1900 2480 1900 {lab=pdb}
N 2170 1790 2170 1830 {lab=iref}
N 2170 1830 2220 1830 {lab=iref}
N 2540 1760 2540 1730 {lab=vdd}
N 2540 1730 2540 1660 {lab=vdd}
N 2500 1760 2480 1760 {lab=pdb}
N 2480 1760 2480 1900 {lab=pdb}
N 2480 1900 2850 1900 {lab=pdb}
N 2540 1790 2540 1830 {lab=pg}
N 2540 1830 2590 1830 {lab=pg}
N 2910 1730 2910 1700 {lab=vcm}
N 2910 1700 2960 1700 {lab=vcm}
N 2910 1760 2960 1760 {lab=vdd}
N 2870 1760 2850 1760 {lab=pdb}
N 2850 1760 2850 1900 {lab=pdb}
N 2850 1900 3220 1900 {lab=pdb}
N 2910 1790 2910 1830 {lab=vbp}
N 2910 1830 2960 1830 {lab=vbp}
N 3280 1730 3280 1700 {lab=vbp}
N 3280 1700 3330 1700 {lab=vbp}
N 3280 1760 3330 1760 {lab=vdd}
N 3240 1760 3220 1760 {lab=pdb}
N 3220 1760 3220 1900 {lab=pdb}
N 3280 1790 3280 1830 {lab=lr}
N 3280 1830 3330 1830 {lab=lr}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 1 {name=M1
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
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=M22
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
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2060 0 0 {name=M23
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1760 0 0 {name=M24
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=M25
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.8p
as=6.8p
pd=20.76u
ps=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/rppd.sym} 1120 180 0 0 {name=R1
w=2.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 280 0 0 {name=M4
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
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 380 0 0 {name=M3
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
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=M2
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1760 0 0 {name=M27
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
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2890 1760 0 0 {name=M26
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
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1040 0 0 {name=M30
l=1u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 1 {name=M31
l=1u
w=256u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=48.64p
as=51.04p
pd=268.16u
ps=284.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/rppd.sym} 1380 1140 0 1 {name=R5
w=1u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 870 0 1 {name=M32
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 870 0 0 {name=M33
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 920 0 0 {name=M34
l=40u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=M35
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=2.72p
as=2.72p
pd=16.68u
ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1120 0 0 {name=M36
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 2060 0 0 {name=M37
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2060 0 0 {name=M38
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1760 0 0 {name=M39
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 800 0 0 {name=M42
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4p
as=3.4p
pd=20.68u
ps=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/rppd.sym} 3100 900 0 0 {name=R6
w=1u
l=72u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/rppd.sym} 3100 1000 0 0 {name=R2
w=1u
l=44u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 950 0 0 {name=M40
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1150 0 0 {name=M41
l=1u
w=5.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.904p
as=1.904p
pd=11.88u
ps=11.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1100 0 0 {name=M46
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4p
as=3.4p
pd=20.68u
ps=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/rppd.sym} 3100 1200 0 0 {name=R4
w=1u
l=59u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1300 0 0 {name=M8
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
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/rppd.sym} 3100 1400 0 0 {name=R3
w=1u
l=52u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1370 2060 0 0 {name=M47
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/rhigh.sym} 2120 920 0 0 {name=R7
w=0.5u
l=340u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/rhigh.sym} 2120 1180 0 0 {name=R8
w=0.5u
l=985u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1790 0 0 {name=M20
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2060 0 0 {name=M21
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
C {devices/iopin.sym} 60 430 0 1 {name=p1 lab=iref sim_pinnumber=1}
C {devices/ipin.sym} 60 1900 0 0 {name=p2 lab=pd sim_pinnumber=2}
C {devices/opin.sym} 3650 560 0 0 {name=p3 lab=vbn sim_pinnumber=3}
C {devices/opin.sym} 3650 1250 0 0 {name=p4 lab=vbnc sim_pinnumber=4}
C {devices/opin.sym} 3650 330 0 0 {name=p5 lab=vbp sim_pinnumber=5}
C {devices/opin.sym} 3650 950 0 0 {name=p6 lab=vcasn sim_pinnumber=6}
C {devices/opin.sym} 3650 1050 0 0 {name=p7 lab=vcm sim_pinnumber=7}
C {devices/iopin.sym} 60 0 0 1 {name=p8 lab=vdd sim_pinnumber=8}
C {devices/iopin.sym} 60 2140 0 1 {name=p9 lab=vss sim_pinnumber=9}
C {devices/lab_pin.sym} 60 600 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l2 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 310 400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 80 0 0 {name=l4 sig_type=std_logic lab=pd}
C {devices/lab_wire.sym} 1120 130 0 0 {name=l5 sig_type=std_logic lab=lt}
C {devices/lab_wire.sym} 1120 230 0 0 {name=l6 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} 1170 280 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 380 0 0 {name=l8 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1170 380 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1120 430 0 0 {name=l10 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 60 720 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 1520 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 920 0 0 {name=l13 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l14 sig_type=std_logic lab=ng}
C {devices/lab_wire.sym} 760 1020 0 0 {name=l15 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1330 1040 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1540 870 0 0 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_wire.sym} 1540 1040 0 0 {name=l18 sig_type=std_logic lab=ng}
C {devices/lab_wire.sym} 1380 1090 0 0 {name=l19 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 2540 950 0 0 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2540 1150 0 0 {name=l21 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 3020 800 0 0 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_wire.sym} 3100 850 0 0 {name=l23 sig_type=std_logic lab=ht}
C {devices/lab_pin.sym} 3020 1100 0 0 {name=l24 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3150 1100 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3100 1150 0 0 {name=l26 sig_type=std_logic lab=cm4}
C {devices/lab_pin.sym} 3150 1300 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3100 1350 0 0 {name=l28 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 60 1660 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 330 1990 0 1 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 700 1990 0 1 {name=l31 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1070 1990 0 1 {name=l32 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1440 1990 0 1 {name=l33 sig_type=std_logic lab=vbnc}
C {devices/lab_wire.sym} 1880 1900 0 0 {name=l34 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2220 1830 0 1 {name=l35 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2590 1830 0 1 {name=l36 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2960 1700 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2960 1760 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 1830 0 1 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3330 1700 0 1 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3330 1760 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3330 1830 0 1 {name=l42 sig_type=std_logic lab=lr}
