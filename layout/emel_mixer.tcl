# EMEL mixer layout

# Size the devices
set re_w 2;      set re_l 24.13
set rer_l 30.9
set rebp_w 10;   set rebp_l 2.67
set rb_l 57;     set rbr_l 570
set rf_w 4;      set rf_l 16.2
set rsd_l 24.4;  set rst_w 4;  set rst_l 4.7
set rtg_l 38;    set rss_l 49; set rbf_l 48
set rl_l 38.3;   set rsg_l 380
set cin_w 31.6;  set cebp_w 141; set cf_w 30.2
set ctg_w 73;    set cbf_w 63;   set cif_w 44.7; set csg_w 25.8
set mb_w 340;    set mb_ng 34
set mpf_w 400;   set mpf_l 0.45; set mpf_ng 20
set mpd_w 20;    set mpd_ng 2
set tail_fingers 22
set tail_w 10;   set ms_w 5

# Set the drawing pitches
set npn_pitch 6.7
set finger_pitch 1.8
set npn_gds build/layout/npn13G2_nx1.gds
set gds_out build/layout/emel_mixer.gds
source layout/draw.tcl

# Place one npn unit by its origin
proc unit {x y} {
    box values 0 0 0 0
    getcell npn13G2_nx1 child 0 0 parent [um $x] [um $y]
}

# Draw a chain of upright rppd strips
# The strips stand pitch apart with their tops at one height, joined in turn
# at the far and near ends, so that an even count leaves both free ends on
# the side given. The result is the free ends' pads, first strip first.
proc chain {name w l count x pitch top side} {
    set piece [expr {$l / double($count)}]
    for {set k 0} {$k < $count} {incr k} {
        lappend pads [strip ${name}_$k rppd $w $piece [expr {$x + $k * $pitch}] $top]
    }
    set first [expr {$side eq "top" ? 2 : 1}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set index [expr {$k % 2 ? 3 - $first : $first}]
        hwire m2 [lindex $pads $k $index] [expr {[lindex $pads $k 0] - 0.2}] \
            [expr {[lindex $pads [expr {$k + 1}] 0] + 0.2}] 0.4
    }
    set end [expr {$side eq "top" ? 1 : 2}]
    return [list [list [lindex $pads 0 0] [lindex $pads 0 $end]] \
        [list [lindex $pads end 0] [lindex $pads end $end]]]
}

# Place a guarded one-finger MOS of a few um
# Its source is tied to its own guard ring on Metal1, the drain rises on
# Metal3 above the ring and the gate drops on Metal2 below it. Both gate
# contacts are kept, because with one the generator leaves too little pSD
# past the channel (pSD.i, pSD.j), and the unused top pad is lengthened for
# M2.d. The result is the drain's top and the gate's foot.
proc small_fet {name type x y w} {
    lassign [place $name $type $x $y 1 w $w l 0.5 nf 1 guard 1 topc 1 botc 1] x1 y1 x2 y2
    lassign [pin $name/D] dx dy
    lassign [pin $name/S] sx sy
    lassign [pin $name/G] gx gy
    set centre [expr {($y1 + $y2) / 2.0}]
    set low [expr {min($gy, 2 * $centre - $gy)}]
    set high [expr {max($gy, 2 * $centre - $gy)}]
    rect m1 [expr {$sx - 0.15}] [expr {$sy - 0.2}] [expr {$x2 - 0.3}] [expr {$sy + 0.2}]
    rect via2 [expr {$dx - 0.1}] [expr {$dy - 0.15}] [expr {$dx + 0.1}] [expr {$dy + 0.15}]
    vwire m3 $dx [expr {$dy - 0.25}] [expr {$y2 + 1.0}] 0.4
    rect m2 [expr {$gx - 0.14}] [expr {$y1 - 1.0}] [expr {$gx + 0.14}] $low
    rect m2 [expr {$gx - 0.14}] $high [expr {$gx + 0.14}] [expr {$high + 0.6}]
    return [list [list $dx [expr {$y2 + 1.0}]] [list $gx [expr {$y1 - 1.0}]]]
}

# Tie a guarded MOS ring at its side to a via stack outside it
proc ring_tie {box side y reach top} {
    lassign $box x1 y1 x2 y2
    if {$side eq "right"} {
        set edge [expr {$x2 - 0.8}]
        set out [expr {$x2 + $reach}]
        rect m1 $edge [expr {$y - 0.25}] [expr {$out + 0.25}] [expr {$y + 0.25}]
    } else {
        set edge [expr {$x1 + 0.8}]
        set out [expr {$x1 - $reach}]
        rect m1 [expr {$out - 0.25}] [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
    }
    stack $out $y 1 $top
    return $out
}

# Read the npn unit
puts "emel_mixer: reading $npn_gds"
file delete -force $gds_out
read_npn $npn_gds
load emel_mixer
drc off
select top cell

# Place the Q3 row
# The replica stands at the centre of the ten units and a dummy at each end.
puts "emel_mixer: drawing the Q3 row"
set order {x a b c d e r f g h i j x}
set fold_y 7.0
set irep_y 8.5
set replica_y -6.5
set base_y -7.7
set resistor_top -10.0
for {set i 0} {$i < [llength $order]} {incr i} {
    set tag [lindex $order $i]
    set ox [expr {$i * $npn_pitch}]
    set column($tag) $ox
    unit $ox 0

    # tie a dummy to the ring
    if {$tag eq "x"} {
        rect m1 [expr {$ox - 0.25}] 1.01 [expr {$ox + 0.25}] 5.18
        rect m1 [expr {$ox - 0.25}] -4.73 [expr {$ox + 0.25}] -1.02
        set side [expr {$i == 0 ? -1 : 1}]
        set ring_x [expr {$ox + $side * 4.45}]
        wire m2 0.3 [expr {$ox + $side * 0.9}] 0 $ring_x 0
        via 1 $ring_x 0
        continue
    }
    lassign [expr {$tag eq "r" ? [list $irep_y $replica_y] : [list $fold_y $base_y]}] collector_y base_bus

    # run collector and base to their buses
    rect m1 [expr {$ox - 0.25}] 1.01 [expr {$ox + 0.25}] 2.65
    via 1 $ox 2.4
    vwire m2 $ox 2.4 $collector_y
    via 2 $ox $collector_y
    rect m1 [expr {$ox - 0.25}] -2.65 [expr {$ox + 0.25}] -1.02
    via 1 $ox -2.4
    vwire m2 $ox -2.4 $base_bus
    via 2 $ox $base_bus

    # drop the emitter to its resistor
    set ex [expr {$ox + 2.4}]
    rect m2 [expr {$ox + 0.9}] -0.15 [expr {$ex + 0.2}] 0.15
    set length [expr {$tag eq "r" ? $rer_l : $re_l}]
    set name [expr {$tag eq "r" ? "xrer" : "xre$tag"}]
    lassign [strip $name rppd $re_w $length [expr {$ex - $re_w / 2.0}] $resistor_top] cx top bottom
    vwire m2 $ex 0.15 $top
    set emitter_pad($tag) [list $cx $bottom]
}
set row_right [expr {([llength $order] - 1) * $npn_pitch}]
ring ptap -4.75 -4.73 [expr {$row_right + 4.75}] 5.18
hwire m3 $fold_y -21.5 [expr {$column(j) + 0.4}] 0.6
hwire m3 $irep_y -90.0 [expr {$column(r) + 0.3}] 0.4

# Join the emitter resistors at degen
# Their far ends meet on a Metal3 bus, which passes over the longer replica
# resistor without touching it.
set degen_y [lindex $emitter_pad(a) 1]
set gnd_y -44.0
foreach tag {a b c d e f g h i j} {
    stack {*}$emitter_pad($tag) 2 3
}
hwire m3 $degen_y [expr {[lindex $emitter_pad(a) 0] - 0.25}] 93.25 0.6
lassign $emitter_pad(r) cx bottom
vwire m2 $cx $bottom $gnd_y
via 2 $cx $gnd_y

# Place the degeneration bypass
lassign [strip xrebp rppd $rebp_w $rebp_l 88 [expr {$degen_y + 0.19}]] cx top bottom
stack $cx $top 2 3
vwire m2 $cx $bottom $gnd_y
via 2 $cx $gnd_y
# The kit allows at most 5625 um2 of MIM in one device (MIM.g), so the
# bypass is cut into four quarters of equal size in parallel, their plates
# bridged on TopMetal1 and Metal5 across the gaps.
set quarter [expr {$cebp_w / 2.0}]
set cell [expr {$quarter + 1.2}]
set gap 2.0
set left [expr {$column(r) - $gap / 2.0 - $cell}]
foreach {i j} {0 0 1 0 0 1 1 1} {
    set top [expr {-50.0 - (1 - $j) * ($cell + $gap)}]
    lassign [place xcebp$i$j cap_cmim [expr {$left + $i * ($cell + $gap)}] $top -1 \
        w $quarter l $quarter wmax 150 lmax 150] x1 y1 x2 y2
}
set inner_x [expr {$left + $cell}]
set inner_y [expr {-50.0 - $cell}]
foreach j {0 1} {
    set yc [expr {-50.0 - $cell / 2.0 - (1 - $j) * ($cell + $gap)}]
    rect m6 [expr {$inner_x - 1.5}] [expr {$yc - 1.0}] [expr {$inner_x + $gap + 1.5}] [expr {$yc + 1.0}]
    set yb [expr {$yc + $cell / 4.0}]
    rect m5 [expr {$inner_x - 0.5}] [expr {$yb - 0.5}] [expr {$inner_x + $gap + 0.5}] [expr {$yb + 0.5}]
}
foreach i {0 1} {
    set xc [expr {$left + $cell / 2.0 + $i * ($cell + $gap)}]
    rect m6 [expr {$xc - 1.0}] [expr {$inner_y - $gap - 1.5}] [expr {$xc + 1.0}] [expr {$inner_y + 1.5}]
    set xb [expr {$xc + $cell / 4.0}]
    rect m5 [expr {$xb - 0.5}] [expr {$inner_y - $gap - 0.5}] [expr {$xb + 0.5}] [expr {$inner_y + 0.5}]
}
rect m6 36.1 [expr {$y2 - 1.5}] 37.9 -46.7
stack 37 -47.6 4 6
vwire m4 37 -47.6 $degen_y 0.6
via 3 37 $degen_y
rect m5 43.5 [expr {$y2 - 0.2}] 44.5 $gnd_y
stack 44 $gnd_y 3 5
hwire m3 $gnd_y -62 125.75 0.6

# Ground the Q3 ring
set corner_x [expr {$row_right + 4.45}]
stack $corner_x -4.43 1 2
vwire m2 $corner_x -4.43 $gnd_y
via 2 $corner_x $gnd_y

# Place the base feed and the replica base feed
# Both are chains whose free ends stand at the top, irep on the right for R_B
# and on the left for the replica's feed.
puts "emel_mixer: drawing the base feeds"
lassign [chain xrbr 0.5 $rbr_l 20 -90 2.0 -5.5 top] irep_end replica_end
lassign $irep_end x y
vwire m2 $x $y $irep_y
via 2 $x $irep_y
lassign $replica_end x y
stack $x $y 2 3
vwire m3 $x $y $replica_y
hwire m3 $replica_y [expr {$x - 0.2}] [expr {$column(r) + 0.3}] 0.4
lassign [chain xrb 0.5 $rb_l 2 -8 2.0 -5.5 top] base_end irep_end
lassign $irep_end x y
vwire m2 $x $y $irep_y
via 2 $x $irep_y
lassign $base_end x y
vwire m2 $x $y $base_y
via 2 $x $base_y

# Place the RF coupling capacitor
# It stands at the head of the Q3 row under the base bus, because every
# femtofarad on base costs conversion gain against lnaout's high impedance.
lassign [place xcin cap_cmim -42.2 -9.2 -1 w $cin_w l $cin_w wmax 150 lmax 150] x1 y1 x2 y2
rect m5 [expr {$x2 - 1.5}] [expr {$y2 - 0.2}] [expr {$x2 - 0.5}] [expr {$base_y + 0.5}]
stack [expr {$x2 - 1.0}] $base_y 3 5
hwire m3 $base_y [expr {$x2 - 1.25}] [expr {$column(j) + 0.4}] 0.6
set rf_y [expr {($y1 + $y2) / 2.0}]
rect m6 [expr {$x1 - 2.9}] [expr {$rf_y - 0.9}] [expr {$x1 + 1.6}] [expr {$rf_y + 0.9}]
stack [expr {$x1 - 2.0}] $rf_y 3 6
set rf_pin [list [expr {$x1 - 2.0}] $rf_y]

# Place C_F over the fold bus
puts "emel_mixer: drawing the fold and the switching pair"
lassign [place xcf cap_cmim 5 11 1 w $cf_w l $cf_w wmax 150 lmax 150] cf_x1 cf_y1 cf_x2 cf_y2
rect m6 19.1 6.1 20.9 12.5
stack 20 $fold_y 3 6

# Place Q4 and Q5 side by side
# Q5 is mirrored about the pair's centre line. Both emitters meet on one
# Metal2 strip there, and the node rises to the tail's drain track and the
# C_F bottom plate.
set pair_y 20.0
set q4_x 46.0
set q5_x [expr {$q4_x + $npn_pitch}]
set pair_x [expr {($q4_x + $q5_x) / 2.0}]
set pair_node 26.4
set lo_y 14.2
unit $q4_x $pair_y
unit $q5_x $pair_y
sideways
rect m2 [expr {$q4_x + 0.9}] [expr {$pair_y - 0.15}] [expr {$q5_x - 0.9}] [expr {$pair_y + 0.15}]
vwire m2 $pair_x $pair_y $pair_node
stack $pair_x $pair_node 2 5
rect m5 [expr {$cf_x2 - 0.6}] [expr {$pair_node - 0.5}] [expr {$pair_x + 0.25}] [expr {$pair_node + 0.5}]
foreach x [list $q4_x $q5_x] {
    rect m1 [expr {$x - 0.25}] [expr {$pair_y + 1.01}] [expr {$x + 0.25}] [expr {$pair_y + 2.65}]
    via 1 $x [expr {$pair_y + 2.4}]
    vwire m2 $x [expr {$pair_y + 2.4}] 28.0
    stack $x 28.0 2 4
    rect m1 [expr {$x - 0.25}] [expr {$pair_y - 2.65}] [expr {$x + 0.25}] [expr {$pair_y - 1.02}]
    via 1 $x [expr {$pair_y - 2.4}]
    vwire m2 $x [expr {$pair_y - 2.4}] $lo_y
    via 2 $x $lo_y
}
hwire m3 $lo_y [expr {$q4_x - 3.5}] [expr {$q4_x + 0.2}] 0.4
hwire m3 $lo_y [expr {$q5_x - 0.2}] [expr {$q5_x + 3.5}] 0.4
set pair_ring [list [expr {$q4_x - 4.75}] [expr {$pair_y - 4.73}] [expr {$q5_x + 4.75}] [expr {$pair_y + 5.18}]]
ring ptap {*}$pair_ring
lassign $pair_ring px1 py1 px2 py2
stack [expr {$px1 + 0.3}] [expr {$py1 + 0.3}] 1 2
vwire m2 [expr {$px1 + 0.3}] [expr {$py1 + 0.3}] 4.88
stack [expr {$px1 + 0.3}] 4.88 1 2

# Draw the tail row
# xmt's 22 one-finger cells stand either side of the diode's finger, and
# xms takes the last slot. Drains and sources take Metal3 tracks over the
# cells, the gates a bus below them.
puts "emel_mixer: drawing the tail and bleed row"
set row_x 62.0
set row_y 17.625
set cy [expr {$row_y + $tail_w / 2.0 + 0.275}]
set gate_bus [expr {$row_y + 0.15}]
set isw_y [expr {$gate_bus - 0.8}]
set tracks [dict create pair_emitter [expr {$cy + 3.5}] bleed_gate [expr {$cy + 1.5}] \
    sink_source [expr {$cy - 1.5}] diode_source [expr {$cy - 2.5}] tail_source [expr {$cy - 3.5}]]
set fingers {}
for {set i 0} {$i < $tail_fingers / 2} {incr i} { lappend fingers t }
lappend fingers d
for {set i 0} {$i < $tail_fingers / 2} {incr i} { lappend fingers t }
lappend fingers - s
set nets {t {pair_emitter tail_gate tail_source} d {isw isw diode_source} s {bleed_gate isw sink_source}}
for {set i 0} {$i < [llength $fingers]} {incr i} {
    set tag [lindex $fingers $i]
    if {$tag eq "-"} continue
    set x [expr {$row_x + $i * $finger_pitch}]
    set w [expr {$tag eq "s" ? $ms_w : $tail_w}]
    set name [dict get {t xmt d xmd s xms} $tag]$i
    at $x [expr {$cy - $w / 2.0 - 0.275}]
    magic::gencell sg13g2::sg13_hv_nmos $name w $w l 0.5 nf 1 guard 0 topc 0 botc 1
    set cx [expr {$x + 0.59}]
    lassign [dict get $nets $tag] drain gate source
    foreach {net dx} [list $drain -0.44 $source 0.44] {
        if {![dict exists $tracks $net]} continue
        set y [dict get $tracks $net]
        rect via2 [expr {$cx + $dx - 0.1}] [expr {$y - 0.15}] [expr {$cx + $dx + 0.1}] [expr {$y + 0.15}]
        lappend reach($net) [expr {$cx + $dx}]
    }
    set gy [expr {$cy - $w / 2.0 - 0.125}]
    if {$gate eq "tail_gate"} {
        rect m2 [expr {$cx - 0.14}] [expr {$gy - 0.45}] [expr {$cx + 0.14}] $gy
        rect via2 [expr {$cx - 0.1}] [expr {$gate_bus - 0.15}] [expr {$cx + 0.1}] [expr {$gate_bus + 0.15}]
        lappend reach(tail_gate) $cx
    } else {
        rect m2 [expr {$cx - 0.14}] $isw_y [expr {$cx + 0.14}] $gy
        via 2 $cx $isw_y
        lappend reach(isw) $cx
    }
    if {$tag eq "d"} {
        rect m1 [expr {$cx - 0.59}] [expr {$gy - 0.105}] $cx [expr {$gy + 0.45}]
    }
}
set row_right [expr {$row_x + ([llength $fingers] - 1) * $finger_pitch + 1.18}]
set tap_y [expr {$row_y + $tail_w + 1.55}]
tap ptap [expr {$px2 - 0.6}] $tap_y [expr {$row_right + 0.5}] [expr {$tap_y + 0.6}]
rect m1 [expr {$px2 - 0.6}] [expr {$py2 - 0.3}] $px2 [expr {$tap_y + 0.3}]

# Run the row's tracks
set xrst_x 110.0
set xrsd_x 116.0
set xrss_x 118.0
set xrtg_x 90.0
set xrbf_x 120.0
set bleed_x 99.0
set tail_gate_x 124.0
hwire m3 [dict get $tracks pair_emitter] [expr {$pair_x - 0.25}] [expr {[lindex $reach(pair_emitter) end] + 0.25}] 0.4
hwire m3 [dict get $tracks tail_source] [expr {[lindex $reach(tail_source) 0] - 0.25}] [expr {$xrst_x + $rst_w / 2.0 + 0.2}] 0.4
hwire m3 [dict get $tracks diode_source] [expr {[lindex $reach(diode_source) 0] - 0.25}] [expr {$xrsd_x + 0.7}] 0.4
hwire m3 [dict get $tracks sink_source] [expr {[lindex $reach(sink_source) 0] - 0.25}] [expr {$xrss_x + 0.7}] 0.4
hwire m3 [dict get $tracks bleed_gate] [expr {$bleed_x - 0.25}] [expr {$xrbf_x + 0.45}] 0.4
hwire m3 $gate_bus [expr {[lindex $reach(tail_gate) 0] - 0.2}] [expr {$tail_gate_x + 0.25}] 0.4
hwire m3 $isw_y [expr {[lindex $reach(isw) 0] - 0.2}] [expr {[lindex $reach(isw) end] + 0.2}] 0.4

# Place the source resistors below their tracks
foreach {name w l x net} [list xrst $rst_w $rst_l $xrst_x tail_source xrsd 1 $rsd_l $xrsd_x diode_source \
        xrss 1 $rss_l $xrss_x sink_source] {
    set y [dict get $tracks $net]
    lassign [strip $name rppd $w $l $x [expr {$y + 0.19}]] cx top bottom
    via 2 $cx $top
    vwire m2 $cx $bottom $gnd_y
    via 2 $cx $gnd_y
}

# Place the tail gate filter
lassign [chain xrtg 0.5 $rtg_l 2 $xrtg_x 2.0 16.0 top] isw_end gate_end
lassign $isw_end x y
stack $x $y 2 3
vwire m3 $x $y $isw_y
lassign $gate_end x y
stack $x $y 2 4
vwire m4 $x $y $gate_bus
via 3 $x $gate_bus
lassign [place xctg cap_cmim 127 -52 1 w $ctg_w l $ctg_w wmax 150 lmax 150] x1 y1 x2 y2
rect m6 [expr {$tail_gate_x - 0.9}] [expr {$gate_bus - 0.9}] [expr {$x1 + 1.5}] [expr {$gate_bus + 0.9}]
stack $tail_gate_x $gate_bus 3 6
rect m5 [expr {$x1 - 1.5}] [expr {$gnd_y - 0.5}] [expr {$x1 + 0.2}] [expr {$gnd_y + 0.5}]
stack [expr {$x1 - 1.25}] $gnd_y 3 5

# Place the IF load above the pair
puts "emel_mixer: drawing the IF load and the bleed"
set mb [fet xmb sg13_hv_pmos 40 31 1 $mb_w 1 $mb_ng]
set if_y [dict get $mb drain_y]
set vcc_y [dict get $mb source_y]
lassign [dict get $mb box] mx1 my1 mx2 my2
set filter_y [expr {$my1 + $my2 - [dict get $mb gate_y]}]
set rl_x 92.0
hwire m3 $if_y [dict get $mb x0] [expr {$rl_x + 0.75}] 0.5
vwire m4 $q4_x 28.0 45.4 0.5
via 3 $q4_x $if_y
vwire m4 $q5_x 28.0 $vcc_y 0.5
via 3 $q5_x $vcc_y
lassign [strip xrl rppd 1 $rl_l $rl_x [expr {$if_y - 0.19 + $rl_l + 0.86}]] cx top bottom
via 2 $cx $bottom
stack $cx $top 2 4
vwire m4 $cx $top $vcc_y
via 3 $cx $vcc_y
set tie [ring_tie [dict get $mb box] right [expr {($my1 + $my2) / 2.0}] 1.3 3]
vwire m3 $tie [expr {($my1 + $my2) / 2.0}] $vcc_y 0.5

# Filter the LO at the IF node
lassign [place xcif cap_cmim 40 47 1 w $cif_w l $cif_w wmax 150 lmax 150] x1 y1 x2 y2
rect m6 [expr {$q4_x - 0.9}] 44.5 [expr {$q4_x + 0.9}] [expr {$y1 + 1.5}]
stack $q4_x 45.4 4 6
rect m5 84.5 44.3 85.5 [expr {$y1 + 0.2}]
stack 85 44.8 4 5
vwire m4 85 44.8 [expr {$tap_y + 0.3}] 0.5
stack 85 [expr {$tap_y + 0.3}] 1 4

# Place the bleed mirror diode
set mpd [fet xmpd sg13_hv_pmos 96 31 1 $mpd_w 1 $mpd_ng]
set diode_x [dict get $mpd gx]
wire m3 0.5 $diode_x [dict get $mpd drain_y] $diode_x [dict get $mpd gate_y]
stack $diode_x [dict get $mpd gate_y] 2 3
vwire m4 $bleed_x [dict get $tracks bleed_gate] [dict get $mpd drain_y] 0.5
via 3 $bleed_x [dict get $tracks bleed_gate]
via 3 $bleed_x [dict get $mpd drain_y]
lassign [dict get $mpd box] dx1 dy1 dx2 dy2
set tie [ring_tie [dict get $mpd box] left [expr {($dy1 + $dy2) / 2.0}] 1.4 3]
vwire m3 $tie [expr {($dy1 + $dy2) / 2.0}] $vcc_y 0.5

# Filter the bleed gate
lassign [chain xrbf 0.5 $rbf_l 2 $xrbf_x 2.0 [expr {25.0 + $rbf_l / 2.0 + 0.86}] bottom] gate_end filter_end
lassign $gate_end x y
stack $x $y 2 3
vwire m3 $x $y [dict get $tracks bleed_gate]
lassign $filter_end x y
stack $x $y 2 4
vwire m4 $x $y $filter_y
via 3 $x $filter_y
set filter_x [expr {[dict get $mb gx_last] + 0.3}]
stack $filter_x $filter_y 2 3
lassign [place xcbf cap_cmim 127 28 1 w $cbf_w l $cbf_w wmax 150 lmax 150] x1 y1 x2 y2
hwire m3 $filter_y [expr {$filter_x - 0.25}] [expr {$x1 - 1.1 + 0.25}] 0.5
rect m5 [expr {$x1 - 1.4}] [expr {$filter_y - 0.5}] [expr {$x1 + 0.2}] [expr {$filter_y + 0.5}]
stack [expr {$x1 - 1.1}] $filter_y 3 5
set vcc_tab_y 35.0
rect m6 [expr {$x1 - 2.9}] [expr {$vcc_tab_y - 0.9}] [expr {$x1 + 1.6}] [expr {$vcc_tab_y + 0.9}]
stack [expr {$x1 - 2.0}] $vcc_tab_y 3 6
vwire m3 [expr {$x1 - 2.0}] $vcc_tab_y $vcc_y 0.5
hwire m3 $vcc_y [dict get $mb source_first] [expr {$x1 - 1.75}] 0.5

# Join vcc along the top of the pair
set rail_y 45.0
hwire m3 $rail_y -41.25 86.25 0.6
vwire m3 86.0 $vcc_y $rail_y 0.5

# Place the fold supply switch and R_F
puts "emel_mixer: drawing the fold supply and the power-down switches"
set mpf [fet xmpf sg13_hv_pmos -22 34.7 -1 $mpf_w $mpf_l $mpf_ng]
set supply_y [dict get $mpf drain_y]
set source_y [dict get $mpf source_y]
lassign [dict get $mpf box] fx1 fy1 fx2 fy2
lassign [strip xrf rppd $rf_w $rf_l 0 [expr {$supply_y + 0.19}]] cx top bottom
hwire m3 $supply_y [dict get $mpf x0] [expr {$cx + 0.25}] 0.5
via 2 $cx $top
vwire m2 $cx $bottom $fold_y
via 2 $cx $fold_y
hwire m3 $source_y -24.25 [dict get $mpf source_last] 0.5
ring_tie [dict get $mpf box] left $source_y 2.0 4
vwire m4 -24.0 $source_y $rail_y 0.5
via 3 -24.0 $rail_y

# Place the power-down logic left of the fold bus
# Sources sit on their own guard rings. The NMOS rings are strapped on Metal1
# to the Q3 ring and the PMOS rings to a vcc riser.
set pd_low -4.6
set pd_bar_y 4.5
lassign [small_fet xmpr sg13_hv_pmos -40 -3.5 4] mpr_drain mpr_gate
lassign [small_fet xmpi sg13_hv_pmos -34 -3.5 1] mpi_drain mpi_gate
lassign [small_fet xmni sg13_hv_nmos -28 -3.5 1] mni_drain mni_gate
lassign [small_fet xmnf sg13_hv_nmos -22 -3.5 1] mnf_drain mnf_gate
set strap_y -3.9
foreach name {xmpr xmpi xmni xmnf} {
    lassign [bbox $name] x1 y1 x2 y2
    set inset [expr {[string match xmp* $name] ? 0.75 : 0.45}]
    rect m1 [expr {$x1 + $inset}] [expr {$strap_y - 0.15}] [expr {$x1 + $inset + 0.3}] [expr {$y1 + $inset + 0.15}]
    set corner($name) [expr {$x1 + $inset}]
}
rect m1 -41.25 [expr {$strap_y - 0.15}] [expr {$corner(xmpi) + 0.3}] [expr {$strap_y + 0.15}]
rect m1 $corner(xmni) [expr {$strap_y - 0.15}] -4.5 [expr {$strap_y + 0.15}]
stack -41.0 $strap_y 1 4
vwire m4 -41.0 $strap_y $rail_y 0.5
via 3 -41.0 $rail_y

# join the inverter
foreach gate [list $mpi_gate $mni_gate $mnf_gate] {
    stack {*}$gate 2 3
}
hwire m3 $pd_low [expr {[lindex $mpi_gate 0] - 0.25}] -17.75 0.4
foreach drain [list $mpi_drain $mni_drain] {
    lassign $drain x y
    vwire m3 $x $y $pd_bar_y 0.4
}
hwire m3 $pd_bar_y -36.2 [expr {[lindex $mni_drain 0] + 0.2}] 0.4
stack {*}$mpr_gate 2 3
hwire m3 $pd_low [expr {[lindex $mpr_gate 0] - 0.2}] -35.75 0.4
vwire m4 -36.0 $pd_low $pd_bar_y 0.5
via 3 -36.0 $pd_low
via 3 -36.0 $pd_bar_y
lassign $mnf_drain x y
vwire m3 $x $y $fold_y 0.4

# Place the switch's gate filter
set pd_y 41.5
set switch_y 42.5
lassign [chain xrsg 0.5 $rsg_l 14 -100 2.0 40.0 top] pd_end switch_end
lassign $pd_end x y
stack $x $y 2 3
vwire m3 $x $y $pd_y 0.4
lassign $switch_end x y
stack $x $y 2 4
vwire m4 $x $y $switch_y 0.4
via 3 $x $switch_y
lassign [place xcsg cap_cmim -70 12 1 w $csg_w l $csg_w wmax 150 lmax 150] x1 y1 x2 y2
set csg_x [expr {($x1 + $x2) / 2.0}]
rect m6 [expr {$csg_x - 0.9}] [expr {$y2 - 1.5}] [expr {$csg_x + 0.9}] [expr {$switch_y + 0.9}]
stack $csg_x $switch_y 3 6
set csg_gnd [expr {$csg_x + 8.0}]
rect m5 [expr {$csg_gnd - 0.5}] [expr {$y2 - 0.2}] [expr {$csg_gnd + 0.5}] 44.0
stack $csg_gnd 43.7 4 5

# run pd and switch_gate
hwire m3 $pd_y [expr {[lindex $pd_end 0] - 0.2}] -17.8 0.4
vwire m4 -18.0 $pd_low $pd_y 0.5
via 3 -18.0 $pd_low
via 3 -18.0 $pd_y
lassign $mpr_drain x y
via 2 $x $y
vwire m2 $x $y $switch_y 0.4
via 2 $x $switch_y
set gate_x [expr {[dict get $mpf gx_last] + 0.3}]
set gate_y [dict get $mpf gate_y]
stack $gate_x $gate_y 2 3
vwire m3 $gate_x $gate_y $switch_y 0.5
hwire m3 $switch_y [expr {[lindex $switch_end 0] - 0.2}] [expr {$gate_x + 0.25}] 0.4

# Ring the block with ptap
select top cell
lassign [box values] bx1 by1 bx2 by2
set ring_box [list [expr {$bx1 - 3.0}] [expr {$by1 - 3.0}] [expr {$bx2 + 3.0}] [expr {$by2 + 3.0}]]
ring ptap {*}$ring_box
lassign $ring_box rx1 ry1 rx2 ry2
hwire m3 $gnd_y [expr {$rx1 + 0.3}] -61.7 0.6
stack [expr {$rx1 + 0.3}] $gnd_y 1 3
vwire m4 $csg_gnd 43.7 [expr {$ry2 - 0.3}] 0.5
stack $csg_gnd [expr {$ry2 - 0.3}] 1 4

# Label the ports in order
label_on vcc m3 0 $rail_y 1
label_on gnd m3 0 $gnd_y 1
label_on rf m3 {*}$rf_pin 1
label_on lo_p m3 [expr {$q4_x - 3.0}] $lo_y 1
label_on lo_n m3 [expr {$q5_x + 3.0}] $lo_y 1
label_on if m3 60.0 $if_y 1
label_on irep m3 -30.0 $irep_y 1
label_on isw m3 [lindex $reach(isw) end] $isw_y 1
label_on pd m3 -50.0 $pd_y 1

# Label the inner nets
label_on base m3 0.0 $base_y
label_on replica_base m3 0.0 $replica_y
label_on replica_emitter m2 [expr {$column(r) + 2.4}] -5.0
foreach tag {a b c d e f g h i j} {
    label_on emitter_$tag m2 [expr {$column($tag) + 2.4}] -5.0
}
label_on degen m3 20.0 $degen_y
label_on fold m3 30.0 $fold_y
label_on fold_supply m3 -10.0 $supply_y
label_on pair_emitter m3 60.0 [dict get $tracks pair_emitter]
label_on tail_gate m3 108.0 $gate_bus
foreach net {tail_source diode_source sink_source} {
    label_on $net m3 [expr {$xrst_x - 1.0}] [dict get $tracks $net]
}
label_on bleed_gate m3 108.0 [dict get $tracks bleed_gate]
label_on bleed_filter m3 110.0 $filter_y
label_on switch_gate m3 -30.0 $switch_y
label_on pd_bar m3 -30.0 $pd_bar_y

# Write the GDS, then the cells
puts "emel_mixer: writing $gds_out"
write_block emel_mixer $gds_out build/layout/mixer
quit -noprompt
