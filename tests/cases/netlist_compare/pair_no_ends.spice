** cut short: no .ends
.subckt pair inp inn outp outn vbn vss
XM1 outn inp sp vss sg13_lv_nmos w=4u l=0.2u ng=4 m=1 ad=0.76p as=1.06p pd=5.52u ps=8.12u
