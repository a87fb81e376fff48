* phase: gm_large integrator phase and Gm at 20 MHz

.include $ROOT/benches/extra/gm_bench.spice

vdd vdd 0 {vdd}
vss vss 0 0

* trim code 7
von on vss {vdd}
voff off vss 0

* differential drive, each bench adds its own vcm
vx x vss dc 0 ac 0.5
vy y vss dc 0 ac -0.5

* integrator as is
xload x y inl1 inl2 outl1 outl2 on off vdd vss gm_large_load

* integrator with the gate-drain feedforward cancelled
* Each capacitor feeds the opposite output with the current that the pair's Cgd
* feeds through the cascode, so the two cancel. The control block sets all the
* added capacitors from the operating point.
xloadnf x y inf1 inf2 outf1 outf2 on off vdd vss gm_large_load
cloadnfp inf1 outf1 1f
cloadnfn inf2 outf2 1f

* Gm into a short, as is and without the feedforward
xshort x y ins1 ins2 outs1 outs2 vdd vss gm_large_short
xshortnf x y int1 int2 outt1 outt2 vdd vss gm_large_short
cshortnfp int1 outt1 1f
cshortnfn int2 outt2 1f

* Gm into a short without the drain-side transcapacitance
* PSP charges are not reciprocal, and the current the gate drives into the drain
* follows cdg plus the overlap, not cgd.
xshortnd x y inv1 inv2 outv1 outv2 vdd vss gm_large_short
cshortndp inv1 outv1 1f
cshortndn inv2 outv2 1f

* Gm into a short with the grounded source-node capacitance cancelled
* Node names such as xshortns.x1.sp reach inside the cell after flattening. The
* negative capacitors take out the pair's source-bulk and the tail cascode's drain
* capacitance, and the phase change is the phase lead they cause.
xshortns x y inu1 inu2 outu1 outu2 vdd vss gm_large_short
csourcep xshortns.x1.sp vss 1f
csourcen xshortns.x1.sn vss 1f

.control
set num_threads=1

* capacitances from the operating point
op
let cgd_load_p = @n.xloadnf.x1.xm1.nsg13_lv_nmos[cgd] + @n.xloadnf.x1.xm1.nsg13_lv_nmos[cgdol]
let cgd_load_n = @n.xloadnf.x1.xm2.nsg13_lv_nmos[cgd] + @n.xloadnf.x1.xm2.nsg13_lv_nmos[cgdol]
alter cloadnfp = $&cgd_load_p
alter cloadnfn = $&cgd_load_n
let cgd_p = @n.xshortnf.x1.xm1.nsg13_lv_nmos[cgd] + @n.xshortnf.x1.xm1.nsg13_lv_nmos[cgdol]
let cgd_n = @n.xshortnf.x1.xm2.nsg13_lv_nmos[cgd] + @n.xshortnf.x1.xm2.nsg13_lv_nmos[cgdol]
alter cshortnfp = $&cgd_p
alter cshortnfn = $&cgd_n
let cdg_p = @n.xshortnd.x1.xm1.nsg13_lv_nmos[cdg] + @n.xshortnd.x1.xm1.nsg13_lv_nmos[cgdol]
let cdg_n = @n.xshortnd.x1.xm2.nsg13_lv_nmos[cdg] + @n.xshortnd.x1.xm2.nsg13_lv_nmos[cgdol]
alter cshortndp = $&cdg_p
alter cshortndn = $&cdg_n

let pair_gate = @n.xshort.x1.xm1.nsg13_lv_nmos[cgs] + @n.xshort.x1.xm1.nsg13_lv_nmos[cgsol]
let pair_bulk = @n.xshort.x1.xm1.nsg13_lv_nmos[csb] + @n.xshort.x1.xm1.nsg13_lv_nmos[cjs]
let tail_drain = @n.xshort.x1.xm11.nsg13_lv_nmos[cdd] + @n.xshort.x1.xm11.nsg13_lv_nmos[cjd] + @n.xshort.x1.xm11.nsg13_lv_nmos[cgdol]
let source_ground = pair_bulk + tail_drain
let source_cap = pair_gate + source_ground
* the degeneration is a chain of unit strips, two in gm_large
let rs = @n.xshort.x1.xr1_0.nr1[r_ac] + @n.xshort.x1.xr1_1.nr1[r_ac]
let gm_pair = @n.xshort.x1.xm1.nsg13_lv_nmos[gm] + @n.xshort.x1.xm1.nsg13_lv_nmos[gmb]
let source_ground_p = @n.xshortns.x1.xm1.nsg13_lv_nmos[csb] + @n.xshortns.x1.xm1.nsg13_lv_nmos[cjs] + @n.xshortns.x1.xm11.nsg13_lv_nmos[cdd] + @n.xshortns.x1.xm11.nsg13_lv_nmos[cjd] + @n.xshortns.x1.xm11.nsg13_lv_nmos[cgdol]
let source_ground_n = @n.xshortns.x1.xm2.nsg13_lv_nmos[csb] + @n.xshortns.x1.xm2.nsg13_lv_nmos[cjs] + @n.xshortns.x1.xm12.nsg13_lv_nmos[cdd] + @n.xshortns.x1.xm12.nsg13_lv_nmos[cjd] + @n.xshortns.x1.xm12.nsg13_lv_nmos[cgdol]
let source_ground_p = -source_ground_p
let source_ground_n = -source_ground_n
alter csourcep = $&source_ground_p
alter csourcen = $&source_ground_n
set opplot = $curplot

ac lin 1 20e6 20e6
let w0 = 2*pi*20e6
let deg = 180/pi

* voltage gain of the integrators
let hload = (v(outl1) - v(outl2))/(v(inl1) - v(inl2))
let hloadnf = (v(outf1) - v(outf2))/(v(inf1) - v(inf2))

* differential Gm, half the difference of the two short currents per input volt
let yshort = (i(v.xshort.vap) - i(v.xshort.van))/2/(v(ins1) - v(ins2))
let yshortnf = (i(v.xshortnf.vap) - i(v.xshortnf.van))/2/(v(int1) - v(int2))
let yshortnd = (i(v.xshortnd.vap) - i(v.xshortnd.van))/2/(v(inv1) - v(inv2))
let yshortns = (i(v.xshortns.vap) - i(v.xshortns.van))/2/(v(inu1) - v(inu2))

* load seen by the integrator output
let yout = yshort/hload

let phase_error = ph(hload)*deg + 90
let phase_error_nofeed = ph(hloadnf)*deg + 90
let gm = mag(yshort)*1e6
let gm_phase = ph(yshort)*deg
let gm_phase_nofeed = ph(yshortnf)*deg
let gm_phase_nocdg = ph(yshortnd)*deg
let cgd_ff = {$opplot}.cgd_p*1e15
let cdg_ff = {$opplot}.cdg_p*1e15
let output_loss = real(yout)*1e6
let output_cap = imag(yout)/w0*1e12
let rs = {$opplot}.rs
let source_cap_ff = {$opplot}.source_cap*1e15
let source_ground_ff = {$opplot}.source_ground*1e15
let lead_predicted = w0*rs/2*source_cap_ff*1e-15*deg
let lead_ground_predicted = w0*rs/2*source_ground_ff*1e-15*deg

* Grounded source capacitance makes the degeneration zero, while all of it and the
* gate-source capacitance move the pole, so the net lead is smaller than w0*Rs/2*Cs.
let zero_lead = atan(w0*rs/2*source_ground_ff*1e-15)
let pole_lag = atan(w0*rs/2*source_cap_ff*1e-15/(1 + {$opplot}.gm_pair*rs/2))
let lead_model = (zero_lead - pole_lag)*deg
let lead_ground_simulated = (ph(yshort) - ph(yshortns))*deg

echo phase_error_deg = $&phase_error
echo phase_error_nofeed_deg = $&phase_error_nofeed
echo gm_us = $&gm
echo gm_phase_deg = $&gm_phase
echo gm_phase_nofeed_deg = $&gm_phase_nofeed
echo gm_phase_nocdg_deg = $&gm_phase_nocdg
echo cgd_ff = $&cgd_ff
echo cdg_ff = $&cdg_ff
echo output_loss_us = $&output_loss
echo output_cap_pf = $&output_cap
echo rs_ohm = $&rs
echo source_cap_ff = $&source_cap_ff
echo lead_predicted_deg = $&lead_predicted
echo source_ground_ff = $&source_ground_ff
echo lead_ground_predicted_deg = $&lead_ground_predicted
echo lead_ground_simulated_deg = $&lead_ground_simulated
echo lead_model_deg = $&lead_model
.endc
.end
