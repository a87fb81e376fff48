* biquad: core, Gm1, Gm5, low-pass CMFB, buffer and bias

.include biquad_core.spice

* Both common-mode loops are open here so that a bench can break them.
.subckt biquad_open inp inn outp outn trim0 trim1 trim2 trim3 iref cmfb_bp_out cmfb_bp_in cmfb_lp_out cmfb_lp_in vdd vss

xcore bpp bpn lpp lpn trim0 trim1 trim2 trim3 iref vbnc vbp vcasn vcm cmfb_bp_out cmfb_bp_in vdd vss biquad_core

* forward integrator
xgm1 bpp bpn lpp lpn iref vbnc vbp cmfb_lp_in vcasn vdd vss gm_large
xcml lpp lpn vcm cmfb_lp_out iref vdd vss cmfb

* input, AC-coupled, gates held at vcm
* 25.8 um squares are 1.0 pF a side, so Gm5's gates and their wiring (a few tens of fF) take
* only about 2% of the signal; 500 kOhm of rhigh (368 squares) puts the high-pass corner near
* 0.3 MHz, far below F0
xcip inp gp cap_cmim w=25.8u l=25.8u
xcin inn gn cap_cmim w=25.8u l=25.8u
xrgp gp vcm vss rhigh w=0.5u l=184u b=0
xrgn gn vcm vss rhigh w=0.5u l=184u b=0
xgm5 gp gn bpp bpn iref vbnc vbp cmfb_bp_in vcasn vdd vss gm_input

xbuf bpp bpn outp outn iref vdd vss buffer
xbias iref vbnc vbp vcasn vcm vdd vss bias

* estimated wire loads: the integrator nodes run from the core to Gm1, Gm5, the
* buffer and the low-pass CMFB, the bias lines to every cell
xwbpp bpp vss cparasitic c=30f
xwbpn bpn vss cparasitic c=30f
xwlpp lpp vss cparasitic c=30f
xwlpn lpn vss cparasitic c=30f
xwbnc vbnc vss cparasitic c=50f
xwgp gp vss cparasitic c=10f
xwgn gn vss cparasitic c=10f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwbp vbp vss cparasitic c=50f
xwcs vcasn vss cparasitic c=50f
xwvc vcm vss cparasitic c=50f
xwcl cmfb_lp_out vss cparasitic c=10f

* Gm1's inner nets, with the wiring capacitance that its drawn twin Gm2 extracts between
* its own nets and to ground (p and n averaged). Gm2's couplings to Gm3, its neighbour in
* the core, have no counterpart here.
xwg1spta xgm1.sp xgm1.ta cparasitic c=28f
xwg1sntb xgm1.sn xgm1.tb cparasitic c=28f
xwg1spdn xgm1.sp xgm1.dn cparasitic c=30f
xwg1sndp xgm1.sn xgm1.dp cparasitic c=30f
xwg1dnout xgm1.dn lpn cparasitic c=26f
xwg1dpout xgm1.dp lpp cparasitic c=26f
xwg1sp xgm1.sp vss cparasitic c=18f
xwg1sn xgm1.sn vss cparasitic c=18f
xwg1dn xgm1.dn vss cparasitic c=9f
xwg1dp xgm1.dp vss cparasitic c=9f
xwg1ta xgm1.ta vss cparasitic c=14f
xwg1tb xgm1.tb vss cparasitic c=14f

.ends biquad_open

.subckt biquad inp inn outp outn trim0 trim1 trim2 trim3 iref vdd vss
xf inp inn outp outn trim0 trim1 trim2 trim3 iref cmfb_bp cmfb_bp cmfb_lp cmfb_lp vdd vss biquad_open
.ends biquad
