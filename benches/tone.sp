* tone: 20 and 40 MHz together through the trimmed filter

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

* 20 MHz and 40 MHz, 20 mV peak differential each, 1 kOhm a side
vsp sp vss dc 0.3 ac 0.5 sin(0.3 10m 20e6) 
vsp2 sp2 sp sin(0 10m 40e6)
vsn sn vss dc 0.3 ac -0.5 sin(0.3 -10m 20e6)
vsn2 sn2 sn sin(0 -10m 40e6)
rsp sp2 inp 1k
rsn sn2 inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.include $ROOT/benches/trim_search.inc

.control
set wr_singlescale
set wr_vecnames

if $best >= 0
  alterparam code = $best
  reset
  save sp2 sn2 outp outn
  tran 0.1n 2u 0 0.1n
  let vin = v(sp2) - v(sn2)
  let vout = v(outp) - v(outn)
  wrdata tone.dat vin vout
end
.endc
.end
