* power: supply power at steady state, no signal, then the supply current in power-down

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

vsp sp vss 0.3
vsn sn vss 0.3
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.control
set num_threads=1
save vdd vdd#branch

* pd rises at 2 us; the keep-alive and leakage currents have settled by 3.5 us
alterparam pd_at = 2u
reset
tran 1n 4u
let idd = -i(vdd)
let pdd = idd * v(vdd)

let pavg = -1
meas tran pavg avg pdd from=1u to=2u
if pavg > 0
  let power_mw = pavg * 1e3
  echo power_mw = $&power_mw
end

let ioff = -1
meas tran ioff avg idd from=3.5u to=4u
if ioff > -1
  let pd_ua = ioff * 1e6
  echo pd_ua = $&pd_ua
end
.endc
.end
