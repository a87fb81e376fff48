# Layout of biquad_core, drawn by Magic in batch (make layout)

# sizes (um), copied from the cells' schematics, which give the reason for each, so that
# LVS matches; finger widths are per finger, so W = w * nf. L_ is gm_large (Gm1, Gm2),
# S_ is gm_small (Gm3).
array set size {
  L_pair    {w 1    l 0.2 nf 28}
  L_casc    {w 4    l 0.3 nf 14}
  L_tailc   {w 1    l 0.2 nf 28}
  L_tail    {w 8    l 2   nf 28}
  L_load    {w 16   l 2   nf 19}
  L_cmload  {w 8    l 1   nf 9}
  L_rload   {w 11.4 l 46}
  L_rcm     {w 5.4  l 46}
  L_deg     {w 1    l 9.5 n 2}
  S_pair    {w 1    l 0.2 nf 4}
  S_casc    {w 4    l 0.3 nf 2}
  S_tailc   {w 1    l 0.2 nf 4}
  S_tail    {w 8    l 2   nf 4}
  S_load    {w 16   l 2   nf 2}
  S_cmload  {w 8    l 1   nf 2}
  S_rload   {w 1.2  l 46}
  S_rcm     {w 1.2  l 46}
  S_deg     {w 1    l 9.9 n 12}
  cm_pair   {w 2    l 1   nf 2}
  cm_tail3  {w 8    l 2   nf 4}
  cm_tail4  {w 8    l 2   nf 3}
  cm_load   {w 8    l 1   nf 4}
  cm_rload  {w 2.4  l 46}
  cm_rsense {w 0.5  l 46  n 8}
  cm_cap    {w 11.5}
  cap_unit  {w 7}
  switch    {w 1.4  l 0.13 nf 1}
}

# The fixed unit count is read from the nfix of Ca and Cb in spice/biquad_core.spice,
# which LVS compares; both arrays are drawn alike, so both must have the same.
set fp [open [file join [file dirname [info script]] .. spice biquad_core.spice]]
set core_spice [read $fp]
close $fp
foreach inst {xca xcb} {
  if {![regexp "\n$inst \[^\n\]*nfix=(\\d+)" $core_spice - count($inst)]} {
    error "no nfix on $inst in spice/biquad_core.spice"
  }
}
if {$count(xca) != $count(xcb)} { error "Ca and Cb differ in nfix ($count(xca), $count(xcb))" }
dict set size(cap_unit) fixed $count(xca)

# Every rppd and rhigh load is drawn as two series pieces of half its length, which
# keeps the resistor rows at half height; LVS merges the pieces back.
set res_pieces 2

# pitch and spacing
set grid      0.005
set item_gap  0.8
set row_gap   0.4
set rail_w    0.26
set power_w   0.6
set rail_gap  0.24
set spine_w   0.4
set spine_pw  2.0
set spine_gap 0.4
set cap_gap   0.6
set power_nets {vdd vss}

proc snap {v} { return [expr {round($v / $::grid) * $::grid}] }

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
  paint $layer
}

# ---------------------------------------------------------------- net halves

# twins of the inner nets of each transconductor, the load resistors' midpoints
# and the two nodes
set twin_pairs {bpp bpn lpp lpn}
foreach g {g1 g2 g3} {
  foreach {a b} {dn dp sp sn ta tb lbp lbn lcp lcn rbp rbn rcp rcn} {
    lappend twin_pairs ${g}_$a ${g}_$b
  }
}
foreach {a b} $twin_pairs {
  set twin($a) $b
  set twin($b) $a
  set side($a) left
  set side($b) right
}

# the other half's name of a differential net, or "" for a shared one
proc mirror {net} {
  if {[info exists ::twin($net)]} { return $::twin($net) }
  if {[regexp {^cm_rp_(\d+)$} $net - k]} { return cm_rn_$k }
  if {[regexp {^cm_rn_(\d+)$} $net - k]} { return cm_rp_$k }
  if {[regexp {^(g\d)_sm(\d+)$} $net - g k]} {
    set n [expr {$g eq "g3" ? [dict get $::size(S_deg) n] : [dict get $::size(L_deg) n]}]
    if {2 * $k != $n} { return ${g}_sm[expr {$n - $k}] }
  }
  return ""
}

proc net_side {net} {
  if {[info exists ::side($net)]} { return $::side($net) }
  if {[regexp {^cm_rp_} $net]} { return left }
  if {[regexp {^cm_rn_} $net]} { return right }
  if {[regexp {^(g\d)_sm(\d+)$} $net - g k] && [mirror $net] ne ""} {
    set n [expr {$g eq "g3" ? [dict get $::size(S_deg) n] : [dict get $::size(L_deg) n]}]
    return [expr {2 * $k < $n ? "left" : "right"}]
  }
  return both
}

# sort key that gives both halves of a pair the same place
proc pair_key {net} {
  if {[net_side $net] eq "right"} { return [mirror $net] }
  return $net
}

proc rail_width {net} {
  if {[lsearch -exact $::power_nets $net] >= 0} { return $::power_w }
  return $::rail_w
}

# ---------------------------------------------------------------- devices

# device cells, made once for each parameter set
proc dev_cell {kind params} {
  set key "$kind $params"
  if {[info exists ::cellof($key)]} { return $::cellof($key) }
  box values 0 0 0 0
  set inst tmp[incr ::tmpcount]
  eval magic::gencell sg13g2::$kind $inst $params
  set cell [instance list celldef $inst]
  select cell $inst
  delete
  load $cell
  select top cell
  set bb [box values]
  set labels {}
  if {[string match sg13_lv_* $kind]} {
    set nf [dict get $params nf]
    if {$nf == 1} {
      set names {D S G}
    } else {
      set names {D0 G0 G1}
    }
  } elseif {$kind eq "cap_cmim"} {
    set names {}
  } else {
    set names {R1 R2}
  }
  foreach n $names {
    findlabel $n
    set b [box values]
    lappend labels $n [list [lindex $b 0] [lindex $b 1]]
  }
  load biquad_core
  set ::cellof($key) $cell
  set ::cellbb($cell) $bb
  set ::celllab($cell) $labels
  return $cell
}

proc place_cell {cell x y} {
  box values [snap $x] [snap $y] [snap $x] [snap $y]
  getcell $cell
  # getcell aligns a cell's boundary layer, not its extent; a transistor with
  # a guard ring reaches past its boundary, so it is placed again
  set got [select bbox]
  set dx [expr {$x - [lindex $got 0]}]
  set dy [expr {$y - [lindex $got 1]}]
  if {abs($dx) > 0.001 || abs($dy) > 0.001} {
    delete
    box values [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]] [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]]
    getcell $cell
  }
  set bb $::cellbb($cell)
  return [list [expr {$x - [lindex $bb 0]}] [expr {$y - [lindex $bb 1]}]]
}

proc cell_size {cell} {
  set bb $::cellbb($cell)
  return [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
}

proc mos_params {spec top} {
  set p [list w [dict get $spec w] l [dict get $spec l] nf [dict get $spec nf] m 1 \
    guard 0 viasrc 0 viadrn 0 viagate 0 full_metal 1]
  if {$top} { lappend p topc 1 botc 0 } else { lappend p topc 0 botc 1 }
  return $p
}

proc res_cell {kind w l} {
  return [dev_cell $kind [list w $w l $l m 1 nx 1 guard 0 bar 0 vias 0]]
}

# row items
#   mos KIND SPEC D G S        (KIND nmos or pmos)
#   res KIND W L TOP BOTTOM    (KIND rppd or rhigh)
#   cap W TOPPLATE BOTTOMPLATE (cap_cmim, both plates leave downwards)
#   tap NET
#   gap W                      (room that keeps a row symmetric)
# The capacitor item keeps 5 um under its plate for the top plate's tap, which
# must leave the MIM on TopMetal1 before it can come down.
set cap_tap_room 5.0

proc item_size {item top} {
  switch [lindex $item 0] {
    mos {
      lassign $item - kind spec
      return [cell_size [dev_cell sg13_lv_$kind [mos_params $::size($spec) $top]]]
    }
    res {
      lassign $item - kind w l
      return [cell_size [res_cell $kind $w $l]]
    }
    cap {
      set cw [lindex [cell_size [dev_cell cap_cmim [list w [lindex $item 1] l [lindex $item 1] nx 1 ny 1]]] 0]
      return [list $cw [expr {$cw + $::cap_tap_room}]]
    }
    tap { return {1.0 0} }
    gap { return [list [lindex $item 1] 0] }
  }
}

# nets and directions of an item's terminals
proc row_terms {item top} {
  set sd [expr {$top ? "down" : "up"}]
  set g  [expr {$top ? "up" : "down"}]
  switch [lindex $item 0] {
    mos {
      lassign $item - kind spec d gn s
      set n [dict get $::size($spec) nf]
      set t {}
      for {set k 0} {$k <= $n} {incr k} {
        lappend t [list [expr {($::flip ? $n - $k : $k) % 2 ? $s : $d}] $sd]
      }
      lappend t [list $gn $g]
      return $t
    }
    res {
      lassign $item - kind w l tn bn
      return [list [list $tn up] [list $bn down]]
    }
    cap {
      lassign $item - w tn bn
      return [list [list $tn down] [list $bn down]]
    }
    tap { return [list [list [lindex $item 1] $sd]] }
    gap { return {} }
  }
}

# Resistor chains join their pieces with a Metal1 strap over the heads, so their
# midpoints need no rail.
proc strap_net {net} {
  return [regexp {^cm_r[pn]_\d+$|_r[bc][pn]$|^cm_rl$|^g\d_sm\d+$} $net]
}

proc m1_drop {x yfrom net dir} {
  lappend ::drops [list $x $yfrom $net $dir m1]
}

# one item with its lower left at (x, y); terminals go to ::drops
proc draw_item {item top x y h} {
  switch [lindex $item 0] {
    mos {
      lassign $item - kind spec d gn s
      set p [mos_params $::size($spec) $top]
      set cell [dev_cell sg13_lv_$kind $p]
      set bb $::cellbb($cell)
      set yy [expr {$top ? $y + $h - ([lindex $bb 3] - [lindex $bb 1]) : $y}]
      lassign [place_cell $cell $x $yy] ox oy
      set n [dict get $::size($spec) nf]
      set w [dict get $::size($spec) w]
      set l [dict get $::size($spec) l]
      set lab $::celllab($cell)
      if {$n == 1} {
        set x0 [lindex [dict get $lab D] 0]
        set p  [expr {[lindex [dict get $lab S] 0] - $x0}]
        set yc [lindex [dict get $lab D] 1]
        set gx [list [lindex [dict get $lab G] 0]]
        set gy [lindex [dict get $lab G] 1]
      } else {
        set g0 [dict get $lab G0]
        set p  [expr {[lindex [dict get $lab G1] 0] - [lindex $g0 0]}]
        set x0 [expr {[lindex $g0 0] - $p / 2.0}]
        set yc [lindex [dict get $lab D0] 1]
        set gy [lindex $g0 1]
        set gx {}
        for {set k 0} {$k < $n} {incr k} { lappend gx [expr {[lindex $g0 0] + $k * $p}] }
      }
      set half [expr {$w / 2.0 - 0.07}]
      for {set k 0} {$k <= $n} {incr k} {
        set sx [expr {$ox + $x0 + $k * $p}]
        set net [expr {($::flip ? $n - $k : $k) % 2 ? $s : $d}]
        if {$top} {
          m1_drop $sx [expr {$oy + $yc + $half}] $net down
        } else {
          m1_drop $sx [expr {$oy + $yc - $half}] $net up
        }
      }
      # gate strap over the poly contacts
      set pw [expr {$l >= 0.3 ? $l - 0.04 : 0.26}]
      set gyy [expr {$oy + $gy}]
      rect metal1 [expr {$ox + [lindex $gx 0] - $pw / 2}] [expr {$gyy - 0.08}] \
        [expr {$ox + [lindex $gx end] + $pw / 2}] [expr {$gyy + 0.08}]
      set mid [lindex $gx [expr {[llength $gx] / 2}]]
      if {[llength $gx] % 2 == 0 && [llength $gx] > 1} {
        set mid [expr {([lindex $gx [expr {[llength $gx] / 2 - 1}]] + $mid) / 2.0}]
      }
      if {$top} {
        m1_drop [expr {$ox + $mid}] [expr {$gyy - 0.08}] $gn up
      } else {
        m1_drop [expr {$ox + $mid}] [expr {$gyy + 0.08}] $gn down
      }
    }
    res {
      lassign $item - kind w l tn bn
      set cell [res_cell $kind $w $l]
      set rh [lindex [cell_size $cell] 1]
      if {$top} { set y [expr {$y + $h - $rh}] }
      lassign [place_cell $cell $x $y] ox oy
      set lab $::celllab($cell)
      set t [dict get $lab R1]
      set b [dict get $lab R2]
      set tx [expr {$ox + [lindex $t 0]}]
      set ty [expr {$oy + [lindex $t 1]}]
      set bx [expr {$ox + [lindex $b 0]}]
      set by [expr {$oy + [lindex $b 1]}]
      if {[strap_net $tn]} {
        lappend ::straps($tn) [list $tx $ty up]
      } else {
        m1_drop $tx [expr {$ty - 0.1}] $tn up
      }
      if {[strap_net $bn]} {
        lappend ::straps($bn) [list $bx $by down]
      } else {
        m1_drop $bx [expr {$by + 0.1}] $bn down
      }
    }
    cap {
      lassign $item - u tn bn
      set cell [dev_cell cap_cmim [list w $u l $u nx 1 ny 1]]
      set cw [lindex [cell_size $cell] 0]
      set cy [expr {$y + $::cap_tap_room}]
      # offsets from the item's left edge, mirrored on the right-hand half
      set ix [list apply {{x cw flip off} { expr {$flip ? $x + $cw - $off : $x + $off} }} $x $cw $::flip]
      lassign [place_cell $cell $x $cy] ox oy
      if {$::flip} { sideways }
      # bottom plate through the rim, down on Metal4 to a Metal3 drop
      set bx [{*}$ix 2.9]
      set yb [expr {$cy - 1.3}]
      rect via4 [expr {$bx - 0.15}] [expr {$cy + 0.15}] [expr {$bx + 0.15}] [expr {$cy + 0.45}]
      rect metal4 [expr {$bx - 0.2}] $yb [expr {$bx + 0.2}] [expr {$cy + 0.45}]
      rect via3 [expr {$bx - 0.15}] $yb [expr {$bx + 0.15}] [expr {$yb + 0.3}]
      lappend ::drops [list $bx [expr {$yb + 0.15}] $bn down m3]
      # top plate on TopMetal1, tapped under the plate
      set tx [{*}$ix 1.62]
      set ys [expr {$y + 0.8}]
      set a [{*}$ix 0.8]
      set b [{*}$ix [expr {$cw - 0.8}]]
      rect metal6 [expr {min($a, $b)}] [expr {$cy + 0.8}] [expr {max($a, $b)}] [expr {$cy + $cw - 0.8}]
      rect metal6 [expr {$tx - 0.82}] [expr {$ys - 0.82}] [expr {$tx + 0.82}] [expr {$cy + 1.6}]
      rect via5 [expr {$tx - 0.5}] [expr {$ys - 0.5}] [expr {$tx + 0.5}] [expr {$ys + 0.5}]
      rect via4 [expr {$tx - 0.15}] [expr {$ys - 0.15}] [expr {$tx + 0.15}] [expr {$ys + 0.15}]
      rect via3 [expr {$tx - 0.15}] [expr {$ys - 0.15}] [expr {$tx + 0.15}] [expr {$ys + 0.15}]
      rect metal4 [expr {$tx - 0.3}] [expr {$ys - 0.3}] [expr {$tx + 0.3}] [expr {$ys + 0.3}]
      lappend ::drops [list $tx $ys $tn down m3]
    }
    tap {
      set net [lindex $item 1]
      set xc [expr {$x + 0.5}]
      set y1 [expr {$y + 0.2}]
      set y2 [expr {$y + $h - 0.2}]
      if {$net eq "vdd"} {
        rect nsd [expr {$xc - 0.5}] $y1 [expr {$xc + 0.5}] $y2
        rect nsc [expr {$xc - 0.08}] [expr {$y1 + 0.1}] [expr {$xc + 0.08}] [expr {$y2 - 0.1}]
      } else {
        rect psd [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] $y2
        rect psc [expr {$xc - 0.08}] [expr {$y1 + 0.07}] [expr {$xc + 0.08}] [expr {$y2 - 0.07}]
      }
      rect metal1 [expr {$xc - 0.13}] [expr {$y1 + 0.02}] [expr {$xc + 0.13}] [expr {$y2 - 0.02}]
      if {$top} {
        m1_drop $xc [expr {$y1 + 0.1}] $net down
      } else {
        m1_drop $xc [expr {$y2 - 0.1}] $net up
      }
    }
  }
}

# ---------------------------------------------------------------- rows

proc mos {kind spec d g s} { return [list mos $kind $spec $d $g $s] }

# nets of one half of a transconductor: pair gate, output, pair drain, source, tail,
# load sources and the load resistors' midpoints
proc gm_half {g half} {
  set p [expr {$half eq "p"}]
  switch $g {
    g1 { set in [expr {$p ? "bpp" : "bpn"}]; set out [expr {$p ? "lpn" : "lpp"}] }
    g2 { set in [expr {$p ? "lpp" : "lpn"}]; set out [expr {$p ? "bpp" : "bpn"}] }
    g3 { set in [expr {$p ? "bpp" : "bpn"}]; set out [expr {$p ? "bpp" : "bpn"}] }
  }
  set r [dict create in $in out $out]
  foreach {key a b} {d dn dp s sp sn t ta tb lb lbp lbn lc lcp lcn rb rbp rbn rc rcp rcn} {
    dict set r $key ${g}_[expr {$p ? $a : $b}]
  }
  return $r
}
proc nn {g half key} { return [dict get [gm_half $g $half] $key] }

proc split_fingers {spec parts} {
  set n [dict get $::size($spec) nf]
  set out {}
  for {set i 0} {$i < $parts} {incr i} {
    lappend out [expr {($n * ($i + 1)) / $parts - ($n * $i) / $parts}]
  }
  return $out
}

# pair halves of each side, and gm_large's fixed load in two with a well tie
# between, for LU.a
foreach c {L S} {
  lassign [split_fingers ${c}_pair 2] n1 n2
  set size(${c}_pair_a) [dict replace $size(${c}_pair) nf $n1]
  set size(${c}_pair_b) [dict replace $size(${c}_pair) nf $n2]
}
lassign [split_fingers L_load 2] n2 n1
set size(L_load_a) [dict replace $size(L_load) nf $n1]
set size(L_load_b) [dict replace $size(L_load) nf $n2]

# degeneration strips of one cell in a row, a dummy at each end; the chain runs
# sp -> sn, odd strips entering at the bottom, so strip k mirrors strip n+1-k
proc deg_strips {g c} {
  set deg $::size(${c}_deg)
  set n [dict get $deg n]
  set out [list [list res rppd [dict get $deg w] [dict get $deg l] vss vss]]
  for {set k 1} {$k <= $n} {incr k} {
    set a [expr {$k == 1 ? "${g}_sp" : "${g}_sm[expr {$k - 1}]"}]
    set b [expr {$k == $n ? "${g}_sn" : "${g}_sm$k"}]
    if {$k % 2} { set bot $a; set tp $b } else { set tp $a; set bot $b }
    lappend out [list res rppd [dict get $deg w] [dict get $deg l] $tp $bot]
  }
  lappend out [lindex $out 0]
  return $out
}

# A load resistor from vdd to NET in series pieces: both ends at the bottom, the
# midpoint MID at the top. The right-hand half comes out reversed.
proc load_pieces {spec net mid kind half} {
  set w [dict get $::size($spec) w]
  set l [expr {[dict get $::size($spec) l] / double($::res_pieces)}]
  set out [list [list res $kind $w $l $mid vdd] [list res $kind $w $l $mid $net]]
  if {$half eq "n"} { set out [lreverse $out] }
  return $out
}

# The CMFB's sensing string from a node to vs, in pieces of half a strip; an even
# count puts both ends at the bottom.
proc rsense {half} {
  set s $::size(cm_rsense)
  set n [expr {[dict get $s n] * $::res_pieces}]
  set l [expr {[dict get $s l] / double($::res_pieces)}]
  set in [expr {$half eq "p" ? "bpp" : "bpn"}]
  set out [list]
  for {set k 1} {$k <= $n} {incr k} {
    set a [expr {$k == 1 ? $in : "cm_r${half}_[expr {$k - 1}]"}]
    set b [expr {$k == $n ? "vs" : "cm_r${half}_$k"}]
    if {$k % 2} { set bot $a; set tp $b } else { set tp $a; set bot $b }
    lappend out [list res rhigh [dict get $s w] $l $tp $bot]
  }
  if {$half eq "n"} { set out [lreverse $out] }
  return $out
}

proc pair_dev {g c half part} {
  return [mos nmos ${c}_pair_$part [nn $g $half d] [nn $g $half in] [nn $g $half s]]
}

# Rows of one gm_large, bottom up. The pair is a cross-coupled quad over two rows,
# so it is common-centroid and its halves are still mirror images.
proc large_rows {g} {
  set rows {}
  lappend rows [list tail 0 [concat [list \
    {tap vss} [mos nmos L_tail [nn $g p t] vbn vss] {tap vss}] [deg_strips $g L] [list \
    {tap vss} [mos nmos L_tail [nn $g n t] vbn vss] {tap vss}]]]
  lappend rows [list tailc 1 [list \
    {tap vss} [mos nmos L_tailc [nn $g p s] vbnc [nn $g p t]] {tap vss} \
    [mos nmos L_tailc [nn $g n s] vbnc [nn $g n t]] {tap vss}]]
  lappend rows [list pair_a 0 [list {tap vss} [pair_dev $g L p a] [pair_dev $g L n a] {tap vss}]]
  lappend rows [list pair_b 1 [list {tap vss} [pair_dev $g L n b] [pair_dev $g L p b] {tap vss}]]
  lappend rows [list casc 1 [list \
    {tap vss} [mos nmos L_casc [nn $g p out] vcasn [nn $g p d]] {tap vss} \
    [mos nmos L_casc [nn $g n out] vcasn [nn $g n d]] {tap vss}]]
  set cm [expr {$g eq "g1" ? "cmfb_lp" : "cmfb_in"}]
  lappend rows [list pmos 0 [list \
    {tap vdd} [mos pmos L_load_a [nn $g p out] vbp [nn $g p lb]] {tap vdd} \
    [mos pmos L_load_b [nn $g p out] vbp [nn $g p lb]] [mos pmos L_cmload [nn $g p out] $cm [nn $g p lc]] {tap vdd} \
    [mos pmos L_cmload [nn $g n out] $cm [nn $g n lc]] [mos pmos L_load_b [nn $g n out] vbp [nn $g n lb]] {tap vdd} \
    [mos pmos L_load_a [nn $g n out] vbp [nn $g n lb]] {tap vdd}]]
  lappend rows [list rload 0 [concat \
    [load_pieces L_rload [nn $g p lb] [nn $g p rb] rppd p] [load_pieces L_rcm [nn $g p lc] [nn $g p rc] rppd p] \
    [load_pieces L_rcm [nn $g n lc] [nn $g n rc] rppd n] [load_pieces L_rload [nn $g n lb] [nn $g n rb] rppd n]]]
  return $rows
}

# the same rows turned upside down, for Gm1 under the block's middle
proc flip_rows {rows} {
  set out {}
  foreach row [lreverse $rows] {
    lassign $row name top items
    set flipped {}
    foreach it $items {
      if {[lindex $it 0] eq "res"} {
        lassign $it - kind w l tn bn
        set it [list res $kind $w $l $bn $tn]
      }
      lappend flipped $it
    }
    lappend out [list $name [expr {!$top}] $flipped]
  }
  return $out
}

# Gm3 with the band-pass CMFB, whose pair and tails sit between the cascodes
proc small_rows {} {
  set g g3
  set rows {}
  lappend rows [list tail 0 [concat [list \
    {tap vss} [mos nmos S_tail [nn $g p t] vbn vss] {tap vss}] [deg_strips $g S] [list \
    {tap vss} [mos nmos S_tail [nn $g n t] vbn vss] {tap vss}]]]
  lappend rows [list tailc 1 [list \
    {tap vss} [mos nmos S_tailc [nn $g p s] vbnc [nn $g p t]] {tap vss} \
    [mos nmos S_tailc [nn $g n s] vbnc [nn $g n t]] {tap vss}]]
  lappend rows [list pair_a 0 [list {tap vss} [pair_dev $g S p a] [pair_dev $g S n a] {tap vss}]]
  lappend rows [list pair_b 1 [list {tap vss} [pair_dev $g S n b] [pair_dev $g S p b] {tap vss}]]
  # the CMFB's tails differ by a finger, so the shorter one gets the difference as room
  set tail3 [mos nmos cm_tail3 cm_sa vbn vss]
  set tail4 [mos nmos cm_tail4 cm_sa vbn vss]
  set room [expr {[lindex [item_size $tail3 1] 0] - [lindex [item_size $tail4 1] 0] - $::item_gap}]
  lappend rows [list casc 1 [list \
    {tap vss} [mos nmos S_casc [nn $g p out] vcasn [nn $g p d]] {tap vss} \
    $tail3 [mos nmos cm_pair vdd vs cm_sa] [mos nmos cm_pair cmfb_out vcm cm_sa] \
    $tail4 [list gap $room] {tap vss} \
    [mos nmos S_casc [nn $g n out] vcasn [nn $g n d]] {tap vss}]]
  lappend rows [list pmos 0 [list \
    {tap vdd} [mos pmos S_load [nn $g p out] vbp [nn $g p lb]] [mos pmos S_cmload [nn $g p out] cmfb_in [nn $g p lc]] \
    {tap vdd} [mos pmos cm_load cmfb_out cmfb_out cm_lb] {tap vdd} \
    [mos pmos S_cmload [nn $g n out] cmfb_in [nn $g n lc]] [mos pmos S_load [nn $g n out] vbp [nn $g n lb]] {tap vdd}]]
  set cap [list cap [dict get $::size(cm_cap) w]]
  lappend rows [list rload 0 [concat \
    [list [concat $cap bpp vs]] [rsense p] \
    [load_pieces S_rload [nn $g p lb] [nn $g p rb] rppd p] [load_pieces S_rcm [nn $g p lc] [nn $g p rc] rppd p] \
    [load_pieces cm_rload cm_lb cm_rl rppd p] \
    [load_pieces S_rcm [nn $g n lc] [nn $g n rc] rppd n] [load_pieces S_rload [nn $g n lb] [nn $g n rb] rppd n] \
    [rsense n] [list [concat $cap bpn vs]]]]
  return $rows
}

# Stack, bottom up: Cb, Gm1, Gm3 with the CMFB, Gm2, Ca. Gm1 is Gm2 upside down,
# so each sees its own capacitor array on one side and Gm3's group on the other.
set rows {}
set rowgroup {}
foreach {g part} [list g1 [flip_rows [large_rows g1]] g3 [small_rows] g2 [large_rows g2]] {
  foreach row $part {
    lappend rows $row
    lappend rowgroup $g
  }
}

# ---------------------------------------------------------------- capacitor arrays

set unit [dict get $size(cap_unit) w]
set nfix [dict get $size(cap_unit) fixed]
set nunits [expr {$nfix + 15}]

# Each array holds both halves in columns: from the middle outwards the left side
# runs p n n p p n n p and the right side is its mirror image with p and n swapped,
# so both halves have their centroid on the axis.
set col_pattern {p n n p p n n p}
set ncols [llength $col_pattern]
set nrows [expr {($nunits + $ncols - 1) / $ncols}]

# bank units spread over the slots of one half: walk the slots with a stride coprime
# to their count, and hand out the units of bit 3, 2, 1, 0 and then the fixed part
proc spread {nslots nfix} {
  set stride [expr {int($nslots * 0.618)}]
  while {1} {
    set a $nslots; set b $stride
    while {$b} { set t [expr {$a % $b}]; set a $b; set b $t }
    if {$a == 1} break
    incr stride
  }
  set kinds {}
  foreach {first n} {7 8 3 4 1 2 0 1} {
    for {set i 0} {$i < $n} {incr i} { lappend kinds [expr {$first + $i}] }
  }
  for {set i 0} {$i < $nfix} {incr i} { lappend kinds f }
  set slot [lrepeat $nslots {}]
  for {set i 0} {$i < [llength $kinds]} {incr i} {
    lset slot [expr {($i * $stride) % $nslots}] [lindex $kinds $i]
  }
  return $slot
}
set slot_kinds [spread [expr {$ncols * $nrows}] $nfix]

# trim line of a bank unit: unit 0 is bit 0, units 1-2 bit 1, 3-6 bit 2, 7-14 bit 3
proc unit_bit {unit} {
  return [expr {$unit == 0 ? 0 : $unit <= 2 ? 1 : $unit <= 6 ? 2 : 3}]
}

# Unit cell, in um from the capacitor's lower left corner on the left side: the
# switch sits under the capacitor's own bottom plate, and every column carries
# the same Metal3 tracks (trim0 to trim3, then vss) under all of its units.
set switch_at {1.55 2.4}
set track_x   {2.9 3.7 4.5 5.3 6.1}
set track_nets {trim0 trim1 trim2 trim3 vss}

# ---------------------------------------------------------------- placement

load biquad_core -silent
box values 0 0 0 0

# row sizes and x positions, centred on x = 0
set nrow [llength $rows]
set rows_half 0
for {set r 0} {$r < $nrow} {incr r} {
  lassign [lindex $rows $r] name top items
  set widths {}
  set hmax 0
  foreach it $items {
    lassign [item_size $it $top] w h
    lappend widths $w
    if {$h > $hmax} { set hmax $h }
  }
  set total [expr {[::tcl::mathop::+ {*}$widths] + $item_gap * ([llength $items] - 1)}]
  set xs {}
  set x [expr {-$total / 2.0}]
  set flips {}
  foreach w $widths {
    lappend xs $x
    lappend flips [expr {$x + $w / 2.0 > 0}]
    set x [expr {$x + $w + $item_gap}]
  }
  set rowx($r) $xs
  set rowflip($r) $flips
  set rowh($r) $hmax
  set rowhalf($r) [expr {$total / 2.0}]
  set rows_half [expr {max($rows_half, $total / 2.0)}]
}

# capacitor columns: left-side x of each column's lower left corner, its half, and
# whether it is drawn mirrored on the right
set cap_cell [dev_cell cap_cmim [list w $unit l $unit nx 1 ny 1]]
set cap_w [lindex [cell_size $cap_cell] 0]
set cap_p [expr {$cap_w + $cap_gap}]
# the middle of each array is kept free for the shared nets' spines
set cap_mid 15.2
set columns {}
for {set k 0} {$k < $ncols} {incr k} {
  set x0 [expr {-$cap_mid - ($k + 1) * $cap_p + $cap_gap}]
  set half [lindex $col_pattern $k]
  lappend columns [list $x0 $half 0]
  lappend columns [list $x0 [expr {$half eq "p" ? "n" : "p"}] 1]
}
set cap_half [expr {$cap_mid + $ncols * $cap_p}]

# The p half's columns in x order index its slots; the n half uses the mirror image
# of each p column, so both halves see the same bits in the same places.
set pcols {}
foreach col $columns {
  lassign $col x0 half right
  if {$half eq "p"} { lappend pcols [list [expr {$right ? -$x0 : $x0}] $x0 $right] }
}
set pcols [lsort -real -index 0 $pcols]

# channel nets from the terminal lists, with the halves of the block that their
# terminals lie in (L, R, or C on the axis); channel c lies above row c
proc add_net {c part net half} {
  if {![info exists ::chan($c,$part)]} { set ::chan($c,$part) {} }
  if {[lsearch -exact $::chan($c,$part) $net] < 0} { lappend ::chan($c,$part) $net }
  if {![info exists ::halves($c,$part,$net)]} { set ::halves($c,$part,$net) {} }
  if {[lsearch -exact $::halves($c,$part,$net) $half] < 0} { lappend ::halves($c,$part,$net) $half }
}
for {set r 0} {$r < $nrow} {incr r} {
  lassign [lindex $rows $r] name top items
  foreach it $items flip $rowflip($r) x $rowx($r) {
    set mid [expr {$x + [lindex [item_size $it $top] 0] / 2.0}]
    set half [expr {$mid < -0.01 ? "L" : $mid > 0.01 ? "R" : "C"}]
    foreach t [row_terms $it $top] {
      lassign $t net dir
      if {[strap_net $net]} continue
      if {$dir eq "up"} { add_net $r lo $net $half } else { add_net [expr {$r - 1}] hi $net $half }
    }
  }
}
# the arrays come down (Ca) and up (Cb) on Metal3 into the outer channels, the
# nodes from columns in both halves
set top_chan [expr {$nrow - 1}]
foreach half {L R} {
  foreach net {bpp bpn} { add_net $top_chan hi $net $half }
  foreach net {lpp lpn} { add_net -1 lo $net $half }
}
foreach net $track_nets {
  add_net $top_chan hi $net C
  add_net -1 lo $net C
}

# a vss shield between the channels' halves where two groups meet
set shields {}
for {set r 0} {$r < $nrow - 1} {incr r} {
  if {[lindex $rowgroup $r] ne [lindex $rowgroup [expr {$r + 1}]]} {
    lappend shields $r
  }
}

# Drops from the row below and from the row above must not overlap in y, so only
# one net (vss where it can) may take a rail that both rows reach; any other net
# that both reach gets a rail of each. A pair whose rails lie in different halves
# of a channel gets a whole track each as a bridge between its two spines: the P
# nets' bridges under the shared rail, the N nets' at the mirror places above.
set nodes {bpp bpn lpp lpn}
foreach key [array names chan *,lo] {
  set c [lindex [split $key ,] 0]
  if {[lsearch -exact $shields $c] >= 0 || ![info exists chan($c,hi)]} continue
  set both {}
  foreach net $chan($c,lo) {
    if {[lsearch -exact $chan($c,hi) $net] >= 0 && [mirror $net] eq ""} { lappend both $net }
  }
  set mid [expr {[lsearch -exact $both vss] >= 0 ? "vss" : [lindex $both 0]}]
  if {$mid ne ""} {
    set halves($c,mid,$mid) C
    set chan($c,mid) [list $mid]
    foreach part {lo hi} {
      set chan($c,$part) [lsearch -all -inline -not -exact $chan($c,$part) $mid]
    }
  }
  set bridges {}
  foreach net [concat $chan($c,lo) $chan($c,hi)] {
    if {[net_side $net] ne "left" || [lsearch -exact $nodes $net] >= 0 || [lsearch -exact $bridges $net] >= 0} continue
    set t [mirror $net]
    set inside 0
    set all {}
    foreach part {lo hi} {
      set h {}
      foreach n [list $net $t] {
        if {[lsearch -exact $chan($c,$part) $n] >= 0} {
          set hn $halves($c,$part,$n)
          if {$n eq $t} { set hn [string map {L R R L} $hn] }
          set h [concat $h $hn]
        }
      }
      set h [lsort -unique $h]
      if {[llength $h] > 1} { set inside 1 }
      set all [lsort -unique [concat $all $h]]
    }
    if {!$inside && [llength $all] > 1} { lappend bridges $net }
  }
  if {[llength $bridges]} {
    set chan($c,blo) $bridges
    set chan($c,bhi) [lreverse [lmap net $bridges {mirror $net}]]
  }
}

# Tracks of one part of a channel. A net in one half and its twin in the other
# share a track, the P net on the left and the N net at its mirror image on the
# right. A pair that reaches both halves (the cross-coupled pairs' drains and
# sources) gets two whole tracks, the P net's below the N net's, nested round the
# shared nets, so that each sees the other's neighbours mirrored in y.
proc make_tracks {c part} {
  set nets $::chan($c,$part)
  set cross {}
  set split {}
  set shared {}
  set done {}
  foreach net $nets {
    if {[lsearch -exact $done $net] >= 0} continue
    lappend done $net
    set t [mirror $net]
    set h $::halves($c,$part,$net)
    if {$t eq ""} {
      lappend shared $net
      continue
    }
    set th {}
    if {[lsearch -exact $nets $t] >= 0} {
      set th $::halves($c,$part,$t)
      lappend done $t
    }
    if {$h eq "L" && $th eq "R"} {
      lappend split [list [list $net L] [list $t R]]
    } elseif {$h eq "R" && $th eq "L"} {
      lappend split [list [list $t L] [list $net R]]
    } else {
      set p [expr {[net_side $net] eq "left" ? $net : $t}]
      lappend cross $p
    }
  }
  # wide power rails go in the middle of the shared ones
  set power {}
  set signal {}
  foreach net $shared {
    if {[lsearch -exact $::power_nets $net] >= 0} { lappend power $net } else { lappend signal $net }
  }
  # A pair's whole tracks run the channel's width with the P track on one side of
  # the shared rails and the N track on the other, so each would run along a
  # different shared net: vss rails part them from the shared ones.
  set guard [expr {[llength $cross] && [llength [lsearch -all -inline -not -exact $shared vss]]}]
  if {$guard} { set power [lsearch -all -inline -not -exact $power vss] }
  set half [expr {([llength $signal] + 1) / 2}]
  set middle $split
  foreach net [concat [lrange $signal 0 [expr {$half - 1}]] $power [lrange $signal $half end]] {
    lappend middle [list [list $net F]]
  }
  if {$guard} {
    set middle [concat [list [list [list vss F ${part}_shield_below]]] $middle \
      [list [list [list vss F ${part}_shield_above]]]]
  }
  set below {}
  set above {}
  foreach net $cross {
    if {[lsearch -exact $nets $net] >= 0} { lappend below [list [list $net F]] }
    set t [mirror $net]
    if {[lsearch -exact $nets $t] >= 0} { set above [concat [list [list [list $t F]]] $above] }
  }
  return [concat $below $middle $above]
}

# shield rails: a whole group boundary's, or a pair's guard in a channel part
proc shield_part {part} {
  return [string match *shield* $part]
}

# rails: y and half (L, R, or F for a whole track) of each (channel, part, net),
# bottom up; a track entry may name a part of its own (the guards' shields)
set y 0
for {set c -1} {$c < $nrow} {incr c} {
  if {$c >= 0} {
    set rowy($c) $y
    set y [expr {$y + $rowh($c) + $row_gap}]
  }
  set parts {lo blo mid bhi hi}
  if {[lsearch -exact $shields $c] >= 0} {
    set chan($c,shield) {vss}
    set halves($c,shield,vss) C
    set parts {lo shield hi}
  }
  foreach part $parts {
    if {![info exists chan($c,$part)] || [llength $chan($c,$part)] == 0} continue
    if {$part eq "blo" || $part eq "bhi"} {
      set tracks [lmap net $chan($c,$part) {list [list $net F]}]
    } else {
      set tracks [make_tracks $c $part]
    }
    # The upper row's first nets lie nearest to it, as the lower row's do, so
    # Gm1's channels come out as Gm2's upside down.
    if {$part eq "hi"} { set tracks [lreverse $tracks] }
    foreach track $tracks {
      set w 0
      foreach e $track { set w [expr {max($w, [rail_width [lindex $e 0]])}] }
      foreach e $track {
        lassign $e net half own
        set at [expr {$own eq "" ? $part : $own}]
        set raily($c,$at,$net) [expr {$y + $w / 2.0}]
        set railside($c,$at,$net) $half
        lappend railsof($net) [list $c $at]
      }
      set y [expr {$y + $w + $rail_gap}]
    }
  }
  set y [expr {$y - $rail_gap + $row_gap}]
}
set top_y $y

# devices
set drops {}
for {set r 0} {$r < $nrow} {incr r} {
  lassign [lindex $rows $r] name top items
  foreach it $items x $rowx($r) flip $rowflip($r) {
    draw_item $it $top $x $rowy($r) $rowh($r)
  }
  # well over the PMOS row
  if {$name eq "pmos"} {
    rect nwell [expr {-$rowhalf($r) - 1.0}] [expr {$rowy($r) - 1.0}] \
      [expr {$rowhalf($r) + 1.0}] [expr {$rowy($r) + $rowh($r) + 1.0}]
  }
}
set flip 0

# straps over the heads of each resistor chain's neighbouring pieces
foreach net [array names straps] {
  set xs {}
  lassign [lindex $straps($net) 0] - y dir
  foreach pt $straps($net) {
    lassign $pt x yy d
    if {abs($yy - $y) > 0.01 || $d ne $dir} { error "the pieces joined by $net do not line up" }
    lappend xs $x
  }
  if {[llength $xs] < 2} { error "$net joins one piece only" }
  set y1 [expr {$dir eq "up" ? $y - 0.08 : $y - 0.18}]
  rect metal1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.13}] $y1 \
    [expr {[::tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y1 + 0.26}]
}

# ---------------------------------------------------------------- capacitor arrays

# Both arrays are drawn from one description on the left side: flip mirrors a
# shape to the right-hand half, yflip mirrors Cb under the block about yaxis.
set yflip 0
set yaxis 0
proc fx {x} { return [expr {$::flip ? -$x : $x}] }
proc fy {y} { return [expr {$::yflip ? 2 * $::yaxis - $y : $y}] }
proc frect {layer x1 y1 x2 y2} {
  set a [fx $x1]
  set b [fx $x2]
  set c [fy $y1]
  set d [fy $y2]
  rect $layer [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}
proc place_mirrored {cell x y} {
  lassign [cell_size $cell] w h
  set px [expr {$::flip ? -$x - $w : $x}]
  set py [expr {$::yflip ? 2 * $::yaxis - $y - $h : $y}]
  place_cell $cell $px $py
  if {$::flip} { sideways }
  if {$::yflip} { upsidedown }
}
proc fdrop {x y net dir} {
  if {$::yflip} { set dir [expr {$dir eq "up" ? "down" : "up"}] }
  lappend ::drops [list [fx $x] [fy $y] $net $dir m3]
}

# The switch keeps gate contacts at both ends: with only one, the PCell draws
# its guard ring 0.22 um from the gate's far end, under pSD.j.
set switch_cell [dev_cell sg13_lv_nmos [list w [dict get $size(switch) w] l [dict get $size(switch) l] \
  nf 1 m 1 guard 1 viasrc 0 viadrn 0 viagate 0 full_metal 1 topc 1 botc 1]]

# One bank unit with its capacitor's lower left at (xc, yc). The bottom plate
# leaves through Via4 on the plate's rim, outside the MIM, and comes down on
# Metal4 to a via stack on the switch drain. A fixed unit (unit f) has no
# switch and its stack goes straight to the vss track.
proc bank_unit {cap xc yc unit} {
  set sw $::switch_cell
  set bb $::cellbb($sw)
  set lab $::celllab($sw)
  lassign $::switch_at sx sy
  set mx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
  set my [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
  set cx [expr {$xc + $sx}]
  set cy [expr {$yc + $sy}]
  set dx [expr {$cx + [lindex [dict get $lab D] 0] - $mx}]
  set vx [expr {$cx + [lindex [dict get $lab S] 0] - $mx}]
  set vy [expr {$cy + [lindex [dict get $lab D] 1] - $my - 0.1}]
  set gx [expr {$cx + [lindex [dict get $lab G] 0] - $mx}]
  set gy [expr {$cy + [lindex [dict get $lab G] 1] - $my}]
  set vss_x [expr {$xc + [lindex $::track_x end]}]

  place_mirrored $cap $xc $yc

  # bottom-plate wire
  frect via4 [expr {$dx - 0.15}] [expr {$yc + 0.15}] [expr {$dx + 0.15}] [expr {$yc + 0.45}]
  frect metal4 [expr {$dx - 0.15}] [expr {$yc + 0.15}] [expr {$dx + 0.15}] [expr {$vy + 0.28}]
  frect metal3 [expr {$dx - 0.13}] [expr {$vy - 0.28}] [expr {$dx + 0.13}] [expr {$vy + 0.28}]
  frect metal2 [expr {$dx - 0.13}] [expr {$vy - 0.28}] [expr {$dx + 0.13}] [expr {$vy + 0.28}]
  frect via3 [expr {$dx - 0.13}] [expr {$vy - 0.13}] [expr {$dx + 0.13}] [expr {$vy + 0.13}]
  frect via2 [expr {$dx - 0.13}] [expr {$vy - 0.13}] [expr {$dx + 0.13}] [expr {$vy + 0.13}]
  if {$unit eq "f"} {
    frect metal2 $dx [expr {$vy - 0.13}] [expr {$vss_x + 0.15}] [expr {$vy + 0.13}]
    frect via2 [expr {$vss_x - 0.15}] [expr {$vy - 0.13}] [expr {$vss_x + 0.15}] [expr {$vy + 0.13}]
    return
  }

  # switch, drain up into the stack
  place_mirrored $sw [expr {$cx - ([lindex $bb 2] - [lindex $bb 0]) / 2.0}] \
    [expr {$cy - ([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
  frect via1 [expr {$dx - 0.13}] [expr {$vy - 0.13}] [expr {$dx + 0.13}] [expr {$vy + 0.13}]

  # source to the guard ring and the vss track
  frect metal1 [expr {$vx + 0.1}] [expr {$vy - 0.13}] [expr {$cx + 0.76}] [expr {$vy + 0.13}]
  frect via1 [expr {$vx - 0.13}] [expr {$vy - 0.13}] [expr {$vx + 0.13}] [expr {$vy + 0.13}]
  frect metal2 [expr {$vx - 0.15}] [expr {$vy - 0.13}] [expr {$vss_x + 0.15}] [expr {$vy + 0.13}]
  frect via2 [expr {$vss_x - 0.15}] [expr {$vy - 0.13}] [expr {$vss_x + 0.15}] [expr {$vy + 0.13}]

  # gate to its bit's track; the stub is as long in every unit
  set tx [expr {$xc + [lindex $::track_x [unit_bit $unit]]}]
  set last [expr {$xc + [lindex $::track_x end-1]}]
  foreach y [list $gy [expr {2 * $cy - $gy}]] {
    frect metal1 [expr {$gx - 0.3}] [expr {$y - 0.11}] [expr {$gx + 0.3}] [expr {$y + 0.11}]
  }
  frect via1 [expr {$gx - 0.11}] [expr {$gy - 0.11}] [expr {$gx + 0.11}] [expr {$gy + 0.11}]
  frect metal2 [expr {$gx - 0.16}] [expr {$gy - 0.13}] [expr {$last + 0.15}] [expr {$gy + 0.13}]
  frect via2 [expr {$tx - 0.15}] [expr {$gy - 0.13}] [expr {$tx + 0.15}] [expr {$gy + 0.13}]
}

# one array: Ca over the top channel, Cb the same drawing mirrored under the
# bottom channel; the top-plate taps sit 4.2 um outside the array, clear of the
# outer rails
proc draw_array {pnet nnet} {
  set cap_y [expr {$::top_y + 4.2}]
  set ytop [expr {$cap_y + ($::nrows - 1) * $::cap_p + $::cap_w}]
  set ys [expr {$cap_y - 4.2}]
  foreach col $::columns {
    lassign $col x0 half right
    set ::flip $right
    set net [expr {$half eq "p" ? $pnet : $nnet}]
    # slot index of this column among the p half's columns
    set key [expr {$half eq "p" ? ($right ? -$x0 : $x0) : ($right ? $x0 : -$x0)}]
    set j 0
    foreach pc $::pcols {
      if {abs([lindex $pc 0] - $key) < 0.01} break
      incr j
    }
    set used 0
    for {set row 0} {$row < $::nrows} {incr row} {
      set k [lindex $::slot_kinds [expr {$row * $::ncols + $j}]]
      if {$k eq ""} continue
      bank_unit $::cap_cell $x0 [expr {$cap_y + $row * $::cap_p}] $k
      set used [expr {$row + 1}]
    }
    # tracks run the full column, so that every unit has the same ones under it
    foreach tx $::track_x tn $::track_nets {
      fdrop [expr {$x0 + $tx}] $ytop $tn down
    }
    # top plates joined on TopMetal1 and tapped under the column
    set tx [expr {$x0 + 1.62}]
    frect metal6 [expr {$x0 + 0.8}] [expr {$cap_y + 0.8}] [expr {$x0 + $::cap_w - 0.8}] \
      [expr {$cap_y + ($used - 1) * $::cap_p + $::cap_w - 0.8}]
    frect metal6 [expr {$tx - 0.82}] [expr {$ys - 0.82}] [expr {$tx + 0.82}] [expr {$cap_y + 1.6}]
    frect via5 [expr {$tx - 0.5}] [expr {$ys - 0.5}] [expr {$tx + 0.5}] [expr {$ys + 0.5}]
    frect via4 [expr {$tx - 0.15}] [expr {$ys - 0.15}] [expr {$tx + 0.15}] [expr {$ys + 0.15}]
    frect via3 [expr {$tx - 0.15}] [expr {$ys - 0.15}] [expr {$tx + 0.15}] [expr {$ys + 0.15}]
    frect metal4 [expr {$tx - 0.3}] [expr {$ys - 0.3}] [expr {$tx + 0.3}] [expr {$ys + 0.3}]
    fdrop $tx $ys $net down
  }
  set ::flip 0
}

draw_array bpp bpn
# Cb: the bottom channel starts at y = 0, so its taps land 0.7 um under it
set yflip 1
set yaxis [expr {($top_y - 0.7) / 2.0}]
draw_array lpp lpn
set yflip 0

# ---------------------------------------------------------------- routing

# Every row brings its terminals out on Metal1 (the arrays on Metal3) into the
# channels between rows, where each net has a Metal2 rail. A net with more than one
# rail gets a Metal3 spine: a P-side net on the left of the rows, an N-side net on
# the right at the mirror image, a shared net in the bundle on the axis, which the
# arrays leave free.

# verticals from every terminal to its rail
foreach d $drops {
  lassign $d x y0 net dir layer
  set c ""
  foreach cp $railsof($net) {
    lassign $cp ch part
    if {$part eq "blo" || $part eq "bhi"} continue
    if {$dir eq "up" && $y0 < $raily($ch,$part,$net) && ($c eq "" || $raily($ch,$part,$net) < $ry)} {
      set c $ch; set pt $part; set ry $raily($ch,$part,$net)
    }
    if {$dir eq "down" && $y0 > $raily($ch,$part,$net) && ($c eq "" || $raily($ch,$part,$net) > $ry)} {
      set c $ch; set pt $part; set ry $raily($ch,$part,$net)
    }
  }
  if {$c eq ""} { error "no rail of $net [expr {$dir eq "up" ? "above" : "below"}] ($x, $y0)" }
  set w [rail_width $net]
  if {$layer eq "m1"} {
    set hw 0.13; set metal metal1; set via via1
  } else {
    set hw 0.15; set metal metal3; set via via2
  }
  # The drop runs on past a narrow rail and the rail past the drop, so that each
  # metal keeps its end enclosure of the via.
  set over [expr {max($w / 2, 0.15)}]
  if {$dir eq "up"} {
    rect $metal [expr {$x - $hw}] $y0 [expr {$x + $hw}] [expr {$ry + $over}]
  } else {
    rect $metal [expr {$x - $hw}] [expr {$ry - $over}] [expr {$x + $hw}] $y0
  }
  rect $via [expr {$x - $hw}] [expr {$ry - $w / 2}] [expr {$x + $hw}] [expr {$ry + $w / 2}]
  lappend railx($c,$pt,$net) [expr {$x - $hw - 0.05}] [expr {$x + $hw + 0.05}]
}

# Spines: the nodes have one at each side of the block, which the arrays' whole
# tracks join; an inner net has one in its own half, and one in the other half as
# well where a rail lies there; a shared net has one on the axis.
foreach net [array names railsof] {
  if {[llength $railsof($net)] < 2} continue
  set sides {}
  foreach cp $railsof($net) {
    lassign $cp c part
    set h $railside($c,$part,$net)
    if {$h ne "F" && [lsearch -exact $sides $h] < 0} { lappend sides $h }
  }
  switch [net_side $net] {
    left { set home L }
    right { set home R }
    default { set home M }
  }
  if {[lsearch -exact $nodes $net] >= 0} { set sides {L R} }
  if {[lsearch -exact $sides $home] < 0 && $home ne "M"} { lappend sides $home }
  if {$home eq "M"} { set sides M }
  if {[llength $sides] == 2} {
    set whole 0
    foreach cp $railsof($net) {
      lassign $cp c part
      if {$railside($c,$part,$net) eq "F"} { set whole 1 }
    }
    if {!$whole} { error "$net has rails in both halves and no whole track to join them" }
  }
  foreach h $sides {
    set ys {}
    foreach cp $railsof($net) {
      lassign $cp c part
      set rh $railside($c,$part,$net)
      if {$rh eq "F" || $rh eq $h} { lappend ys $raily($c,$part,$net) }
    }
    set w [rail_width $net]
    set span($net,$h) [list [expr {[::tcl::mathfunc::min {*}$ys] - $w / 2}] [expr {[::tcl::mathfunc::max {*}$ys] + $w / 2}]]
  }
}

# whether a column of spines can take one more over lo to hi, 2 um clear of the others
proc fits {slot lo hi} {
  foreach iv $slot {
    lassign $iv a b
    if {$lo < $b + 2.0 && $hi > $a - 2.0} { return 0 }
  }
  return 1
}
proc by_pair {a b} {
  set c [string compare [pair_key $a] [pair_key $b]]
  if {$c} { return $c }
  return [string compare $a $b]
}

# The nodes and a vss shield between them take the slots at the sides of the
# block: the band-pass node inside, the low-pass node outside. A node's spine on
# the left and its twin's on the right take the same slot.
set side_slots {}
set total_lo 1e9
set total_hi -1e9
foreach key [array names span] {
  lassign $span($key) lo hi
  set total_lo [expr {min($total_lo, $lo)}]
  set total_hi [expr {max($total_hi, $hi)}]
}
foreach net {bpp bpn shield lpp lpn} {
  lappend side_slots [list [list $total_lo $total_hi]]
  set k [expr {[llength $side_slots] - 1}]
  if {$net eq "shield"} {
    set shield_slot $k
  } else {
    set slotof($net,L) $k
    set slotof([mirror $net],R) $k
  }
}

# Every other spine runs in the bundle on the axis, which the arrays leave free.
# Its columns hold a place on the left and one at its mirror image on the right:
# vdd and vss share the middle one, a shared net takes both places of one, and an
# inner net's spine and its twin's share one. A column takes a spine where it
# fits, so each group's inner nets reuse the columns of the others.

# the first column from first on where one of the choices fits, each choice a list
# of halves and spans
proc bundle_take {choices {first 1}} {
  for {set k $first} {1} {incr k} {
    while {[llength $::bundle] <= $k} { lappend ::bundle {{} {}} }
    foreach side $choices {
      set ok 1
      foreach {h range} $side {
        lassign $range a b
        if {![fits [lindex $::bundle $k [expr {$h eq "L" ? 0 : 1}]] $a $b]} { set ok 0 }
      }
      if {$ok} {
        foreach {h range} $side {
          set i [expr {$h eq "L" ? 0 : 1}]
          lset ::bundle $k $i [concat [lindex $::bundle $k $i] [list $range]]
        }
        return [list $k [lindex $side 0]]
      }
    }
  }
}
set bundle [list {{} {}}]
set place(vdd,M) {0 L}
set place(vss,M) {0 R}
set shared {}
set inner {}
foreach key [array names span] {
  lassign [split $key ,] net h
  if {[lsearch -exact {bpp bpn lpp lpn vdd vss} $net] >= 0} continue
  if {$h eq "M"} { lappend shared $net } elseif {$h eq "L"} { lappend inner $net }
}
# full-height nets first, so that the local ones fill in round them
proc by_height {a b} {
  lassign $::span($a,M) a1 a2
  lassign $::span($b,M) b1 b2
  set c [expr {($b2 - $b1) - ($a2 - $a1)}]
  if {$c != 0} { return [expr {$c > 0 ? 1 : -1}] }
  return [string compare $a $b]
}
# Each shared net takes both sides of a column, so that a twin's spine, or a rail
# that crosses the bundle, meets the same shared net as its twin's does.
proc bundle_shared {net} {
  lassign [bundle_take [list [list L $::span($net,M) R $::span($net,M)]]] k
  set ::span($net,MR) $::span($net,M)
  set ::place($net,M) [list $k L]
  set ::place($net,MR) [list $k R]
}

# The trim lines come from a register on a logic supply, so they take the columns
# next to the power column, and a vss column parts them from the bias lines.
set logic {}
foreach net [lsort -command by_height $shared] {
  if {[lsearch -exact $track_nets $net] >= 0} {
    lappend logic $net
    bundle_shared $net
  }
}
if {[llength $logic]} {
  set k [llength $bundle]
  lappend bundle [list [list $span(vss,M)] [list $span(vss,M)]]
  foreach h {L R} {
    set span(vss,G$h) $span(vss,M)
    set place(vss,G$h) [list $k $h]
  }
}
foreach net [lsort -command by_height $shared] {
  if {[lsearch -exact $logic $net] < 0} { bundle_shared $net }
}
# Column 1 runs along the power column, whose halves differ, so the inner nets
# start outside it.
foreach net [lsort -command by_pair $inner] {
  set t [mirror $net]
  set pair [list L $span($net,L)]
  if {[info exists span($t,R)]} { lappend pair R $span($t,R) }
  lassign [bundle_take [list $pair] 2] k
  set place($net,L) [list $k L]
  if {[info exists span($t,R)]} { set place($t,R) [list $k R] }
}
foreach key [array names span *,R] {
  lassign [split $key ,] net
  if {[lsearch -exact {bpp bpn lpp lpn} $net] >= 0 || [info exists place($key)]} continue
  error "spine $key has no twin on the left"
}
proc bundle_x {k h} {
  if {$k == 0} {
    set x [expr {($::spine_gap + $::spine_pw) / 2.0}]
  } else {
    set x [expr {$::spine_gap / 2.0 + $::spine_pw + $::spine_gap + ($k - 1) * ($::spine_w + $::spine_gap) + $::spine_w / 2.0}]
  }
  return [expr {$h eq "L" ? -$x : $x}]
}
set bundle_half [expr {abs([bundle_x [expr {[llength $bundle] - 1}] R]) + $spine_w / 2.0}]
if {$bundle_half > $cap_mid - 1.0} {
  error "the spine bundle (2 x $bundle_half um) does not fit the arrays' middle"
}

# side slots start outside both the rows and the arrays
set side0 [expr {max($rows_half, $cap_half) + 1.5}]
proc side_x {half k} {
  set x [expr {$::side0 + $k * ($::spine_w + $::spine_gap) + $::spine_w / 2.0}]
  return [expr {$half eq "L" ? -$x : $x}]
}
foreach key [array names span] {
  lassign [split $key ,] net h
  if {[info exists slotof($key)]} {
    set spine($key) [list $spine_w [side_x $h $slotof($key)]]
  } else {
    set sw [expr {[lindex $place($key) 0] == 0 ? $spine_pw : $spine_w}]
    set spine($key) [list $sw [bundle_x {*}$place($key)]]
  }
  lappend spinesof($net) $key
}
set block_half [expr {$side0 + [llength $side_slots] * ($spine_w + $spine_gap)}]

# spines a rail joins: its own half's, or all of its net's for a whole track
proc rail_spines {c part net} {
  if {![info exists ::spinesof($net)]} { return {} }
  set h $::railside($c,$part,$net)
  set out {}
  foreach key $::spinesof($net) {
    if {$h eq "F" || [lindex [split $key ,] 1] eq $h} { lappend out $key }
  }
  return $out
}

# rails: each spans its own terminals, the mirror image of its twin's and its spines
proc extent {c part net} {
  set xs {}
  if {[info exists ::railx($c,$part,$net)]} { set xs $::railx($c,$part,$net) }
  set t [mirror $net]
  if {$t eq ""} { set t $net }
  if {[info exists ::railx($c,$part,$t)]} {
    foreach v $::railx($c,$part,$t) { lappend xs [expr {-$v}] }
  }
  foreach key [rail_spines $c $part $net] {
    lassign $::spine($key) sw x
    lappend xs [expr {$x - $sw / 2}] [expr {$x + $sw / 2}]
  }
  return $xs
}

# the shields' spines, one a side in their slot
foreach h {L R} {
  set spine(shield,$h) [list $spine_w [side_x $h $shield_slot]]
  set span(shield,$h) [list $total_lo $total_hi]
}

foreach net [lsort [array names railsof]] {
  set w [rail_width $net]
  foreach cp $railsof($net) {
    lassign $cp c part
    set yr $raily($c,$part,$net)
    set keys [rail_spines $c $part $net]
    if {[shield_part $part]} {
      set all [list [expr {-$block_half}] $block_half]
      lappend keys shield,L shield,R
    } else {
      set all [extent $c $part $net]
    }
    if {[llength $all] == 0} continue
    set x1 [::tcl::mathfunc::min {*}$all]
    set x2 [::tcl::mathfunc::max {*}$all]
    # short rails keep the Metal2 minimum area
    if {$x2 - $x1 < 0.6} { set x2 [expr {$x1 + 0.6}] }
    rect metal2 $x1 [expr {$yr - $w / 2}] $x2 [expr {$yr + $w / 2}]
    foreach key $keys {
      lassign $spine($key) sw x
      rect via2 [expr {$x - $sw / 2}] [expr {$yr - $w / 2}] [expr {$x + $sw / 2}] [expr {$yr + $w / 2}]
    }
  }
}
foreach key [array names spine] {
  lassign $spine($key) sw x
  lassign $span($key) y1 y2
  rect metal3 [expr {$x - $sw / 2}] $y1 [expr {$x + $sw / 2}] $y2
}

# Under each shield rail a substrate tie runs the block's width, tied to it
# through Via1, so the groups are parted in the substrate as well.
foreach c $shields {
  set yr $raily($c,shield,vss)
  set x1 [expr {-$block_half + 0.3}]
  set x2 [expr {$block_half - 0.3}]
  rect psd $x1 [expr {$yr - 0.15}] $x2 [expr {$yr + 0.15}]
  rect psc [expr {$x1 + 0.1}] [expr {$yr - 0.08}] [expr {$x2 - 0.1}] [expr {$yr + 0.08}]
  rect metal1 $x1 [expr {$yr - 0.13}] $x2 [expr {$yr + 0.13}]
  rect via1 [expr {$x1 + 0.1}] [expr {$yr - 0.13}] [expr {$x2 - 0.1}] [expr {$yr + 0.13}]
}

# ---------------------------------------------------------------- ports

foreach net {bpp bpn lpp lpn trim0 trim1 trim2 trim3 vbn vbnc vbp vcasn vcm cmfb_out cmfb_in cmfb_lp vdd vss} {
  if {![info exists railsof($net)]} { error "port $net has no rail" }
  set cp [lindex $railsof($net) 0]
  set yr $raily([lindex $cp 0],[lindex $cp 1],$net)
  set keys [rail_spines [lindex $cp 0] [lindex $cp 1] $net]
  if {[llength $keys]} {
    lassign $spine([lindex $keys 0]) sw x
    box values [snap [expr {$x - 0.1}]] [snap [expr {$yr - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$yr + 0.1}]]
    label $net c metal3
  } else {
    set xs $railx([lindex $cp 0],[lindex $cp 1],$net)
    set x [lindex $xs 0]
    box values [snap $x] [snap [expr {$yr - 0.1}]] [snap [expr {$x + 0.2}]] [snap [expr {$yr + 0.1}]]
    label $net c metal2
  }
  port make
}

select top cell
puts "biquad_core: [box width] x [box height] um"
file mkdir build/layout
gds write build/layout/biquad_core.gds

quit -noprompt
