# Layout of biquad_core, drawn by Magic in batch (make layout)

# sizes (um), copied from the cells' schematics, which give the reason for each, so that
# LVS matches; finger widths are per finger, so W = w * nf
array set size {
  g2_pair   {w 1    l 0.2 nf 28}
  g2_casc   {w 4    l 0.3 nf 14}
  g2_tailc  {w 1    l 0.2 nf 28}
  g2_tail   {w 8    l 2   nf 28}
  g2_load   {w 16   l 2   nf 19}
  g2_cmload {w 8    l 1   nf 9}
  g2_rload  {w 11.4 l 46}
  g2_rcm    {w 5.4  l 46}
  g3_pair   {w 1    l 0.2 nf 4}
  g3_casc   {w 4    l 0.3 nf 2}
  g3_tailc  {w 1    l 0.2 nf 4}
  g3_tail   {w 8    l 2   nf 4}
  g3_load   {w 16   l 2   nf 2}
  g3_cmload {w 8    l 1   nf 2}
  g3_rload  {w 1.2  l 46}
  g3_rcm    {w 1.2  l 46}
  deg       {w 1    l 9.5 l3 9.9 g2 2 g3 12}
  cm_pair   {w 2    l 1   nf 2}
  cm_tail3  {w 8    l 2   nf 4}
  cm_tail4  {w 8    l 2   nf 3}
  cm_load   {w 8    l 1   nf 4}
  cm_rload  {w 2.4  l 46}
  cm_rsense {w 0.5  l 46  n 8}
  cm_cap    {w 11.5}
  cap_unit  {w 7    fixed 11 cols 5}
  switch    {w 1.4  l 0.13 nf 1}
}

# pitch and spacing
set grid      0.005
set item_gap  0.8
set row_gap   0.7
set rail_w    0.3
set power_w   0.6
set rail_gap  0.34
set spine_w   0.6
set spine_pw  2.0
set spine_gap 0.6
set cap_gap   0.6

set left_nets  {lpp bpp g2_dn g2_sp g2_ta g2_lbp g2_lcp g3_dn g3_sp g3_ta g3_lbp g3_lcp vs_p}
set right_nets {lpn bpn g2_dp g2_sn g2_tb g2_lbn g2_lcn g3_dp g3_sn g3_tb g3_lbn g3_lcn vs_n}
set power_nets {vdd vss}

proc snap {v} { return [expr {round($v / $::grid) * $::grid}] }

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
  paint $layer
}

# the other half's name of a differential net, or "" for a shared one
proc mirror {net} {
  set i [lsearch -exact $::left_nets $net]
  if {$i >= 0} { return [lindex $::right_nets $i] }
  set i [lsearch -exact $::right_nets $net]
  if {$i >= 0} { return [lindex $::left_nets $i] }
  if {[regsub {_rp_} $net {_rn_} other]} { return $other }
  if {[regsub {_rn_} $net {_rp_} other]} { return $other }
  return ""
}

proc net_side {net} {
  if {[lsearch -exact $::left_nets $net] >= 0} { return left }
  if {[lsearch -exact $::right_nets $net] >= 0} { return right }
  if {[regexp {_rp_} $net]} { return left }
  if {[regexp {_rn_} $net]} { return right }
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

proc mos_params {spec top} {
  set p [list w [dict get $spec w] l [dict get $spec l] nf [dict get $spec nf] m 1 \
    guard 0 viasrc 0 viadrn 0 viagate 0 full_metal 1]
  if {$top} { lappend p topc 1 botc 0 } else { lappend p topc 0 botc 1 }
  return $p
}

# row items
#   mos KIND SPEC D G S        (KIND nmos or pmos)
#   res KIND W L TOP BOTTOM    (KIND rppd or rhigh)
#   tap NET
proc item_size {item top} {
  switch [lindex $item 0] {
    mos {
      lassign $item - kind spec
      set cell [dev_cell sg13_lv_$kind [mos_params $::size($spec) $top]]
      set bb $::cellbb($cell)
      return [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    }
    res {
      lassign $item - kind w l
      set cell [dev_cell $kind [list w $w l $l m 1 nx 1 guard 0 bar 0 vias 0]]
      set bb $::cellbb($cell)
      return [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    }
    tap { return {1.0 0} }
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
    tap { return [list [list [lindex $item 1] $sd]] }
  }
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
      set cell [dev_cell $kind [list w $w l $l m 1 nx 1 guard 0 bar 0 vias 0]]
      lassign [place_cell $cell $x $y] ox oy
      set lab $::celllab($cell)
      set t [dict get $lab R1]
      set b [dict get $lab R2]
      m1_drop [expr {$ox + [lindex $t 0]}] [expr {$oy + [lindex $t 1] - 0.1}] $tn up
      m1_drop [expr {$ox + [lindex $b 0]}] [expr {$oy + [lindex $b 1] + 0.1}] $bn down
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

proc gm_side {g side} {
  # nets of one half of a transconductor: pair gate, output, pair drain, source, tail,
  # load sources
  if {$g eq "g2"} {
    set in [expr {$side eq "p" ? "lpp" : "lpn"}]
  } else {
    set in [expr {$side eq "p" ? "bpp" : "bpn"}]
  }
  set out [expr {$side eq "p" ? "bpp" : "bpn"}]
  set d [expr {$side eq "p" ? "dn" : "dp"}]
  set s [expr {$side eq "p" ? "sp" : "sn"}]
  set t [expr {$side eq "p" ? "ta" : "tb"}]
  set lb [expr {$side eq "p" ? "lbp" : "lbn"}]
  set lc [expr {$side eq "p" ? "lcp" : "lcn"}]
  return [list in $in out $out d ${g}_$d s ${g}_$s t ${g}_$t lb ${g}_$lb lc ${g}_$lc]
}

proc split_fingers {spec parts} {
  set n [dict get $::size($spec) nf]
  set out {}
  for {set i 0} {$i < $parts} {incr i} {
    lappend out [expr {($n * ($i + 1)) / $parts - ($n * $i) / $parts}]
  }
  return $out
}

# pair sub-devices: each side split in two, placed A B ... B A
foreach g {g2 g3} {
  lassign [split_fingers ${g}_pair 2] n1 n2
  foreach {k n} [list a $n1 b $n2] {
    set size(${g}_pair_$k) [dict replace $size(${g}_pair) nf $n]
  }
}

# Gm2's fixed load in two halves with a well tie between, for LU.a
lassign [split_fingers g2_load 2] n2 n1
set size(g2_load_a) [dict replace $size(g2_load) nf $n1]
set size(g2_load_b) [dict replace $size(g2_load) nf $n2]

foreach g {g2 g3} {
  foreach side {p n} {
    set N($g$side) [gm_side $g $side]
  }
}
proc nn {g side key} { return [dict get $::N($g$side) $key] }

set rows {}

# degeneration strips of Gm2 and Gm3, interleaved, one dummy at each end
set deg $size(deg)
set n2 [dict get $deg g2]
set n3 [dict get $deg g3]
set total [expr {$n2 + $n3}]
set pattern {}
for {set i 0} {$i < $total} {incr i} { lappend pattern g3 }
for {set k 0} {$k < $n2} {incr k} {
  set pos [expr {int(($k + 0.5) * $total / double($n2))}]
  lset pattern $pos g2
}
set strips {}
set count(g2) 0
set count(g3) 0
set jump 0
foreach g $pattern {
  set n [dict get $deg $g]
  set k [incr count($g)]
  # chain runs sp -> sn; odd strips enter at the bottom
  set a [expr {$k == 1 ? "${g}_sp" : "${g}_sm[expr {$k - 1}]"}]
  set b [expr {$k == $n ? "${g}_sn" : "${g}_sm$k"}]
  if {$k % 2} { set bot $a; set tp $b } else { set tp $a; set bot $b }
  set length [dict get $deg [expr {$g eq "g2" ? "l" : "l3"}]]
  lappend strips [list res rppd [dict get $deg w] $length $tp $bot]
}
set dummy [list res rppd [dict get $deg w] [dict get $deg l] vss vss]
lappend rows [list deg 0 [concat [list $dummy] $strips [list $dummy]]]

proc mos {kind spec d g s} { return [list mos $kind $spec $d $g $s] }

# tails
lappend rows [list tail 0 [list \
  {tap vss} [mos nmos g2_tail [nn g2 p t] vbn vss] {tap vss} [mos nmos g3_tail [nn g3 p t] vbn vss] {tap vss} \
  [mos nmos g3_tail [nn g3 n t] vbn vss] {tap vss} [mos nmos g2_tail [nn g2 n t] vbn vss] {tap vss}]]

# tail cascodes
lappend rows [list tailc 1 [list \
  {tap vss} [mos nmos g2_tailc [nn g2 p s] vbnc [nn g2 p t]] {tap vss} [mos nmos g3_tailc [nn g3 p s] vbnc [nn g3 p t]] {tap vss} \
  [mos nmos g3_tailc [nn g3 n s] vbnc [nn g3 n t]] {tap vss} [mos nmos g2_tailc [nn g2 n s] vbnc [nn g2 n t]] {tap vss}]]

# input pairs, common centroid: A B of Gm2, A B of Gm3, mirrored
proc pair_dev {g side part} {
  return [mos nmos ${g}_pair_$part [nn $g $side d] [nn $g $side in] [nn $g $side s]]
}
lappend rows [list pair 0 [list \
  {tap vss} [pair_dev g2 p a] [pair_dev g2 n a] {tap vss} [pair_dev g3 p a] [pair_dev g3 n a] {tap vss} \
  [pair_dev g3 n b] [pair_dev g3 p b] {tap vss} [pair_dev g2 n b] [pair_dev g2 p b] {tap vss}]]

# cascodes, with the CMFB pair and its tails between the halves
lappend rows [list casc 1 [list \
  {tap vss} [mos nmos g2_casc [nn g2 p out] vcasn [nn g2 p d]] {tap vss} [mos nmos g3_casc [nn g3 p out] vcasn [nn g3 p d]] {tap vss} \
  [mos nmos cm_tail3 cm_sa vbn vss] [mos nmos cm_pair vdd vs cm_sa] [mos nmos cm_pair cmfb_out vcm cm_sa] [mos nmos cm_tail4 cm_sa vbn vss] {tap vss} \
  [mos nmos g3_casc [nn g3 n out] vcasn [nn g3 n d]] {tap vss} [mos nmos g2_casc [nn g2 n out] vcasn [nn g2 n d]] {tap vss}]]

# PMOS loads
lappend rows [list pmos 0 [list \
  {tap vdd} [mos pmos g2_load_a [nn g2 p out] vbp [nn g2 p lb]] {tap vdd} [mos pmos g2_load_b [nn g2 p out] vbp [nn g2 p lb]] [mos pmos g2_cmload [nn g2 p out] cmfb_in [nn g2 p lc]] \
  {tap vdd} [mos pmos g3_load [nn g3 p out] vbp [nn g3 p lb]] [mos pmos g3_cmload [nn g3 p out] cmfb_in [nn g3 p lc]] \
  {tap vdd} [mos pmos cm_load cmfb_out cmfb_out cm_lb] {tap vdd} \
  [mos pmos g3_cmload [nn g3 n out] cmfb_in [nn g3 n lc]] [mos pmos g3_load [nn g3 n out] vbp [nn g3 n lb]] {tap vdd} \
  [mos pmos g2_cmload [nn g2 n out] cmfb_in [nn g2 n lc]] [mos pmos g2_load_b [nn g2 n out] vbp [nn g2 n lb]] {tap vdd} [mos pmos g2_load_a [nn g2 n out] vbp [nn g2 n lb]] {tap vdd}]]

# load resistors and the CMFB sensing strings
proc rstrip {spec top bot} {
  return [list res rppd [dict get $::size($spec) w] [dict get $::size($spec) l] $top $bot]
}
proc rsense {side} {
  set s $::size(cm_rsense)
  set n [dict get $s n]
  set in [expr {$side eq "p" ? "bpp" : "bpn"}]
  set out [list]
  for {set k 1} {$k <= $n} {incr k} {
    set a [expr {$k == 1 ? $in : "cm_r${side}_[expr {$k - 1}]"}]
    set b [expr {$k == $n ? "vs" : "cm_r${side}_$k"}]
    if {$k % 2} { set bot $a; set tp $b } else { set tp $a; set bot $b }
    lappend out [list res rhigh [dict get $s w] [dict get $s l] $tp $bot]
  }
  if {$side eq "n"} { set out [lreverse $out] }
  return $out
}
lappend rows [list rload 0 [concat [rsense p] [list \
  [rstrip g2_rload vdd [nn g2 p lb]] [rstrip g2_rcm vdd [nn g2 p lc]] \
  [rstrip g3_rload vdd [nn g3 p lb]] [rstrip g3_rcm vdd [nn g3 p lc]] \
  [rstrip cm_rload vdd cm_lb] \
  [rstrip g3_rcm vdd [nn g3 n lc]] [rstrip g3_rload vdd [nn g3 n lb]] \
  [rstrip g2_rcm vdd [nn g2 n lc]] [rstrip g2_rload vdd [nn g2 n lb]]] [rsense n]]]

# ---------------------------------------------------------------- capacitor array

set unit [dict get $size(cap_unit) w]
set nfix [dict get $size(cap_unit) fixed]
set ncols [dict get $size(cap_unit) cols]
set nunits [expr {$nfix + 15}]
set nrows [expr {($nunits + $ncols - 1) / $ncols}]

# bank units spread over the array: walk the slots with a stride coprime to
# their count, and hand out the units of bit 3, 2, 1, 0 and then the fixed part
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

# sub-arrays left to right: name top-plate-net unit cols rows kinds prefix
set arrays [list \
  [list cb_p lpp $unit $ncols $nrows [spread [expr {$ncols * $nrows}] $nfix] cb p] \
  [list ca_p bpp $unit $ncols $nrows [spread [expr {$ncols * $nrows}] $nfix] ca p] \
  [list cm_p bpp [dict get $size(cm_cap) w] 1 1 {s} cm p] \
  [list cm_n bpn [dict get $size(cm_cap) w] 1 1 {s} cm n] \
  [list ca_n bpn $unit $ncols $nrows [spread [expr {$ncols * $nrows}] $nfix] ca n] \
  [list cb_n lpn $unit $ncols $nrows [spread [expr {$ncols * $nrows}] $nfix] cb n]]

# trim line of a bank unit: unit 0 is bit 0, units 1-2 bit 1, 3-6 bit 2, 7-14 bit 3
proc unit_bit {unit} {
  return [expr {$unit == 0 ? 0 : $unit <= 2 ? 1 : $unit <= 6 ? 2 : 3}]
}

# Unit cell, in um from the capacitor's lower left corner on the P side: the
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
}

# capacitor array width
set cx 0
set cap_xs {}
foreach a $arrays {
  lassign $a name net u nc nr
  set p [expr {$u + 1.2 + $cap_gap}]
  lappend cap_xs $cx
  set cx [expr {$cx + $nc * $p + 2.0}]
}
set cap_total [expr {$cx - 2.0}]

# channel nets from the terminal lists; channel c lies above row c
proc add_net {c part net} {
  if {![info exists ::chan($c,$part)]} { set ::chan($c,$part) {} }
  if {[lsearch -exact $::chan($c,$part) $net] < 0} { lappend ::chan($c,$part) $net }
}
for {set r 0} {$r < $nrow} {incr r} {
  lassign [lindex $rows $r] name top items
  foreach it $items flip $rowflip($r) {
    foreach t [row_terms $it $top] {
      lassign $t net dir
      if {$dir eq "up"} { add_net $r lo $net } else { add_net [expr {$r - 1}] hi $net }
    }
  }
}
# the capacitor array comes down on Metal3 into the channel above the last row
set capc [expr {$nrow - 1}]
foreach a $arrays {
  lassign $a name net u nc nr kinds prefix side
  if {$kinds eq "s"} { lappend capnets vs } else { lappend capnets {*}$track_nets }
  lappend capnets $net
}
foreach net [lsort -unique $capnets] {
  if {[info exists chan($capc,lo)] && [lsearch -exact $chan($capc,lo) $net] >= 0} continue
  add_net $capc hi $net
}

# Order each channel's rails as P nets, shared nets, then the N nets in the
# reverse order, so that most rails of one half run beside the mirror images
# of their twin's neighbours. The stack itself is not mirrored in y, so the
# two halves still differ a little where they meet the shared nets.
proc nested {nets} {
  set left {}
  set shared {}
  set right {}
  foreach net $nets {
    switch [net_side $net] {
      left { lappend left $net }
      right { lappend right $net }
      default { lappend shared $net }
    }
  }
  set mirrored {}
  foreach net $left {
    if {[lsearch -exact $right [mirror $net]] >= 0} { lappend mirrored [mirror $net] }
  }
  foreach net $right {
    if {[lsearch -exact $mirrored $net] < 0} { lappend mirrored $net }
  }
  # wide power rails go in the middle of the shared ones, so that both
  # halves have rails of the same width beside them
  set power {}
  set signal {}
  foreach net $shared {
    if {[lsearch -exact $::power_nets $net] >= 0} { lappend power $net } else { lappend signal $net }
  }
  set half [expr {([llength $signal] + 1) / 2}]
  set shared [concat [lrange $signal 0 [expr {$half - 1}]] $power [lrange $signal $half end]]
  return [concat $left $shared [lreverse $mirrored]]
}
foreach key [array names chan] { set chan($key) [nested $chan($key)] }

# rails: y of each (channel, part, net), bottom up
set y 0
for {set c -1} {$c < $nrow} {incr c} {
  if {$c >= 0} {
    set rowy($c) $y
    set y [expr {$y + $rowh($c) + $row_gap}]
  }
  foreach part {lo hi} {
    if {![info exists chan($c,$part)]} continue
    foreach net $chan($c,$part) {
      set w [rail_width $net]
      set raily($c,$part,$net) [expr {$y + $w / 2.0}]
      lappend railsof($net) [list $c $part]
      set y [expr {$y + $w + $rail_gap}]
    }
    set y [expr {$y + 0.4}]
  }
  set y [expr {$y + $row_gap - 0.4}]
}
# the top-plate taps sit 4.2 um under the array and must clear the top rail
set cap_y [expr {$y + 4.2}]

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

# capacitor units with their switches, top plates on TopMetal1
# The N arrays are drawn as mirror images of the P arrays, cells flipped.
set capx0 [expr {-$cap_total / 2.0}]
set flip 0
proc fx {x} { return [expr {$::flip ? -$x : $x}] }
proc frect {layer x1 y1 x2 y2} {
  set a [fx $x1]
  set b [fx $x2]
  rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc place_mirrored {cell x y} {
  set bb $::cellbb($cell)
  if {$::flip} {
    place_cell $cell [expr {-$x - ([lindex $bb 2] - [lindex $bb 0])}] $y
    sideways
  } else {
    place_cell $cell $x $y
  }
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

set narrays [llength $arrays]
for {set ai 0} {$ai < $narrays} {incr ai} {
  lassign [lindex $arrays $ai] name net u nc nr kinds prefix side
  set flip [expr {$side eq "n"}]
  set ax [lindex $cap_xs [expr {$flip ? $narrays - 1 - $ai : $ai}]]
  set cell [dev_cell cap_cmim [list w $u l $u nx 1 ny 1]]
  set bb $cellbb($cell)
  set cw [expr {[lindex $bb 2] - [lindex $bb 0]}]
  set p [expr {$cw + $cap_gap}]
  set x0 [expr {$capx0 + $ax}]
  set ytop [expr {$cap_y + ($nr - 1) * $p + $cw}]

  if {$kinds eq "s"} {
    # the CMFB's capacitor, bottom plate on one Metal4 track to vs
    set tx [expr {$x0 + 2.9}]
    set yb [expr {$cap_y - 1.3}]
    place_mirrored $cell $x0 $cap_y
    frect via4 [expr {$tx - 0.15}] [expr {$cap_y + 0.15}] [expr {$tx + 0.15}] [expr {$cap_y + 0.45}]
    frect metal4 [expr {$tx - 0.2}] $yb [expr {$tx + 0.2}] [expr {$cap_y + 0.45}]
    frect via3 [expr {$tx - 0.15}] $yb [expr {$tx + 0.15}] [expr {$yb + 0.3}]
    lappend drops [list [fx $tx] [expr {$yb + 0.15}] vs down m3]
  } else {
    for {set col 0} {$col < $nc} {incr col} {
      set xc [expr {$x0 + $col * $p}]
      for {set row 0} {$row < $nr} {incr row} {
        set k [lindex $kinds [expr {$row * $nc + $col}]]
        if {$k eq ""} continue
        bank_unit $cell $xc [expr {$cap_y + $row * $p}] $k
      }
      # tracks run the full column, so that every unit has the same ones under it
      foreach tx $track_x tn $track_nets {
        lappend drops [list [fx [expr {$xc + $tx}]] $ytop $tn down m3]
      }
    }
  }

  # top plates joined on TopMetal1, tapped below the first column
  set x1 [expr {$x0 + 0.8}]
  set x2 [expr {$x0 + ($nc - 1) * $p + $cw - 0.8}]
  set y2 [expr {$cap_y + ($nr - 1) * $p + $cw - 0.8}]
  set tx [expr {$x0 + 1.62}]
  set ys [expr {$cap_y - 4.2}]
  frect metal6 $x1 [expr {$cap_y + 0.8}] $x2 $y2
  frect metal6 [expr {$tx - 0.82}] [expr {$ys - 0.82}] [expr {$tx + 0.82}] [expr {$cap_y + 1.6}]
  frect via5 [expr {$tx - 0.5}] [expr {$ys - 0.5}] [expr {$tx + 0.5}] [expr {$ys + 0.5}]
  frect via4 [expr {$tx - 0.15}] [expr {$ys - 0.15}] [expr {$tx + 0.15}] [expr {$ys + 0.15}]
  frect via3 [expr {$tx - 0.15}] [expr {$ys - 0.15}] [expr {$tx + 0.15}] [expr {$ys + 0.15}]
  frect metal4 [expr {$tx - 0.3}] [expr {$ys - 0.3}] [expr {$tx + 0.3}] [expr {$ys + 0.3}]
  lappend drops [list [fx $tx] $ys $net down m3]
}
set flip 0

# ---------------------------------------------------------------- routing

# Every row brings its terminals out on Metal1 (the array on Metal3) into the
# channels between rows, where each net has a Metal2 rail. Nets that leave
# their channel go to Metal3 spines at the block's sides, with P-side nets on
# the left, N-side nets on the right and shared nets on both, so the two
# halves of a differential net see mirrored wiring.

# verticals from every terminal to its rail
foreach d $drops {
  lassign $d x y0 net dir layer
  set c ""
  foreach cp $railsof($net) {
    lassign $cp ch part
    # a terminal going up lands in the channel above its row, one going down
    # in the channel below; the array's Metal3 lands in the top channel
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
  if {$dir eq "up"} {
    rect $metal [expr {$x - $hw}] $y0 [expr {$x + $hw}] [expr {$ry + $w / 2}]
  } else {
    rect $metal [expr {$x - $hw}] [expr {$ry - $w / 2}] [expr {$x + $hw}] $y0
  }
  rect $via [expr {$x - $hw}] [expr {$ry - $w / 2}] [expr {$x + $hw}] [expr {$ry + $w / 2}]
  lappend railx($c,$pt,$net) [expr {$x - $hw}] [expr {$x + $hw}]
}

# nets in more than one channel get spines; a net in both halves of one
# channel gets a Metal3 link at the rail's end
set xmin 0
set xmax 0
foreach key [array names railx] {
  foreach v $railx($key) {
    if {$v < $xmin} { set xmin $v }
    if {$v > $xmax} { set xmax $v }
  }
}
set xmax [expr {max(-$xmin, $xmax)}]
set xmin [expr {-$xmax}]
proc link_x {side} {
  if {![info exists ::linkn($side)]} { set ::linkn($side) 0 }
  set k [incr ::linkn($side)]
  if {$side eq "right"} { return [expr {$::xmax + 0.3 + 0.7 * $k}] }
  return [expr {$::xmin - 0.3 - 0.7 * $k}]
}

# Both halves of a pair get the same slot on their own side, and a shared
# net gets one on each side.
proc by_pair {a b} {
  set c [string compare [pair_key $a] [pair_key $b]]
  if {$c} { return $c }
  return [string compare $a $b]
}
set spined {}
foreach net [lsort -command by_pair [array names railsof]] {
  set chans {}
  foreach cp $railsof($net) { lappend chans [lindex $cp 0] }
  set chans [lsort -unique $chans]
  if {[llength $chans] > 1 || [lsearch -exact $power_nets $net] >= 0} {
    lappend spined $net
  } elseif {[llength $railsof($net)] > 1} {
    set linkof($net) {}
    foreach side {left right} {
      if {[net_side $net] ne [expr {$side eq "left" ? "right" : "left"}]} {
        lappend linkof($net) [link_x $side]
      }
    }
  }
}
set lspine [expr {$xmin - 1.5 - 0.7 * ([info exists linkn(left)] ? $linkn(left) : 0)}]
set rspine [expr {$xmax + 1.5 + 0.7 * ([info exists linkn(right)] ? $linkn(right) : 0)}]
foreach net $spined {
  set side [net_side $net]
  set sw [expr {[lsearch -exact $power_nets $net] >= 0 ? $spine_pw : $spine_w}]
  set sx {}
  if {$side ne "right"} {
    lappend sx [expr {$lspine - $sw / 2}]
    set lspine [expr {$lspine - $sw - $spine_gap}]
  }
  if {$side ne "left"} {
    lappend sx [expr {$rspine + $sw / 2}]
    set rspine [expr {$rspine + $sw + $spine_gap}]
  }
  set spines($net) [list $sw $sx]
}

foreach net [lsort [array names railsof]] {
  set w [rail_width $net]
  set ext {}
  set ys {}
  if {[info exists spines($net)]} {
    lassign $spines($net) sw sx
    foreach x $sx { lappend ext [expr {$x - $sw / 2}] [expr {$x + $sw / 2}] }
  }
  foreach cp $railsof($net) {
    lassign $cp c part
    set xs {}
    if {[info exists railx($c,$part,$net)]} { set xs $railx($c,$part,$net) }
    set yr $raily($c,$part,$net)
    lappend ys $yr
    set lx {}
    if {[info exists linkof($net)]} {
      foreach x $linkof($net) { lappend lx [expr {$x - 0.15}] [expr {$x + 0.15}] }
    }
    set all [concat $xs $ext $lx]
    if {[llength $all] == 0} continue
    set x1 [::tcl::mathfunc::min {*}$all]
    set x2 [::tcl::mathfunc::max {*}$all]
    # short rails keep the Metal2 minimum area
    if {$x2 - $x1 < 0.6} { set x2 [expr {$x1 + 0.6}] }
    rect metal2 $x1 [expr {$yr - $w / 2}] $x2 [expr {$yr + $w / 2}]
    if {[info exists spines($net)]} {
      foreach x $sx { rect via2 [expr {$x - $sw / 2}] [expr {$yr - $w / 2}] [expr {$x + $sw / 2}] [expr {$yr + $w / 2}] }
    }
    foreach {a b} $lx {
      rect via2 $a [expr {$yr - $w / 2}] $b [expr {$yr + $w / 2}]
    }
  }
  set y1 [::tcl::mathfunc::min {*}$ys]
  set y2 [::tcl::mathfunc::max {*}$ys]
  if {[info exists spines($net)]} {
    foreach x $sx { rect metal3 [expr {$x - $sw / 2}] [expr {$y1 - $w / 2}] [expr {$x + $sw / 2}] [expr {$y2 + $w / 2}] }
  } elseif {[info exists linkof($net)]} {
    foreach x $linkof($net) {
      rect metal3 [expr {$x - 0.15}] [expr {$y1 - $w / 2}] [expr {$x + 0.15}] [expr {$y2 + $w / 2}]
    }
  }
}

# ---------------------------------------------------------------- ports

foreach net {bpp bpn lpp lpn trim0 trim1 trim2 trim3 vbn vbnc vbp vcasn vcm cmfb_out cmfb_in vdd vss} {
  set cp [lindex $railsof($net) 0]
  set yr $raily([lindex $cp 0],[lindex $cp 1],$net)
  if {[info exists spines($net)]} {
    lassign $spines($net) sw sx
    set x [lindex $sx 0]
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
