* noise_parts: output noise at F0 with every device's part, best trim code

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

* one differential source for .noise, split around 0.3 V, 1 kOhm a side
vin vind vss dc 0 ac 1
vic vic vss 0.3
esp sp vic vind vss 0.5
esn sn vic vind vss -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.include $ROOT/benches/trim_search.inc

.control
if $best >= 0
  alterparam code = $best
  reset
  ac lin 1201 10e6 40e6
  let hm = mag(v(outp) - v(outn))
  let dh = deriv(hm)
  let f0 = -1
  meas ac f0 when dh=0 cross=1
  if f0 > 0
    set f0 = "$&f0"
    noise v(outp,outn) vin lin 1 $f0 $f0 1
    let vn_nv = inoise_spectrum * 1e9
    echo vn_nv = $&vn_nv
    * the noise analysis leaves its spectrum plot current, one entry a noise source
    print all > noise_parts.txt
  end
end
.endc
.end
