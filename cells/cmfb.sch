v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: common-mode feedback, resistive and capacitive sensing, NMOS error pair} -560 -330 0 0 0.5 0.5 {}
T {MOS ad/as/pd/ps are explicit, computed with the sg13_lv_nmos/pmos model formula for the device's ng (instance format = kit format + ad as pd ps)} -560 -285 0 0 0.3 0.3 {layer=8}
T {ports, in .subckt order} -560 -170 0 0 0.3 0.3 {}
T {sensing} -80 -100 0 0 0.35 0.35 {layer=4}
T {1 MOhm a side, 0.5 uS of loss on each node} 175 -40 0 0 0.25 0.25 {layer=11}
T {as R1} 775 -40 0 0 0.25 0.25 {layer=11}
T {200 fF bridge, sensing is capacitive above
2 MHz so the midpoint pole drops out of the
loop} 1375 -40 0 0 0.25 0.25 {layer=11}
T {as C1} 1975 -40 0 0 0.25 0.25 {layer=11}
T {diodes} -80 110 0 0 0.35 0.35 {layer=4}
T {four load resistor units, 50 mV at 10 uA} 775 170 0 0 0.25 0.25 {layer=11}
T {output diode, four 8 um / 1 um fingers like the
controlled loads; small gates keep its pole
above three times the loop crossover} 775 380 0 0 0.25 0.25 {layer=11}
T {error pair} -80 530 0 0 0.35 0.35 {layer=4}
T {2 um fingers at 1 um for a high Vgs and little
DIBL. Its drain goes straight to vdd, so a node
far above vcm can never push it into triode} 175 590 0 0 0.25 0.25 {layer=11}
T {as M1; the vcm side feeds the output diode,
so a node at 0 V turns the loads fully on} 775 590 0 0 0.25 0.25 {layer=11}
T {tails} -80 740 0 0 0.35 0.35 {layer=4}
T {four and three tail fingers (8 um / 2 um), about
twice the diode current, so the pair balances
when the loads balance the tails} 175 800 0 0 0.25 0.25 {layer=11}
T {three fingers} 775 800 0 0 0.25 0.25 {layer=11}
N 0 -30 0 -50 {lab=inp}
N 0 30 0 50 {lab=vs}
N 600 -30 600 -50 {lab=inn}
N 600 30 600 50 {lab=vs}
N 1200 -30 1200 -50 {lab=inp}
N 1200 30 1200 50 {lab=vs}
N 1800 -30 1800 -50 {lab=inn}
N 1800 30 1800 50 {lab=vs}
N 600 180 600 160 {lab=vdd}
N 600 240 600 260 {lab=lb}
N 580 420 540 420 {lab=vcmfb}
N 620 390 620 370 {lab=lb}
N 620 450 620 470 {lab=vcmfb}
N 620 420 730 420 {lab=vdd}
N -20 630 -60 630 {lab=vs}
N 20 600 20 580 {lab=vdd}
N 20 660 20 680 {lab=sa}
N 20 630 130 630 {lab=vss}
N 580 630 540 630 {lab=vcm}
N 620 600 620 580 {lab=vcmfb}
N 620 660 620 680 {lab=sa}
N 620 630 730 630 {lab=vss}
N -20 840 -60 840 {lab=vbn}
N 20 810 20 790 {lab=sa}
N 20 870 20 890 {lab=vss}
N 20 840 130 840 {lab=vss}
N 580 840 540 840 {lab=vbn}
N 620 810 620 790 {lab=sa}
N 620 870 620 890 {lab=vss}
N 620 840 730 840 {lab=vss}
C {devices/ipin.sym} -440 -130 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} -440 -100 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/ipin.sym} -440 -50 0 0 {name=p3 lab=vcm sim_pinnumber=3}
C {devices/opin.sym} -470 -20 0 0 {name=p4 lab=vcmfb sim_pinnumber=4}
C {devices/ipin.sym} -440 30 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {devices/iopin.sym} -470 80 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {devices/iopin.sym} -470 110 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1
w=0.5u
l=368u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R2
w=0.5u
l=368u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C2
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 630 0 0 {name=M1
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
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 630 0 0 {name=M2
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
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M3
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 840 0 0 {name=M4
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
C {sg13g2_pr/rppd.sym} 600 210 0 0 {name=R5
w=2.4u
l=46u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=M6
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
}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 50 0 1 {name=l9 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 50 0 1 {name=l11 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l12 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l13 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1800 -50 0 1 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1800 50 0 1 {name=l15 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 600 160 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 260 0 1 {name=l19 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 540 420 0 0 {name=l24 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 620 370 0 1 {name=l25 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 620 470 0 1 {name=l26 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 730 420 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 630 0 0 {name=l28 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 20 580 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 680 0 1 {name=l30 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 130 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 630 0 0 {name=l32 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 580 0 1 {name=l33 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 620 680 0 1 {name=l34 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 730 630 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 840 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 790 0 1 {name=l39 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 20 890 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 840 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 840 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 790 0 1 {name=l43 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 620 890 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 840 0 1 {name=l45 sig_type=std_logic lab=vss}
