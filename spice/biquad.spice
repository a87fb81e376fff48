* biquad: core, Gm1, Gm5, low-pass CMFB, buffer and bias

.include biquad_core.spice

* Both common-mode loops are open here so that a bench can break them.
.subckt biquad_open inp inn outp outn trim0 trim1 trim2 trim3 iref pd cmfb_bp_out cmfb_bp_in cmfb_lp_out cmfb_lp_in vdd vss

xcore bpp bpn lpp lpn trim0 trim1 trim2 trim3 vbn vbnc vbp vcasn vcm cmfb_bp_out cmfb_bp_in cmfb_lp_in vdd vss biquad_core

* low-pass common mode, for Gm1's loads in the core
xcml lpp lpn vcm cmfb_lp_out vbn vdd vss cmfb

* input, AC-coupled, gates held at vcm
* 25.8 um squares are 1.0 pF a side, so Gm5's gates and their wiring (a few tens of fF) take
* only about 2% of the signal; 500 kOhm of rhigh (368 squares) puts the high-pass corner near
* 0.3 MHz, far below F0
xcip inp gp cap_cmim w=25.8u l=25.8u
xcin inn gn cap_cmim w=25.8u l=25.8u
xrgp gp vcm vss rhigh w=0.5u l=184u b=0
xrgn gn vcm vss rhigh w=0.5u l=184u b=0
xgm5 gp gn bpp bpn vbn vbnc vbp cmfb_bp_in vcasn vdd vss gm_input

xbuf bpp bpn outp outn vbn vdd vss buffer
xbias iref pd vbn vbnc vbp vcasn vcm vdd vss bias

* estimated wire loads: the band-pass nodes run from the core to Gm5 and the buffer, the
* low-pass nodes to their CMFB, the bias lines to every cell
xwbpp bpp vss cparasitic c=30f
xwbpn bpn vss cparasitic c=30f
xwlpp lpp vss cparasitic c=15f
xwlpn lpn vss cparasitic c=15f
xwbn vbn vss cparasitic c=50f
xwbnc vbnc vss cparasitic c=50f
xwgp gp vss cparasitic c=10f
xwgn gn vss cparasitic c=10f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwbp vbp vss cparasitic c=50f
xwcs vcasn vss cparasitic c=50f
xwvc vcm vss cparasitic c=50f
xwcl cmfb_lp_out vss cparasitic c=10f

.ends biquad_open

.subckt biquad inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss
xf inp inn outp outn trim0 trim1 trim2 trim3 iref pd cmfb_bp cmfb_bp cmfb_lp cmfb_lp vdd vss biquad_open
.ends biquad
