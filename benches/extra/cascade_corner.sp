* cascade_corner: two filters in series at the corner's trim code

.include $ROOT/spice/biquad.spice

* The fixture's supply, reference current, trim pins and 1 pF loads serve a
* third filter, xref, wired as in the ac bench, on which the trim search runs.
* The two sections in series share its trim pins.
.include $ROOT/benches/fixture.inc

* reference currents of the two sections, as in the fixture
iref1 vdd iref1 10u
rref1 vdd iref1 20meg
cref1 iref1 vss 0.2p
iref2 vdd iref2 10u
rref2 vdd iref2 20meg
cref2 iref2 vss 0.2p

* source, 0.3 V common mode through 1 kOhm a side into each input
vsp sp vss dc 0.3 ac 0.5
vsn sn vss dc 0.3 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
rrp sp refp 1k
rrn sn refn 1k

xref refp refn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

* the first section drives the second's input directly
x1 inp inn midp midn trim0 trim1 trim2 trim3 iref1 pd vdd vss biquad
x2 midp midn lastp lastn trim0 trim1 trim2 trim3 iref2 pd vdd vss biquad
clp lastp vss 1p
cln lastn vss 1p

.include $ROOT/benches/trim_search.inc

.control
if $best >= 0
  alterparam code = $best
  reset

  * tail currents, node common modes and vcm
  op
  let tail1_p = @n.x1.xf.xgm5.xm3.nsg13_lv_nmos[ids]*1e6
  let tail1_n = @n.x1.xf.xgm5.xm4.nsg13_lv_nmos[ids]*1e6
  let tail2_p = @n.x2.xf.xgm5.xm3.nsg13_lv_nmos[ids]*1e6
  let tail2_n = @n.x2.xf.xgm5.xm4.nsg13_lv_nmos[ids]*1e6
  let bp1_cm = (v(x1.xf.bpp) + v(x1.xf.bpn))/2
  let lp1_cm = (v(x1.xf.lpp) + v(x1.xf.lpn))/2
  let bp2_cm = (v(x2.xf.bpp) + v(x2.xf.bpn))/2
  let lp2_cm = (v(x2.xf.lpp) + v(x2.xf.lpn))/2
  let gate2_cm = (v(x2.xf.gp) + v(x2.xf.gn))/2
  let mid_cm = (v(midp) + v(midn))/2
  let out_cm = (v(lastp) + v(lastn))/2
  let vcm1 = v(x1.xf.vcm)
  let vcm2 = v(x2.xf.vcm)
  echo tail1_ua_p = $&tail1_p
  echo tail1_ua_n = $&tail1_n
  echo tail2_ua_p = $&tail2_p
  echo tail2_ua_n = $&tail2_n
  echo bp1_cm_v = $&bp1_cm
  echo lp1_cm_v = $&lp1_cm
  echo bp2_cm_v = $&bp2_cm
  echo lp2_cm_v = $&lp2_cm
  echo gate2_cm_v = $&gate2_cm
  echo mid_cm_v = $&mid_cm
  echo out_cm_v = $&out_cm
  echo vcm1_v = $&vcm1
  echo vcm2_v = $&vcm2

  * gain at 20 MHz through one and both sections, and of the reference filter
  ac lin 1 20e6 20e6
  let gain_ref = db((v(outp) - v(outn))/(v(sp) - v(sn)))
  let gain1 = db((v(midp) - v(midn))/(v(sp) - v(sn)))
  let gain2 = db((v(lastp) - v(lastn))/(v(sp) - v(sn)))
  echo gain_ref_db = $&gain_ref
  echo gain1_db = $&gain1
  echo gain2_db = $&gain2
end
.endc
.end
