* pd_levels: operating point with pd high, every bias line and a node of each kind

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

vsp sp vss 0.3
vsn sn vss 0.3
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.control
set num_threads=1
alterparam pd_high = 1
reset
op

let pd_ua = -i(vdd) * 1e6
echo pd_ua = $&pd_ua

* figure name and node; the whole list goes to pd_nodes.txt
set nodes = (
+ vbn xdut.xf.vbn  vbnc xdut.xf.vbnc  vbp xdut.xf.vbp  vcasn xdut.xf.vcasn  vcm xdut.xf.vcm
+ pdb xdut.xf.xbias.pdb  iref_pin iref  lt xdut.xf.xbias.lt  lr xdut.xf.xbias.lr
+ nc xdut.xf.xbias.nc  ng xdut.xf.xbias.ng  pg xdut.xf.xbias.pg  rs xdut.xf.xbias.rs
+ st xdut.xf.xbias.st  ht xdut.xf.xbias.ht  cm4 xdut.xf.xbias.cm4  nr xdut.xf.xbias.nr
+ bpp xdut.xf.bpp  bpn xdut.xf.bpn  lpp xdut.xf.lpp  lpn xdut.xf.lpn  gp xdut.xf.gp  gn xdut.xf.gn
+ cmfb_bp xdut.cmfb_bp  cmfb_lp xdut.cmfb_lp
+ gm2_dn xdut.xf.xcore.xgm2.dn  gm2_sp xdut.xf.xcore.xgm2.sp  gm2_ta xdut.xf.xcore.xgm2.ta
+ gm2_lbp xdut.xf.xcore.xgm2.lbp  gm5_dn xdut.xf.xgm5.dn  gm5_sp xdut.xf.xgm5.sp
+ gm5_ta xdut.xf.xgm5.ta  cmfb_bp_sa xdut.xf.xcore.xcm.sa  cmfb_bp_vs xdut.xf.xcore.xcm.vs
+ cmfb_lp_sa xdut.xf.xcml.sa  outp outp  outn outn
+ )
set field = 0
foreach word $nodes
  if $field = 0
    set name = $word
    set field = 1
    continue
  end
  set field = 0

  * a node that is not there leaves the sentinel and stops the run
  let level = -1e9
  let level = v($word)
  if level < -1e8
    echo Error: no node $word
    quit 1
  end
  echo v_{$name} = $&level
end
print all > pd_nodes.txt
.endc
.end
