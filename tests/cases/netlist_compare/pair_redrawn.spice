** the same pair drawn again: other instance and inner net names, a strip turned round,
** the lines in another order and sizes written another way
.subckt pair inp inn outp outn vbn vss
*.PININFO inp:I inn:I outp:O outn:O vbn:I vss:B
XM4[0] sn vbn vss vss sg13_lv_nmos w=32e-6 l=2u ng=4 m=1 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMA outn inp source_p vss sg13_lv_nmos
+ w=4.0u l=0.20u ng=4 m=1 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XMB outp inn sn vss sg13_lv_nmos w=4u l=0.2u ng=4 m=1 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XRB sn middle vss rppd w=1u l=9.5u m=1 b=0
XRA source_p middle vss rppd w=1u l=9.5u m=1 b=0
XM3[0] source_p vbn vss vss sg13_lv_nmos w=32u l=2u ng=4 m=1 ad=6.08p as=8.48p pd=33.52u ps=50.12u
.ends
