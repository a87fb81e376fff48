v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer: differential source-follower output buffer} 40 -285 0 0 0.5 0.5 {}
T {MOS ad, as, pd and ps are typed out: rework them with any change of w or ng. The kit model's formula,
for ng fingers of wf = w / ng (at least 0.15 um), with z1 = 0.34 um and z2 = 0.38 um:
  odd ng:  ad = as = wf (z1 + (ng - 1)/2 z2),  pd = ps = 2 (wf ((ng - 1)/2 + 1) + z1 + (ng - 1)/2 z2)
  even ng: ad = wf z2 ng/2,  as = wf (2 z1 + (ng - 2)/2 z2),  pd = (wf + z2) ng,  ps = 2 (wf (ng/2 + 1) + 2 z1 + (ng - 2)/2 z2)} 40 -240 0 0 0.2 0.2 {layer=8}
T {Where a body is wired out, the symbol's ng and m texts are hidden (text_size_3=0, text_size_4=0) to clear the wire.} 40 -188 0 0 0.2 0.2 {layer=8}
T {followers} 170 68 0 0 0.3 0.3 {layer=4}
T {sinks} 170 343 0 0 0.3 0.3 {layer=4}
T {48 um / 0.6 um, 8 fingers: 1/gm near
1.1 kOhm puts the pole with 1 pF well
above 100 MHz; 29 um2 of gate, because
its Vt mismatch reaches the output whole} 440 140 0 0 0.2 0.2 {}
T {as M1} 940 160 0 0 0.2 0.2 {}
T {96 um / 2 um, twelve 8 um tail
fingers: 36 uA a side} 440 365 0 0 0.2 0.2 {}
T {as M3} 940 375 0 0 0.2 0.2 {}
P 4 5 160 60 1180 60 1180 225 160 225 160 60 {dash=6}
P 4 5 160 335 1180 335 1180 440 160 440 160 335 {dash=6}
P 4 5 20 -300 1260 -300 1260 -164 20 -164 20 -300 {dash=6}
N 60 0 320 0 {lab=vdd}
N 320 0 820 0 {lab=vdd}
N 60 560 320 560 {lab=vss}
N 320 560 820 560 {lab=vss}
N 320 150 320 0 {lab=vdd}
N 820 150 820 0 {lab=vdd}
N 60 180 280 180 {lab=inp}
N 60 100 740 100 {lab=inn}
N 740 100 740 180 {lab=inn}
N 740 180 780 180 {lab=inn}
N 320 180 370 180 {lab=vss}
N 820 180 870 180 {lab=vss}
N 320 390 320 420 {lab=vss}
N 320 420 320 560 {lab=vss}
N 820 390 820 420 {lab=vss}
N 820 420 820 560 {lab=vss}
N 60 390 240 390 {lab=vbn}
N 240 390 280 390 {lab=vbn}
N 240 390 240 480 {lab=vbn}
N 240 480 740 480 {lab=vbn}
N 740 480 740 390 {lab=vbn}
N 740 390 780 390 {lab=vbn}
N 320 210 320 250 {lab=outp}
N 320 250 320 360 {lab=outp}
N 320 250 1260 250 {lab=outp}
N 820 210 820 300 {lab=outn}
N 820 300 820 360 {lab=outn}
N 820 300 1260 300 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M1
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
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=M2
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
text_size_3=0
text_size_4=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 390 0 0 {name=M3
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 390 0 0 {name=M4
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
C {devices/ipin.sym} 60 180 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} 60 100 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/opin.sym} 1260 250 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {devices/opin.sym} 1260 300 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/ipin.sym} 60 390 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {devices/iopin.sym} 60 0 0 1 {name=p6 lab=vdd sim_pinnumber=6}
C {devices/iopin.sym} 60 560 0 1 {name=p7 lab=vss sim_pinnumber=7}
C {devices/lab_pin.sym} 370 180 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 180 0 1 {name=l2 sig_type=std_logic lab=vss}
