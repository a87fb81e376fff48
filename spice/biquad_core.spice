* biquad_core: the Q-setting core (Gm1, Gm2, Gm3, band-pass CMFB, Ca, Cb)

.subckt biquad_core bpp bpn lpp lpn trim0 trim1 trim2 trim3 vbn vbnc vbp vcasn vcm cmfb_out cmfb_in cmfb_lp vdd vss

* forward integrator, Gm2's mirror twin; its loads follow the low-pass CMFB
xgm1 bpp bpn lpp lpn vbn vbnc vbp cmfb_lp vcasn vdd vss gm_large

* integrator feedback, inverting
xgm2 lpp lpn bpn bpp vbn vbnc vbp cmfb_in vcasn vdd vss gm_large

* damping
xgm3 bpp bpn bpn bpp vbn vbnc vbp cmfb_in vcasn vdd vss gm_small

* band-pass common mode, loop leaves on cmfb_out and returns on cmfb_in
xcm bpp bpn vcm cmfb_out vbn vdd vss cmfb

* integrating capacitors with trim; 8 fixed units a side put typical on code 7 with the
* extracted node's own capacitance, and the other corners on codes 3 to 14
xca bpp bpn trim0 trim1 trim2 trim3 vss cap_trim nfix=8
xcb lpp lpn trim0 trim1 trim2 trim3 vss cap_trim nfix=8

.ends biquad_core
