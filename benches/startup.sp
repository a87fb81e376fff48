* startup: 1 us supply ramp, then a wake-up from power-down, with a 20 MHz pilot tone

.include $ROOT/spice/biquad.spice

.param code=7 iref_ua=10
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2}

* wake=0: supply and reference ramp together with pd low; wake=1: supply up, pd high from
* the start and falling at 0.5 us
.param wake=0 wake_at=0.5u

vdd vdd 0 pwl(0 {vdd*wake} 1u {vdd})
vss vss 0 0
iref vdd iref pwl(0 {iref_ua*1u*wake} 1u {iref_ua*1u})
rref vdd iref 20meg
cref iref vss 0.2p
vpd pd vss pwl(0 {vdd*wake} {wake_at} {vdd*wake} {wake_at+2n} 0)

* trim pins follow the supply
bt0 trim0 vss v = v(vdd) * {bit0}
bt1 trim1 vss v = v(vdd) * {bit1}
bt2 trim2 vss v = v(vdd) * {bit2}
bt3 trim3 vss v = v(vdd) * {bit3}

* pilot tone, 20 mV pp differential on a 0.3 V common mode, 1 kOhm a side
vsp sp vss sin(0.3 5m 20e6)
vsn sn vss sin(0.3 -5m 20e6)
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad
cop outp vss 1p
con outn vss 1p

* 1 TOhm from every node to ground. Without it the operating point with pd high fails at
* slow_cold, where most nets sit at a rail behind off devices, and ngspice falls back to a
* transient one. It adds about 1 pA a volt a node, far below the leakage in power-down.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sp sn outp outn xdut.xf.bpp xdut.xf.bpn xdut.xf.lpp xdut.xf.lpn xdut.xf.gp xdut.xf.gn
save xdut.xf.xbias.rs

* A 0.5 ns step keeps the linear interpolation of the tone within 0.05 % of its
* amplitude, well inside the 1 % settling band.
tran 0.5n 5u 0 0.5n
let vcm_bp = (v(xdut.xf.bpp) + v(xdut.xf.bpn)) / 2
let vcm_lp = (v(xdut.xf.lpp) + v(xdut.xf.lpn)) / 2
let vcm_gate = (v(xdut.xf.gp) + v(xdut.xf.gn)) / 2
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata startup.dat vcm_bp vcm_lp vcm_gate vin vout

* the PTAT generator's resistor drop at the end shows that its loop has started
let rs_end = -1
meas tran rs_end find v(xdut.xf.xbias.rs) at=4.9u
if rs_end > -1
  let ptat_ramp_mv = rs_end * 1e3
  echo ptat_ramp_mv = $&ptat_ramp_mv
end

* the wake-up starts from the operating point with pd high
alterparam wake = 1
reset
save sp sn outp outn xdut.xf.bpp xdut.xf.bpn xdut.xf.lpp xdut.xf.lpn xdut.xf.gp xdut.xf.gn
save xdut.xf.xbias.rs
tran 0.5n 5u 0 0.5n
let vcm_bp = (v(xdut.xf.bpp) + v(xdut.xf.bpn)) / 2
let vcm_lp = (v(xdut.xf.lpp) + v(xdut.xf.lpn)) / 2
let vcm_gate = (v(xdut.xf.gp) + v(xdut.xf.gn)) / 2
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata wakeup.dat vcm_bp vcm_lp vcm_gate vin vout
let rs_end = -1
meas tran rs_end find v(xdut.xf.xbias.rs) at=4.9u
if rs_end > -1
  let ptat_wake_mv = rs_end * 1e3
  echo ptat_wake_mv = $&ptat_wake_mv
end
.endc
.end
