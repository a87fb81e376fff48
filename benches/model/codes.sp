* model codes: F0 and response at every trim code, for the model's code table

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
set c = 0
while $c < 16
  alterparam code = $c
  reset
  ac lin 601 10e6 40e6
  let hm = mag(v(outp) - v(outn))
  let dh = deriv(hm)
  let fpk = -1
  meas ac fpk when dh=0 cross=1
  echo f0_code$c = $&fpk
  wrdata code{$c}.dat hm
  let cnext = $c + 1
  set c = "$&cnext"
end
.endc
.end
