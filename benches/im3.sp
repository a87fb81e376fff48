* im3: two tones at 19 and 21 MHz, 100 mV peak-to-peak differential each

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

* 50 mV peak differential a tone, 0.3 V common mode, 1 kOhm a side
.param amp=25m
vsp sp vss dc 0.3 ac 0.5 sin(0.3 {amp} 19e6)
vsp2 sp2 sp sin(0 {amp} 21e6)
vsn sn vss dc 0.3 ac -0.5 sin(0.3 {-amp} 19e6)
vsn2 sn2 sn sin(0 {-amp} 21e6)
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
  save outp outn
  tran 0.1n 3u 0 0.1n
  let vout = v(outp) - v(outn)
  wrdata im3.dat vout
end
.endc
.end
