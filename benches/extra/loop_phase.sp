* loop_phase: closed-loop excess phase of the filter at code 7

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/extra/gm_bench.spice

vdd vdd 0 {vdd}
vss vss 0 0

* trim code 7
von on vss {vdd}
voff off vss 0

* filter as in the ac bench
iref vdd iref 10u
rref vdd iref 20meg
cref iref vss 0.2p
vpd pd vss 0
vsp sp vss dc 0.3 ac 0.5
vsn sn vss dc 0.3 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xdut inp inn outp outn on on on off iref pd vdd vss biquad
cop outp vss 1p
con outn vss 1p

* differential test currents into the band-pass and low-pass nodes
* Node names such as xdut.xf.bpp reach inside the filter after flattening.
ibpp vss xdut.xf.bpp dc 0 ac 0
ibpn vss xdut.xf.bpn dc 0 ac 0
ilpp vss xdut.xf.lpp dc 0 ac 0
ilpn vss xdut.xf.lpn dc 0 ac 0

* single cells, Gm1 and Gm2 as gm_large and Gm3 as gm_small
* The feedforward capacitors on xlargenf get their values from the operating point.
vx x vss dc 0 ac 0.5
vy y vss dc 0 ac -0.5
xlarge x y inl1 inl2 outl1 outl2 vdd vss gm_large_short
xlargenf x y inf1 inf2 outf1 outf2 vdd vss gm_large_short
clargenfp inf1 outf1 1f
clargenfn inf2 outf2 1f
xsmall x y ins1 ins2 outs1 outs2 vdd vss gm_small_short

.control
set num_threads=1
let deg = 180/pi
let w = 2*pi*20e6

* feedforward capacitors as in the phase bench
op
let cgd_p = @n.xlargenf.x1.xm1.nsg13_lv_nmos[cgd] + @n.xlargenf.x1.xm1.nsg13_lv_nmos[cgdol]
let cgd_n = @n.xlargenf.x1.xm2.nsg13_lv_nmos[cgd] + @n.xlargenf.x1.xm2.nsg13_lv_nmos[cgdol]
alter clargenfp = $&cgd_p
alter clargenfn = $&cgd_n

* F0 and Q of the filter
ac lin 3001 10e6 40e6
let hm = mag(v(outp) - v(outn))
let dh = deriv(hm)
let f0 = -1
let hpk = -1
let fl = -1
let fh = -1
meas ac f0 when dh=0 cross=1
meas ac hpk max hm
meas ac fl when hm=hpk/sqrt(2) rise=1
meas ac fh when hm=hpk/sqrt(2) fall=1
let q = f0/(fh - fl)
set responseplot = $curplot

* node impedances at 20 MHz with the input quiet, 0.5 A into one side of a node
* and out of the other, one node at a time
alter vsp acmag=0
alter vsn acmag=0
alter ibpp acmag=0.5
alter ibpn acmag=0.5
alter ibpn acphase=180
ac lin 1 20e6 20e6
let z11 = (v(xdut.xf.bpp) - v(xdut.xf.bpn))/0.5
let z21 = (v(xdut.xf.lpp) - v(xdut.xf.lpn))/0.5
let ylarge = (i(v.xlarge.vap) - i(v.xlarge.van))/2/(v(inl1) - v(inl2))
let ylargenf = (i(v.xlargenf.vap) - i(v.xlargenf.van))/2/(v(inf1) - v(inf2))
let ysmall = (i(v.xsmall.vap) - i(v.xsmall.van))/2/(v(ins1) - v(ins2))
set bpplot = $curplot

alter ibpp acmag=0
alter ibpn acmag=0
alter ilpp acmag=0.5
alter ilpn acmag=0.5
alter ilpn acphase=180
ac lin 1 20e6 20e6
let z12 = (v(xdut.xf.bpp) - v(xdut.xf.bpn))/0.5
let z22 = (v(xdut.xf.lpp) - v(xdut.xf.lpn))/0.5

* Inverting the two-node impedance matrix opens the Gm1-Gm2 loop without
* touching the circuit, y21 and y12 are then Gm1 and Gm2 in place.
let z11 = {$bpplot}.z11
let z21 = {$bpplot}.z21
let det = z11*z22 - z12*z21
let y11 = z22/det
let y22 = z11/det
let y12 = -z12/det
let y21 = -z21/det

* losses and capacitances of the two nodes
let gm = mag({$bpplot}.ylarge)
let gm3 = mag({$bpplot}.ysmall)
let loss_bp = real(y11) - gm3
let loss_lp = real(y22)
let cap_bp = imag(y11)/w
let cap_lp = imag(y22)/w

* excess phase from Q against Q0 = Gm/Gd, the Q without it
let f0 = {$responseplot}.f0
let fl = {$responseplot}.fl
let fh = {$responseplot}.fh
let q = {$responseplot}.q
let q0 = gm/(gm3 + loss_bp + loss_lp)
let phi = (1/q0 - 1/q)*deg

* The two node capacitances differ, so each node's damping counts with the
* square root of the other node's capacitance over its own.
let gd_weighted = (gm3 + loss_bp)*sqrt(cap_lp/cap_bp) + loss_lp*sqrt(cap_bp/cap_lp)
let q0_weighted = gm/gd_weighted
let phi_weighted = (1/q0_weighted - 1/q)*deg

* the same lag read off Gm1 and Gm2 in place and off the single-cell benches
let gm1_phase = ph(-y21)*deg
let gm2_phase = ph(y12)*deg
let phi_in_place = -(gm1_phase + gm2_phase)
let phi_bench = -2*ph({$bpplot}.ylarge)*deg
let phi_bench_nofeed = -2*ph({$bpplot}.ylargenf)*deg

let f0_mhz = f0/1e6
let gm_us = gm*1e6
let gm3_us = gm3*1e6
let loss_bp_us = loss_bp*1e6
let loss_lp_us = loss_lp*1e6
let cap_bp_pf = cap_bp*1e12
let cap_lp_pf = cap_lp*1e12
if f0 > 0 and fl > 0 and fh > fl
  echo f0_mhz = $&f0_mhz
  echo q = $&q
  echo phi_deg = $&phi
  echo phi_weighted_deg = $&phi_weighted
end
echo gm_us = $&gm_us
echo gm3_us = $&gm3_us
echo loss_bp_us = $&loss_bp_us
echo loss_lp_us = $&loss_lp_us
echo cap_bp_pf = $&cap_bp_pf
echo cap_lp_pf = $&cap_lp_pf
echo q0 = $&q0
echo q0_weighted = $&q0_weighted
echo gm1_phase_deg = $&gm1_phase
echo gm2_phase_deg = $&gm2_phase
echo phi_in_place_deg = $&phi_in_place
echo phi_bench_deg = $&phi_bench
echo phi_bench_nofeed_deg = $&phi_bench_nofeed
.endc
.end
