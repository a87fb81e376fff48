* cmloop: both common-mode loops by double injection, at codes 0, 15 and the trimmed code

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

vsp sp vss dc 0.3 ac 0.5
vsn sn vss dc 0.3 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd cmfb_bp_y cmfb_bp_x cmfb_lp_y cmfb_lp_x vdd vss biquad_open

* Breaks at the CMFB outputs: y is the CMFB output, x the loads' gate line, and the
* current is injected into the junction between the two sensing sources.
viy_bp cmfb_bp_y jbp dc 0 ac 0
vix_bp jbp cmfb_bp_x dc 0 ac 0
iinj_bp 0 jbp dc 0 ac 0
viy_lp cmfb_lp_y jlp dc 0 ac 0
vix_lp jlp cmfb_lp_x dc 0 ac 0
iinj_lp 0 jlp dc 0 ac 0

* A first guess for the CMFB outputs. Without it the operating point of the opened filter
* fails at slow_cold (singular matrix in the extracted sense chains) and each of the run's
* 22 operating points falls back to a slow transient one.
.nodeset v(cmfb_bp_y)=0.6 v(cmfb_lp_y)=0.6

.include $ROOT/benches/trim_search.inc

.control
set wr_singlescale
set wr_vecnames

* no signal while the loops are probed
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0

if $best >= 0
  foreach c 0 15 $best
    alterparam code = $c
    reset

    * band-pass loop
    alter @vix_bp[acmag] = 1
    ac dec 20 1e3 1e9
    set pv = $curplot
    alter @vix_bp[acmag] = 0
    alter @iinj_bp[acmag] = 1
    ac dec 20 1e3 1e9
    set pc = $curplot
    alter @iinj_bp[acmag] = 0

    * low-pass loop
    alter @vix_lp[acmag] = 1
    ac dec 20 1e3 1e9
    set lv = $curplot
    alter @vix_lp[acmag] = 0
    alter @iinj_lp[acmag] = 1
    ac dec 20 1e3 1e9
    alter @iinj_lp[acmag] = 0

    let vx_bp = {$pv}.v(cmfb_bp_x)
    let vy_bp = {$pv}.v(cmfb_bp_y)
    let ix_bp = {$pc}.i(vix_bp)
    let iy_bp = {$pc}.i(viy_bp)
    let vx_lp = {$lv}.v(cmfb_lp_x)
    let vy_lp = {$lv}.v(cmfb_lp_y)
    let ix_lp = i(vix_lp)
    let iy_lp = i(viy_lp)
    set fn = cmloop_{$c}.dat
    wrdata $fn vx_bp vy_bp ix_bp iy_bp vx_lp vy_lp ix_lp iy_lp
  end
end
.endc
.end
