* headroom: margin beyond saturation (vds - vdss) of each device group at rest, trim code 7

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

* quiet input at 0.3 V common mode, 1 kOhm a side
vsp sp vss dc 0.3
vsn sn vss dc 0.3
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.control
set num_threads=1
op

* figure, device under xdut.xf, type; a group's devices stand together. The bias
* cell's diodes (M1, M4, M8, M30, M32) are left out: a diode's Vds is its Vgs, which in
* weak inversion can sit below the model's vdss while the device is saturated.
set devices = (
+ gm1_pair xcore.xgm1.xm1 nmos  gm1_pair xcore.xgm1.xm2 nmos
+ gm1_cascode xcore.xgm1.xm9 nmos  gm1_cascode xcore.xgm1.xm10 nmos
+ gm1_tail xcore.xgm1.xm3 nmos  gm1_tail xcore.xgm1.xm4 nmos
+ gm1_tail_cascode xcore.xgm1.xm11 nmos  gm1_tail_cascode xcore.xgm1.xm12 nmos
+ gm1_load xcore.xgm1.xm5 pmos  gm1_load xcore.xgm1.xm6 pmos
+ gm1_controlled_load xcore.xgm1.xm7 pmos  gm1_controlled_load xcore.xgm1.xm8 pmos
+ gm2_pair xcore.xgm2.xm1 nmos  gm2_pair xcore.xgm2.xm2 nmos
+ gm2_cascode xcore.xgm2.xm9 nmos  gm2_cascode xcore.xgm2.xm10 nmos
+ gm2_tail xcore.xgm2.xm3 nmos  gm2_tail xcore.xgm2.xm4 nmos
+ gm2_tail_cascode xcore.xgm2.xm11 nmos  gm2_tail_cascode xcore.xgm2.xm12 nmos
+ gm2_load xcore.xgm2.xm5 pmos  gm2_load xcore.xgm2.xm6 pmos
+ gm2_controlled_load xcore.xgm2.xm7 pmos  gm2_controlled_load xcore.xgm2.xm8 pmos
+ gm3_pair xcore.xgm3.xm1 nmos  gm3_pair xcore.xgm3.xm2 nmos
+ gm3_cascode xcore.xgm3.xm9 nmos  gm3_cascode xcore.xgm3.xm10 nmos
+ gm3_tail xcore.xgm3.xm3 nmos  gm3_tail xcore.xgm3.xm4 nmos
+ gm3_tail_cascode xcore.xgm3.xm11 nmos  gm3_tail_cascode xcore.xgm3.xm12 nmos
+ gm3_load xcore.xgm3.xm5 pmos  gm3_load xcore.xgm3.xm6 pmos
+ gm3_controlled_load xcore.xgm3.xm7 pmos  gm3_controlled_load xcore.xgm3.xm8 pmos
+ gm5_pair xgm5.xm1 nmos  gm5_pair xgm5.xm2 nmos
+ gm5_cascode xgm5.xm9 nmos  gm5_cascode xgm5.xm10 nmos
+ gm5_tail xgm5.xm3 nmos  gm5_tail xgm5.xm4 nmos
+ gm5_tail_cascode xgm5.xm11 nmos  gm5_tail_cascode xgm5.xm12 nmos
+ gm5_load xgm5.xm5 pmos  gm5_load xgm5.xm6 pmos
+ gm5_controlled_load xgm5.xm7 pmos  gm5_controlled_load xgm5.xm8 pmos
+ cmfb_bp_pair xcore.xcm.xm1 nmos  cmfb_bp_pair xcore.xcm.xm2 nmos
+ cmfb_bp_tail xcore.xcm.xm3 nmos  cmfb_bp_tail xcore.xcm.xm4 nmos
+ cmfb_bp_diode xcore.xcm.xm6 pmos
+ cmfb_lp_pair xcml.xm1 nmos  cmfb_lp_pair xcml.xm2 nmos
+ cmfb_lp_tail xcml.xm3 nmos  cmfb_lp_tail xcml.xm4 nmos
+ cmfb_lp_diode xcml.xm6 pmos
+ buffer_follower xbuf.xm1 nmos  buffer_follower xbuf.xm2 nmos
+ buffer_sink xbuf.xm3 nmos  buffer_sink xbuf.xm4 nmos
+ bias xbias.xm2 nmos  bias xbias.xm3 nmos  bias xbias.xm31 nmos
+ bias xbias.xm33 pmos  bias xbias.xm40 pmos
+ bias xbias.xm41 nmos
+ )

* walk the table, three words an entry
set field = 0
set group = none
set groupworst = 1e9
set groupdevice = none
set worst = 1e9
set worstgroup = none
foreach word $devices
  if $field = 0
    set name = $word
    set field = 1
    continue
  end
  if $field = 1
    set device = $word
    set field = 2
    continue
  end
  set field = 0

  * A device that is not there leaves the sentinel, and the run stops with an
  * error rather than report a group without it.
  let vds = -1e9
  let vdss = -1e9
  let vds = @n.xdut.xf.{$device}.nsg13_lv_{$word}[vds]
  let vdss = @n.xdut.xf.{$device}.nsg13_lv_{$word}[vdss]
  if vds < -1e8 or vdss < -1e8
    echo Error: no operating point for $device ($word)
    quit 1
  end
  let margin = 1000 * (vds - vdss)

  * close the previous group
  strcmp other $name $group
  if $other ne 0
    if $groupworst < 1e8
      echo {$group}_mv = $groupworst
      echo {$group} least at $groupdevice
    end
    set group = $name
    set groupworst = 1e9
  end
  if margin < $groupworst
    set groupworst = "$&margin"
    set groupdevice = $device
  end
  if margin < $worst
    set worst = "$&margin"
    set worstgroup = $name
  end
end
if $groupworst < 1e8
  echo {$group}_mv = $groupworst
  echo {$group} least at $groupdevice
end
echo worst_mv = $worst
echo worst group: $worstgroup
.endc
.end
