* model runs: Q and gain, output offset and common mode at the corner's best code

.include @HEADER@
.options reltol=1e-4 method=gear
.include @NETLIST@
.include @TOP@
.include @ROOT@/benches/fixture.inc

* 1 V differential, 0.3 V common mode, 1 kOhm a side as in the ac bench
vsp sp vss dc 0.3 ac 0.5
vsn sn vss dc 0.3 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code = @CODE@
reset

* Q and gain at F0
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
  let gain_db = db(hpk)
  echo f0_hz = $&f0
  echo q = $&q
  echo gain_db = $&gain_db
end

* offset and output common mode with no signal, from a transient
save outp outn
tran 1n 2u
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
let vavg = 1
let vcavg = -1
meas tran vavg avg vod from=1.5u to=2u
meas tran vcavg avg voc from=1.5u to=2u
if vavg < 1 and vcavg > 0
  echo offset_v = $&vavg
  echo vocm_v = $&vcavg
end
.endc
.end
