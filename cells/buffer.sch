v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer: differential source-follower output buffer} -560 -330 0 0 0.5 0.5 {}
T {MOS ad/as/pd/ps are explicit, computed with the sg13_lv_nmos/pmos model formula for the device's ng (instance format = kit format + ad as pd ps)} -560 -285 0 0 0.3 0.3 {layer=8}
T {ports, in .subckt order} -560 -170 0 0 0.3 0.3 {}
T {source followers} -80 -100 0 0 0.35 0.35 {layer=4}
T {follower, 1/gm near 1.1 kOhm puts the pole
with 1 pF well above 100 MHz. 29 um2 of gate
because its Vt mismatch reaches the output
whole} 175 -40 0 0 0.25 0.25 {layer=11}
T {as M1} 775 -40 0 0 0.25 0.25 {layer=11}
T {tails} -80 110 0 0 0.35 0.35 {layer=4}
T {twelve tail fingers (8 um / 2 um), 36 uA a side} 175 170 0 0 0.25 0.25 {layer=11}
T {as M3} 775 170 0 0 0.25 0.25 {layer=11}
N -20 0 -60 0 {lab=inp}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=outp}
N 20 0 130 0 {lab=vss}
N 580 0 540 0 {lab=inn}
N 620 -30 620 -50 {lab=vdd}
N 620 30 620 50 {lab=outn}
N 620 0 730 0 {lab=vss}
N -20 210 -60 210 {lab=vbn}
N 20 180 20 160 {lab=outp}
N 20 240 20 260 {lab=vss}
N 20 210 130 210 {lab=vss}
N 580 210 540 210 {lab=vbn}
N 620 180 620 160 {lab=outn}
N 620 240 620 260 {lab=vss}
N 620 210 730 210 {lab=vss}
C {devices/ipin.sym} -440 -130 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} -440 -100 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/opin.sym} -470 -50 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {devices/opin.sym} -470 -20 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/ipin.sym} -440 30 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {devices/iopin.sym} -470 80 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {devices/iopin.sym} -470 110 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.6u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=9.12p
as=10.92p
pd=51.04u
ps=63.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2
l=0.6u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=9.12p
as=10.92p
pd=51.04u
ps=63.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M3
l=2u
w=96u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=18.24p
as=20.64p
pd=100.56u
ps=117.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 210 0 0 {name=M4
l=2u
w=96u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=18.24p
as=20.64p
pd=100.56u
ps=117.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {devices/lab_pin.sym} -60 0 0 0 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 130 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 50 0 1 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 730 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 210 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 160 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 260 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 210 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 210 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 160 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 260 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 210 0 1 {name=l23 sig_type=std_logic lab=vss}
