* mismatch: Q and output offset at code 7, one sample a run

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

vsp sp vss dc 0.3 ac 0.5
vsn sn vss dc 0.3 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.control
set num_threads=1

* Q at a fixed code, since no trim moves it
ac lin 1201 10e6 40e6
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
if f0 > 0 and fl > 0 and fh > fl
  let q = f0 / (fh - fl)
  echo q = $&q
end

* offset from a transient, not from the operating point
save outp outn
tran 1n 2u
let vod = v(outp) - v(outn)
let vavg = 1
meas tran vavg avg vod from=1.5u to=2u
if vavg < 1
  let offset_mv = vavg * 1e3
  echo offset_mv = $&offset_mv
end
.endc
.end
