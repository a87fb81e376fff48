* power: supply power at steady state, no signal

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
tran 1n 2u
let pdd = -i(vdd) * v(vdd)
let pavg = -1
meas tran pavg avg pdd from=1u to=2u
if pavg > 0
  let power_mw = pavg * 1e3
  echo power_mw = $&power_mw
end
.endc
.end
