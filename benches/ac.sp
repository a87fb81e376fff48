* ac: F0, Q and gain at the best trim code, and F0 at code 7

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

* 1 V differential, 0.3 V common mode, 1 kOhm a side like a follower output
vsp sp vss dc 0.3 ac 0.5
vsn sn vss dc 0.3 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.include $ROOT/benches/trim_search.inc

.control
set wr_singlescale
set wr_vecnames

if $fraw > 0
  echo f0_untrimmed_mhz = $fraw
end

if $best >= 0
  alterparam code = $best
  reset
  ac lin 1201 10e6 40e6
  let vdiff = v(outp) - v(outn)
  wrdata ac_response.dat vdiff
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
    let f0_mhz = f0 / 1e6
    let q = f0 / (fh - fl)
    let gain_db = db(hpk)
    echo f0_mhz = $&f0_mhz
    echo q = $&q
    echo gain_db = $&gain_db
  end
end
.endc
.end
