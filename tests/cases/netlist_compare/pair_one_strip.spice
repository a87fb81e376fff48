** the pair with one strip of twice the length, the same resistance
.subckt pair inp inn outp outn vbn vss
XM1 outn inp sp vss sg13_lv_nmos w=4u l=0.2u ng=4 m=1 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XM2 outp inn sn vss sg13_lv_nmos w=4u l=0.2u ng=4 m=1 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XR1_0 sp sn vss rppd w=1u l=19u m=1 b=0
XM3 sp vbn vss vss sg13_lv_nmos w=32u l=2u ng=4 m=1 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XM4 sn vbn vss vss sg13_lv_nmos w=32u l=2u ng=4 m=1 ad=6.08p as=8.48p pd=33.52u ps=50.12u
.ends
