* cmstep_range: a 20 MHz tone on an input common mode stepping from 1.1 V to 0.1 V and back

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

* common mode 1.1 V, down to 0.1 V at 2 us and back at 10 us, 10 ns edges
vcm cm vss pwl(0 1.1 2u 1.1 2.01u 0.1 10u 0.1 10.01u 1.1)

* tone 20 mV pp differential, 1 kOhm a side
vsp sp cm dc 0 ac 0.5 sin(0 5m 20e6)
vsn sn cm dc 0 ac -0.5 sin(0 -5m 20e6)
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.include $ROOT/benches/trim_search.inc

.control
set wr_singlescale
set wr_vecnames

if $best >= 0
  alterparam code = $best
  reset
  save cm sp sn outp outn xdut.xf.bpp xdut.xf.bpn xdut.xf.gp xdut.xf.gn

  * A 0.5 ns step keeps the linear interpolation of the tone within 0.05 % of
  * its amplitude, well inside the 1 % settling band.
  tran 0.5n 18u 0 0.5n
  let vcm_in = v(cm)
  let vcm_gate = (v(xdut.xf.gp) + v(xdut.xf.gn)) / 2
  let vcm_bp = (v(xdut.xf.bpp) + v(xdut.xf.bpn)) / 2
  let vin = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  wrdata cmstep.dat vcm_in vcm_gate vcm_bp vin vout
end
.endc
.end
