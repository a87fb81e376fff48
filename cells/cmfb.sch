v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: common-mode feedback, resistive and capacitive sensing, NMOS error pair} 40 -275 0 0 0.5 0.5 {}
T {MOS ad, as, pd and ps are typed out: rework them with any change of w or ng. The kit model's formula,
for ng fingers of wf = w / ng (at least 0.15 um), with z1 = 0.34 um and z2 = 0.38 um:
  odd ng:  ad = as = wf (z1 + (ng - 1)/2 z2),  pd = ps = 2 (wf ((ng - 1)/2 + 1) + z1 + (ng - 1)/2 z2)
  even ng: ad = wf z2 ng/2,  as = wf (2 z1 + (ng - 2)/2 z2),  pd = (wf + z2) ng,  ps = 2 (wf (ng/2 + 1) + 2 z1 + (ng - 2)/2 z2)} 40 -230 0 0 0.2 0.2 {layer=8}
T {Where a body is wired out, the symbol's ng and m texts are hidden (text_size_3=0, text_size_4=0) to clear the wire.} 40 -178 0 0 0.2 0.2 {layer=8}
T {The kit's resistor and capacitor symbols print an R or C formula that xschem 3.4.7 leaves unevaluated;
each instance hides it (text_size_3=0 on rppd and rhigh, text_size_5=0 on cap_cmim).} 40 -159 0 0 0.2 0.2 {layer=8}
T {sensing strings and bridge capacitors} 200 118 0 0 0.3 0.3 {layer=4}
T {error pair} 910 258 0 0 0.3 0.3 {layer=4}
T {tails} 910 458 0 0 0.3 0.3 {layer=4}
T {output diode} 1370 48 0 0 0.3 0.3 {layer=4}
T {rhigh 0.5 um / 368 um:
1 MOhm a side, 0.5 uS
of loss on each node} 465 200 0 0 0.2 0.2 {}
T {as R1} 465 400 0 0 0.2 0.2 {}
T {11.5 um square, 200 fF:
the bridge makes sensing
capacitive above 2 MHz, so
the midpoint pole drops
out of the loop} 738 175 0 0 0.2 0.2 {}
T {as C1} 738 400 0 0 0.2 0.2 {}
T {4 um / 1 um, 2 fingers: a high Vgs and little
DIBL. The drain goes straight to vdd, so a
node far above vcm cannot push it into triode} 1140 295 0 0 0.2 0.2 {}
T {as M1; the vcm side feeds the output diode,
so a node at 0 V turns the loads fully on} 1640 300 0 0 0.2 0.2 {}
T {32 um / 2 um, four 8 um tail fingers; with
M4 about twice the diode current, so the
pair balances when the loads balance the tails} 1140 495 0 0 0.2 0.2 {}
T {24 um / 2 um, three fingers} 1640 515 0 0 0.2 0.2 {}
T {2.4 um / 46 um, four load resistor
units: 50 mV at 10 uA} 1640 80 0 0 0.2 0.2 {}
T {32 um / 1 um, four 8 um fingers like the
controlled loads; small gates keep its pole
above three times the loop crossover} 1640 175 0 0 0.2 0.2 {}
P 4 5 190 110 890 110 890 520 190 520 190 110 {dash=6}
P 4 5 900 250 1930 250 1930 375 900 375 900 250 {dash=6}
P 4 5 900 450 1930 450 1930 575 900 575 900 450 {dash=6}
P 4 5 1360 40 1930 40 1930 235 1360 235 1360 40 {dash=6}
P 4 5 20 -290 1960 -290 1960 -124 20 -124 20 -290 {dash=6}
N 60 0 1030 0 {lab=vdd}
N 1030 0 1530 0 {lab=vdd}
N 60 720 1030 720 {lab=vss}
N 1030 720 1530 720 {lab=vss}
N 60 160 340 160 {lab=inp}
N 340 160 620 160 {lab=inp}
N 620 160 620 200 {lab=inp}
N 340 160 340 200 {lab=inp}
N 60 480 340 480 {lab=inn}
N 340 480 620 480 {lab=inn}
N 620 480 620 440 {lab=inn}
N 340 480 340 440 {lab=inn}
N 340 260 340 320 {lab=vs}
N 340 320 340 380 {lab=vs}
N 620 260 620 320 {lab=vs}
N 620 320 620 380 {lab=vs}
N 340 320 620 320 {lab=vs}
N 620 320 990 320 {lab=vs}
N 1030 290 1030 0 {lab=vdd}
N 60 80 1410 80 {lab=vcm}
N 1410 80 1410 320 {lab=vcm}
N 1410 320 1490 320 {lab=vcm}
N 1030 320 1080 320 {lab=vss}
N 1530 320 1580 320 {lab=vss}
N 1030 350 1030 420 {lab=sa}
N 1530 350 1530 420 {lab=sa}
N 1030 420 1530 420 {lab=sa}
N 1030 420 1030 490 {lab=sa}
N 1530 420 1530 490 {lab=sa}
N 1030 520 1030 550 {lab=vss}
N 1030 550 1030 720 {lab=vss}
N 1530 520 1530 550 {lab=vss}
N 1530 550 1530 720 {lab=vss}
N 60 620 950 620 {lab=vbn}
N 950 620 950 520 {lab=vbn}
N 950 520 990 520 {lab=vbn}
N 950 620 1450 620 {lab=vbn}
N 1450 620 1450 520 {lab=vbn}
N 1450 520 1490 520 {lab=vbn}
N 1530 70 1530 0 {lab=vdd}
N 1530 130 1530 170 {lab=lb}
N 1530 200 1580 200 {lab=vdd}
N 1530 230 1530 260 {lab=vcmfb}
N 1530 260 1530 290 {lab=vcmfb}
N 1490 200 1470 200 {lab=vcmfb}
N 1470 200 1470 260 {lab=vcmfb}
N 1470 260 1530 260 {lab=vcmfb}
N 1530 260 2000 260 {lab=vcmfb}
C {sg13g2_pr/rhigh.sym} 340 230 0 0 {name=R1
w=0.5u
l=368u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/rhigh.sym} 340 410 2 1 {name=R2
w=0.5u
l=368u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/cap_cmim.sym} 620 230 0 0 {name=C1
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
text_size_5=0
}
C {sg13g2_pr/cap_cmim.sym} 620 410 2 1 {name=C2
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
text_size_5=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 320 0 0 {name=M1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.76p
as=1.36p
pd=4.76u
ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 320 0 0 {name=M2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.76p
as=1.36p
pd=4.76u
ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 520 0 0 {name=M3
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 520 0 0 {name=M4
l=2u
w=24u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=5.76p
as=5.76p
pd=33.44u
ps=33.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/rppd.sym} 1530 100 0 0 {name=R5
w=2.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
text_size_3=0
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1510 200 0 0 {name=M6
l=1u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.08p
as=8.48p
pd=33.52u
ps=50.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
text_size_3=0
text_size_4=0
}
C {devices/ipin.sym} 60 160 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} 60 480 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/ipin.sym} 60 80 0 0 {name=p3 lab=vcm sim_pinnumber=3}
C {devices/opin.sym} 2000 260 0 0 {name=p4 lab=vcmfb sim_pinnumber=4}
C {devices/ipin.sym} 60 620 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {devices/iopin.sym} 60 0 0 1 {name=p6 lab=vdd sim_pinnumber=6}
C {devices/iopin.sym} 60 720 0 1 {name=p7 lab=vss sim_pinnumber=7}
C {devices/lab_wire.sym} 800 320 0 0 {name=l1 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1200 420 0 0 {name=l4 sig_type=std_logic lab=sa}
C {devices/lab_wire.sym} 1530 150 0 0 {name=l5 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l6 sig_type=std_logic lab=vdd}
