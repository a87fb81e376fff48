* model blocks: node admittances and the loop's transconductors at 20 MHz at every code,
* then Gm5 with its coupling and the buffer, all in place in the filter

.include @HEADER@
.options reltol=1e-4 method=gear
.include @NETLIST@
.include @TOP@
.include @ROOT@/benches/fixture.inc

* source as in the ac bench, its AC drive set per run
.param ain=0 ibp=0 ilp=0
vsp sp vss dc 0.3 ac {ain/2}
vsn sn vss dc 0.3 ac {-ain/2}
rsp sp inp 1k
rsn sn inn 1k

* differential current injection into each node: +I into the p net, -I into the n net
ibp bpn bpp dc 0 ac {ibp}
ilp lpn lpp dc 0 ac {ilp}

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss bpp bpn lpp lpn gp gn biquad_probe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* two injections a code
set c = 0
while $c < 16
  alterparam code = $c
  alterparam ibp = 1
  alterparam ilp = 0
  reset
  ac lin 1 20e6 20e6
  let vbp = v(bpp) - v(bpn)
  let vlp = v(lpp) - v(lpn)
  wrdata inject_bp{$c}.dat vbp vlp
  alterparam ibp = 0
  alterparam ilp = 1
  reset
  ac lin 1 20e6 20e6
  let vbp = v(bpp) - v(bpn)
  let vlp = v(lpp) - v(lpn)
  wrdata inject_lp{$c}.dat vbp vlp
  let cnext = $c + 1
  set c = "$&cnext"
end

* input drive at code 7, for Gm5, its coupling and the buffer
alterparam code = 7
alterparam ibp = 0
alterparam ilp = 0
alterparam ain = 1
reset
ac lin 1 20e6 20e6
let vin = v(sp) - v(sn)
let vg = v(gp) - v(gn)
let vbp = v(bpp) - v(bpn)
let vlp = v(lpp) - v(lpn)
let vout = v(outp) - v(outn)
wrdata input.dat vin vg vbp vlp vout

* operating point of the nets that the cubic runs hold
op
let vop = v(bpp)
echo op_bpp = $&vop
let vop = v(bpn)
echo op_bpn = $&vop
let vop = v(lpp)
echo op_lpp = $&vop
let vop = v(lpn)
echo op_lpn = $&vop
let vop = v(gp)
echo op_gp = $&vop
let vop = v(gn)
echo op_gn = $&vop
.endc
.end
