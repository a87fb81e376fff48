v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirror, load replica, PTAT generator, level chain and power-down} -560 -330 0 0 0.5 0.5 {}
T {typed out by cells/bias_sheet.py; edit the script, not this sheet} -560 -285 0 0 0.3 0.3 {layer=8}
T {MOS ad/as/pd/ps are explicit, computed with the kit model's formula for the device's ng} -560 -260 0 0 0.3 0.3 {layer=8}
T {ports, in .subckt order} -560 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -470 -130 0 0 {name=p1 lab=iref sim_pinnumber=1}
C {devices/ipin.sym} -440 -100 0 0 {name=p2 lab=pd sim_pinnumber=2}
C {devices/opin.sym} -470 -70 0 0 {name=p3 lab=vbn sim_pinnumber=3}
C {devices/opin.sym} -470 -40 0 0 {name=p4 lab=vbnc sim_pinnumber=4}
C {devices/opin.sym} -470 -10 0 0 {name=p5 lab=vbp sim_pinnumber=5}
C {devices/opin.sym} -470 20 0 0 {name=p6 lab=vcasn sim_pinnumber=6}
C {devices/opin.sym} -470 50 0 0 {name=p7 lab=vcm sim_pinnumber=7}
C {devices/iopin.sym} -470 80 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {devices/iopin.sym} -470 110 0 0 {name=p9 lab=vss sim_pinnumber=9}
T {reference diode} -80 260 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M1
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
C {devices/lab_pin.sym} -20 360 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 390 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 360 0 1 {name=l4 sig_type=std_logic lab=vss}
T {four 8 um / 2 um tail fingers at 10 uA, diode
connected; every tail copies this finger} 175 320 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=M22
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
C {devices/lab_pin.sym} 580 360 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 620 330 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 390 0 1 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 360 0 1 {name=l8 sig_type=std_logic lab=vss}
T {joins the iref pin to vbn while pd is low;
4 um keeps its drop well under 1 mV at 10 uA} 775 320 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=M23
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
C {devices/lab_pin.sym} 1180 360 0 0 {name=l9 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l12 sig_type=std_logic lab=vss}
T {holds vbn at vss in power-down, so every
tail and sink is off; minimum, it carries no current} 1375 320 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 360 0 0 {name=M24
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
C {devices/lab_pin.sym} 1780 360 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l15 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 360 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {holds the iref pin at vdd in power-down, so the
reference that feeds it carries no current; 1 um
takes the benches' 10 uA with a 15 mV drop} 1975 320 0 0 0.25 0.25 {layer=11}
T {load replica} -80 520 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=M25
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
C {devices/lab_pin.sym} -20 620 0 0 {name=l17 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 590 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l19 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 20 620 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {opens the replica in power-down; 20 um keeps
its drop near 1 mV, 2% of the load drop} 175 580 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/rppd.sym} 600 620 0 0 {name=R1
w=2.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 590 0 1 {name=l21 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 600 650 0 1 {name=l22 sig_type=std_logic lab=lr}
T {four load resistor units (0.6 um / 46 um) in
parallel, 50 mV at 10 uA as in the loads} 775 580 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 620 0 0 {name=M4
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
C {devices/lab_pin.sym} 1180 620 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l24 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {four of the 16 um / 2 um PMOS load fingers at
10 uA; every fixed load copies this finger} 1375 580 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=M3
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
C {devices/lab_pin.sym} 1780 620 0 0 {name=l27 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l29 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l30 sig_type=std_logic lab=vss}
T {four tail cascode fingers (1 um / 0.2 um) on vbnc,
so the copy sees a tail's drain voltage} 1975 580 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 620 0 0 {name=M2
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
C {devices/lab_pin.sym} 2380 620 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 590 0 1 {name=l32 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l34 sig_type=std_logic lab=vss}
T {as M1, the replica's current} 2575 580 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 720 0 0 {name=M27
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
C {devices/lab_pin.sym} 2980 720 0 0 {name=l35 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3020 690 0 1 {name=l36 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3020 750 0 1 {name=l37 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} 3020 720 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {ties M4's source to vbp in power-down, so lr and lt
sit at vcm rather than where leakage leaves them;
minimum, it carries M25's leakage} 3175 680 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 620 0 0 {name=M26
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
C {devices/lab_pin.sym} 2980 620 0 0 {name=l39 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3020 590 0 1 {name=l40 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3020 650 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3020 620 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {ties vbp to vcm in power-down: the loads turn into
weak pull-ups, every integrator node sits at vdd,
and vbp starts near its level at wake-up; minimum,
the gate line draws no current} 3175 580 0 0 0.25 0.25 {layer=11}
T {PTAT generator} -80 780 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M30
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
C {devices/lab_pin.sym} -20 880 0 0 {name=l43 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 850 0 1 {name=l44 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 910 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l46 sig_type=std_logic lab=vss}
T {four 8 um / 1 um fingers at 6 uA, weak inversion,
so M31's source sits near Ut ln 8 above vss} 175 840 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=M31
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
}
C {devices/lab_pin.sym} 580 880 0 0 {name=l47 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 850 0 1 {name=l48 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 910 0 1 {name=l49 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 620 880 0 1 {name=l50 sig_type=std_logic lab=vss}
T {8 times M30; with the mirror's Vds skew the
drop is 78 mV at typical, 89 mV at slow_hot} 775 840 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/rppd.sym} 1200 880 0 0 {name=R5
w=1u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 850 0 1 {name=l51 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1200 910 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 um / 50 um: 6 uA at typical, the rppd of the
chain, so the drops it makes are ratios times Ut} 1375 840 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=M32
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
C {devices/lab_pin.sym} 1780 880 0 0 {name=l53 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l55 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 880 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {PMOS mirror of the loop, 8 um / 1 um fingers:
long enough to match M33 and M40, wide enough
to stay near weak inversion} 1975 840 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 880 0 0 {name=M33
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
C {devices/lab_pin.sym} 2380 880 0 0 {name=l57 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2420 850 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 910 0 1 {name=l59 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2420 880 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {as M32} 2575 840 0 0 0.25 0.25 {layer=11}
T {start-up} -80 1040 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=M34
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
C {devices/lab_pin.sym} -20 1140 0 0 {name=l61 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l63 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {weak pull-up, a few hundred nA: st stays high
until the loop carries current} 175 1100 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=M35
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
C {devices/lab_pin.sym} 580 1140 0 0 {name=l65 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l66 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l68 sig_type=std_logic lab=vss}
T {one M30 finger, 1.5 uA once the loop runs: it
outweighs M34 at every corner and st falls to 20 mV} 775 1100 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=M36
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
C {devices/lab_pin.sym} 1180 1140 0 0 {name=l69 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l70 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1140 0 1 {name=l72 sig_type=std_logic lab=vss}
T {draws the PMOS gate line down while st is high,
which starts the loop from the zero state; 0.5 um /
2 um, so it passes nothing once st is at 20 mV} 1375 1100 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1140 0 0 {name=M37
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
C {devices/lab_pin.sym} 1780 1140 0 0 {name=l73 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l74 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1140 0 1 {name=l76 sig_type=std_logic lab=vss}
T {holds st low in power-down;
minimum, it carries no current} 1975 1100 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1140 0 0 {name=M38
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
C {devices/lab_pin.sym} 2380 1140 0 0 {name=l77 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2420 1110 0 1 {name=l78 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1140 0 1 {name=l80 sig_type=std_logic lab=vss}
T {holds ng at vss in power-down;
minimum, it carries no current} 2575 1100 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1140 0 0 {name=M39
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
C {devices/lab_pin.sym} 2980 1140 0 0 {name=l81 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3020 1110 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l83 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3020 1140 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {holds pg at vdd in power-down;
minimum, it carries M31's leakage} 3175 1100 0 0 0.25 0.25 {layer=11}
T {level chain} -80 1300 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M42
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
C {devices/lab_pin.sym} -20 1400 0 0 {name=l85 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l87 sig_type=std_logic lab=ht}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {opens the chain's top in power-down; its 0.2 kOhm
is 1% of R6} 175 1360 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=R6
w=1u
l=72u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l89 sig_type=std_logic lab=ht}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l90 sig_type=std_logic lab=vcasn}
T {1 um / 72 um from vdd: with R2 a tap of vdd - vcm,
so vcasn and vcm leave room for the loads at 1.14 V} 775 1360 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=R2
w=1u
l=44u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l91 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l92 sig_type=std_logic lab=vcm}
T {1 um / 44 um: vcasn 0.10 V (slow) to 0.14 V (fast)
above vcm, as high as the cascodes allow at fast_hot,
because the pairs' drain voltage holds up Q at slow_hot} 1375 1360 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=M40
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
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l93 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l95 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {as M32: the PTAT current into vcm, so the drops of
R4 and R3 rise with temperature like the saturation
voltages of the weak-inversion tails} 1975 1360 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=M41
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
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l97 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l98 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l100 sig_type=std_logic lab=vss}
T {0.7 of an M30 finger: draws a sixth of M40's
current back out of vcm, trimming the PTAT share} 1975 1460 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=M46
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
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l101 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l102 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l103 sig_type=std_logic lab=cm4}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {opens the chain below vcm in power-down; its 0.4 kOhm
is part of the drop that R4 was set for} 2575 1360 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/rppd.sym} 3000 1400 0 0 {name=R4
w=1u
l=59u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3000 1370 0 1 {name=l105 sig_type=std_logic lab=cm4}
C {devices/lab_pin.sym} 3000 1430 0 1 {name=l106 sig_type=std_logic lab=vbnc}
T {1 um / 59 um: vcm above vbnc, the tail cascodes'
drain-source voltage} 3175 1360 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1400 0 0 {name=M8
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
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l107 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 3620 1370 0 1 {name=l108 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 3620 1430 0 1 {name=l109 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 3620 1400 0 1 {name=l110 sig_type=std_logic lab=vss}
T {four of the pair's 1 um / 0.2 um fingers, so vbnc
tracks the tail cascode's Vgs} 3775 1360 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/rppd.sym} 4200 1400 0 0 {name=R3
w=1u
l=52u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 4200 1370 0 1 {name=l111 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 4200 1430 0 1 {name=l112 sig_type=std_logic lab=vss}
T {1 um / 52 um: holds the tails' drains near 0.2 V} 4375 1360 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1400 0 0 {name=M47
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
C {devices/lab_pin.sym} 4780 1400 0 0 {name=l113 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4820 1370 0 1 {name=l114 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 4820 1430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {holds vbnc at vss in power-down: each tail and its
cascode are then both off, which cuts their leakage;
minimum, it carries no current} 4975 1360 0 0 0.25 0.25 {layer=11}
T {vcm in power-down} -80 1560 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/rhigh.sym} 0 1660 0 0 {name=R7
w=0.5u
l=340u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1690 0 1 {name=l118 sig_type=std_logic lab=vcm}
T {rhigh 0.5 um / 340 um and R8: 3.6 MOhm from vdd
to vss, 0.33 uA, hold vcm and the input gates near
their level in power-down for a quick wake-up} 175 1620 0 0 0.25 0.25 {layer=11}
C {sg13g2_pr/rhigh.sym} 600 1660 0 0 {name=R8
w=0.5u
l=985u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l119 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 1690 0 1 {name=l120 sig_type=std_logic lab=vss}
T {rhigh 0.5 um / 985 um: 0.74 of vdd} 775 1620 0 0 0.25 0.25 {layer=11}
T {power-down} -80 1820 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=M20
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
C {devices/lab_pin.sym} -20 1920 0 0 {name=l121 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l123 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1920 0 0 {name=M21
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
C {devices/lab_pin.sym} 580 1920 0 0 {name=l125 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 620 1890 0 1 {name=l126 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l128 sig_type=std_logic lab=vss}
T {minimum inverter for the static pd pin} 175 1880 0 0 0.25 0.25 {layer=11}
T {as M20, the inverter's NMOS} 775 1880 0 0 0.25 0.25 {layer=11}
