* bias: the PTAT generator's drop after a supply ramp and after a wake-up from power-down

.include $ROOT/spice/biquad.spice

.param code=7 iref_ua=10
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2}

* wake=0: supply and reference ramp together over 1 us with pd low; wake=1: supply up, pd
* high from the start and falling at 0.5 us
.param wake=0 wake_at=0.5u

vdd vdd 0 pwl(0 {vdd*wake} 1u {vdd})
vss vss 0 0
iref vdd iref pwl(0 {iref_ua*1u*wake} 1u {iref_ua*1u})
rref vdd iref 20meg
cref iref vss 0.2p
vpd pd vss pwl(0 {vdd*wake} {wake_at} {vdd*wake} {wake_at+2n} 0)

bt0 trim0 vss v = v(vdd) * {bit0}
bt1 trim1 vss v = v(vdd) * {bit1}
bt2 trim2 vss v = v(vdd) * {bit2}
bt3 trim3 vss v = v(vdd) * {bit3}

* input at rest, 1 kOhm a side
vsp sp vss dc 0.3
vsn sn vss dc 0.3
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad
cop outp vss 1p
con outn vss 1p

* The operating point with pd high needs a path from every node to ground at slow_cold,
* as in the start-up bench.
.option rshunt=1e12

.control
set num_threads=1

* drop across the PTAT resistor and vcm, 2.4 us after the supply or pd has settled
save xdut.xf.xbias.rs xdut.xf.vcm
tran 5n 3.5u 0 20n
meas tran rs_ramp find v(xdut.xf.xbias.rs) at=3.4u
meas tran vcm_ramp find v(xdut.xf.vcm) at=3.4u
if length(rs_ramp) = 1 and length(vcm_ramp) = 1
  let ptat_ramp_mv = rs_ramp * 1e3
  echo ptat_ramp_mv = $&ptat_ramp_mv
  echo vcm_ramp_v = $&vcm_ramp
end

alterparam wake = 1
reset
save xdut.xf.xbias.rs xdut.xf.vcm
tran 5n 3.5u 0 20n
meas tran rs_wake find v(xdut.xf.xbias.rs) at=3.4u
meas tran vcm_wake find v(xdut.xf.vcm) at=3.4u
if length(rs_wake) = 1 and length(vcm_wake) = 1
  let ptat_wake_mv = rs_wake * 1e3
  echo ptat_wake_mv = $&ptat_wake_mv
  echo vcm_wake_v = $&vcm_wake
end
.endc
.end
