# EMEL drawing vocabulary

# Every coordinate is in um and snaps to the 5 nm grid. The procs paint,
# place and find; none of them routes.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc at {x y} {
    box values [um $x] [um $y] [um $x] [um $y]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a path of straight pieces
# Each piece reaches half the width past its corners, so bends are square.
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Draw a track that ends exactly at its ends
proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.4} {overhang 0}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - $overhang}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + $overhang}]
}

# Stack vias from one metal to another
# pad and cut are half sizes. TopVia1 (via5) has its own, because TopMetal1
# must enclose it by 0.42 um (TV1.d).
proc stack {x y low high {pad 0.25} {cut 0.15}} {
    for {set m $low} {$m < $high} {incr m} {
        set p [expr {$m == 5 ? 0.9 : $pad}]
        set c [expr {$m == 5 ? 0.31 : $cut}]
        rect m$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect m[expr {$m + 1}] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect via$m [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# Drop one small via between two adjacent metals
proc via {low x y} {
    stack $x $y $low [expr {$low + 1}] 0.2 0.1
}

# Draw a substrate or well tie
# The contact is inset from the diffusion's edge. With metal set, Metal1
# covers the whole tie, not just the contact.
proc tap {type x1 y1 x2 y2 {inset 0.15} {metal 1}} {
    set contact [dict get {ptap ptapc ntap ntapc psd psc nsd nsc} $type]
    rect $type $x1 $y1 $x2 $y2
    set lx [expr {min($x1, $x2) + $inset}]
    set ly [expr {min($y1, $y2) + $inset}]
    set hx [expr {max($x1, $x2) - $inset}]
    set hy [expr {max($y1, $y2) - $inset}]
    rect $contact $lx $ly $hx $hy
    if {$metal} { rect m1 $x1 $y1 $x2 $y2 }
}

proc ring {type x1 y1 x2 y2 {width 0.6} {inset 0.15} {metal 1}} {
    tap $type $x1 $y1 $x2 [expr {$y1 + $width}] $inset $metal
    tap $type $x1 [expr {$y2 - $width}] $x2 $y2 $inset $metal
    tap $type $x1 $y1 [expr {$x1 + $width}] $y2 $inset $metal
    tap $type [expr {$x2 - $width}] $y1 $x2 $y2 $inset $metal
}

# Label a net on metal, as a port if asked
proc label_on {name layer x y {port 0}} {
    at $x $y
    label $name c $layer
    if {$port} { port make }
}

# Find a label's position
proc pin {name} {
    box values -999um -999um -999um -999um
    findlabel $name
    set point [lrange [box values] 0 1]
    if {[lindex $point 0] == -999} { error "no label $name" }
    return $point
}

proc bbox {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
    select clear
    return [bbox $name]
}

# Place a kit device by its left edge and one of its horizontal edges
# dir -1 puts the device's top edge at y, dir 1 its bottom edge.
proc place {name device x y dir args} {
    at $x $y
    magic::gencell sg13g2::$device $name {*}$args
    lassign [bbox $name] x1 y1 x2 y2
    set dy [expr {$dir < 0 ? $y - $y2 : $y - $y1}]
    return [shift $name [expr {$x - $x1}] $dy]
}

# Place a guarded MOS and join its fingers
# Drains and sources go to Metal3 buses and the gates to Metal2 at both ends,
# which also gives each gate pad the Metal2 area it lacks (M2.d).
proc fet {name type x y dir w l ng} {
    set finger [expr {$w / double($ng)}]
    set box [place $name $type $x $y $dir w $finger l $l nf $ng guard 1]
    lassign [expr {$ng > 1 ? {D0 S1 G0} : {D S G}}] drain source gate
    lassign [pin $name/$drain] x0 yc
    set pitch [expr {[lindex [pin $name/$source] 0] - $x0}]
    set reach [expr {$finger / 2.0 - 0.03}]
    set drain_y [expr {$yc - $dir * ($reach - 0.4)}]
    set source_y [expr {$yc + $dir * ($reach - 0.4)}]

    # join drains and sources
    for {set i 0} {$i <= $ng} {incr i} {
        set xs [expr {$x0 + $i * $pitch}]
        set bus_y [expr {$i % 2 ? $source_y : $drain_y}]
        rect via2 [expr {$xs - 0.1}] [expr {$bus_y - 0.15}] [expr {$xs + 0.1}] [expr {$bus_y + 0.15}]
    }
    set drain_last [expr {$x0 + 2 * ($ng / 2) * $pitch}]
    set source_last [expr {$x0 + (2 * (($ng - 1) / 2) + 1) * $pitch}]
    wire m3 0.5 $x0 $drain_y $drain_last $drain_y
    wire m3 0.5 [expr {$x0 + $pitch}] $source_y $source_last $source_y

    # join the gates
    lassign [pin $name/$gate] gx gy
    set offset [expr {$gy - $yc}]
    set gx_last [expr {$gx + ($ng - 1) * $pitch}]
    foreach side {1 -1} {
        set inner [expr {$yc + $side * ($offset + 0.095)}]
        set outer [expr {$yc + $side * ($offset + 0.445)}]
        rect m2 [expr {$gx - 0.14}] $inner [expr {$gx_last + 0.14}] $outer
    }
    set gate_y [expr {$yc - $dir * ($offset + 0.27)}]
    return [dict create box $box drain_y $drain_y source_y $source_y x0 $x0 \
        source_first [expr {$x0 + $pitch}] source_last $source_last \
        gate_y $gate_y gx $gx gx_last $gx_last]
}

# Draw an rppd as strips
# Styles are parallel strips of the given strip width, a chain with its ends
# on the same (even) or opposite (odd) sides, or one strip. Strips stand
# space apart and a chain's strips are at most longest long. The result is
# both ends, the one nearer y first. The default spacing of 0.38 um lets the
# EXTBlock added 0.2 um around each poly merge into one shape (EXTB.b, EXTB.c).
proc resistor {name x y dir w l {style single} {strip 1.0} {longest 30.0} {space 0.38}} {
    if {$style eq "single"} {
        return [strips $name $x $y $dir $w $l 1 1 $space]
    } elseif {$style ne "parallel"} {
        set count [expr {int(ceil($l / $longest))}]
        set parity [expr {$style eq "even" ? 0 : 1}]
        if {$count % 2 != $parity} { incr count }
        return [strips $name $x $y $dir $w $l $count 1 $space]
    }

    # join parallel strips at both ends
    set count [expr {int(round($w / $strip))}]
    if {abs($count * $strip - $w) > 1e-6} { error "$name: w=$w is no multiple of $strip" }
    place $name rppd $x $y $dir w $strip l $l bar 0 nx $count res_spacing $space
    set near [expr {$dir < 0 ? "R1" : "R2"}]
    set far [expr {$dir < 0 ? "R2" : "R1"}]
    for {set i 0} {$i < $count} {incr i} {
        lappend nears [pin $name/${near}_$i]
        lappend fars [pin $name/${far}_$i]
    }
    wire m2 0.37 {*}[lindex $nears 0] {*}[lindex $nears end]
    wire m2 0.37 {*}[lindex $fars 0] {*}[lindex $fars end]
    return [list [lindex $nears 0] [lindex $fars 0]]
}

# Draw an rppd of count strips in series, l long in all
# The strips are joined in turn at their far and near ends, so an odd count
# puts the ends on opposite sides. guard 0 leaves out the generator's ring.
# The result is both ends, the one nearer y first.
proc strips {name x y dir w l count {guard 1} {space 0.38}} {
    set extra [expr {$guard ? {} : {guard 0}}]
    place $name rppd $x $y $dir w $w l [expr {double($l) / $count}] bar 0 nx $count res_spacing $space {*}$extra
    set near [expr {$dir < 0 ? "R1" : "R2"}]
    set far [expr {$dir < 0 ? "R2" : "R1"}]
    if {$count == 1} {
        return [list [pin $name/$near] [pin $name/$far]]
    }
    for {set i 0} {$i < $count} {incr i} {
        lappend nears [pin $name/${near}_$i]
        lappend fars [pin $name/${far}_$i]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set ends [expr {$i % 2 ? $nears : $fars}]
        wire m2 0.3 {*}[lindex $ends $i] {*}[lindex $ends [expr {$i + 1}]]
    }
    set last [expr {$count % 2 ? $fars : $nears}]
    return [list [lindex $nears 0] [lindex $last end]]
}

# Place one upright resistor strip with its top at the given height
# The strip has no guard ring, and each end gets a Metal2 pad. The result is
# the strip's centre x and the heights of its top and bottom pads.
proc strip {name type w l x top} {
    set head [expr {$type eq "rsil" ? 0.35 : 0.43}]
    set y [expr {$top - $l - 2 * $head}]
    at $x $y
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0
    set cx [expr {$x + $w / 2.0}]
    set pad [expr {$type eq "rsil" ? 0.15 : 0.19}]
    set ends [list [expr {$top - $pad}] [expr {$y + $pad}]]
    foreach end $ends { rect m2 [expr {$cx - 0.2}] [expr {$end - 0.2}] [expr {$cx + 0.2}] [expr {$end + 0.2}] }
    return [list $cx {*}$ends]
}

# Read the kit's npn cells
# Magic keeps their layers only when the GDS is read as read-only.
proc read_npn {args} {
    gds readonly true
    gds rescale false
    foreach gds $args { gds read $gds }
}

# Write a block's GDS, then its cells
# Saving renames the top cell after its path, so the GDS goes first. The
# generated child cells are saved into their own folder.
proc write_block {cell gds folder} {
    select top cell
    gds write $gds
    file mkdir $folder
    foreach child [cellname list children $cell] {
        cellname filepath $child $folder
    }
    writeall force {*}[cellname list children $cell]
    save build/layout/$cell
}
