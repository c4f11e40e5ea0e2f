# EMEL LO buffer layout

# Size the devices
set rl_w 1;      set rl_l 16
set rb_w 0.5;    set rb_l 38.3
set rbias_w 1;   set rbias_l 80.5;  set rbias_strips 7
set rs_w 1;      set rs_l 64;       set rs_strips 5
set rst_w 1;     set rst_l 6.2
set c_w 25.8;    set c_l 25.8
set mos_w 8;     set mos_l 1

# Set the drawing pitches
# The pair stands on x = 0, every p-side device on the left and its n-side
# twin mirrored on the right.
set npn_x 4.0
set fet_pitch 2.04
set track_pitch 0.8
set row_y -21.5
set npn_gds build/layout/npn13G2_nx1.gds
set gds_out build/layout/emel_lobuf.gds
source layout/draw.tcl

# Join a mirrored pair of pads and a third one on a Metal3 line
# The line runs at the pair's height from -half to half, and the third pad
# drops onto it. The result is the line's height.
proc line {pair half third} {
    set y [lindex $pair 0 1]
    foreach end $pair { stack {*}$end 2 3 }
    wire m3 0.5 [expr {-$half}] $y $half $y
    stack {*}$third 2 3
    wire m3 0.5 {*}$third [lindex $third 0] $y
    return $y
}

# Read the npn unit
puts "emel_lobuf: reading $npn_gds"
file delete -force $gds_out
read_npn $npn_gds
load emel_lobuf
select top cell

# Place the pair
puts "emel_lobuf: drawing the pair and its loads"
foreach {name side} {xqp -1 xqn 1} {
    box values 0 0 0 0
    getcell npn13G2_nx1 child 0 0 parent [um [expr {$side * $npn_x}]] 0um
    identify $name
}

# Widen the collector and base rails
# The unit's collector rail spans y 1.01 to 1.25 and its base rail -1.26 to
# -1.02; the emitter is on Metal2 from -0.785 to 0.77.
foreach side {-1 1} {
    set x [expr {$side * $npn_x}]
    rect m1 [expr {$x - 0.925}] 1.02 [expr {$x + 0.925}] 2.0
    rect m1 [expr {$x - 0.975}] -2.0 [expr {$x + 0.975}] -1.02
    stack $x 1.6 1 2
    stack $x -1.6 1 2
}

# Join the emitters
rect m2 [expr {-$npn_x}] -0.4 $npn_x 0.4

# Ring the pair with ptap
# The ring keeps 0.4 um from the npn cells, whose pSD reaches their edge (pSD.b).
set pair_left [expr {-$npn_x - 3.35 - 1.2}]
set pair_low -4.53
set pair_top 4.98
ring psd $pair_left $pair_low [expr {-$pair_left}] $pair_top 0.8 0.2 0

# Place the loads over the collectors
# Both loads are the same upright strip, so they share one width and one
# orientation. Each collector reaches its load by one Metal2 riser.
set load_y 5.8
foreach {name side} {xrln -1 xrlp 1} {
    set x [expr {$side * $npn_x}]
    lassign [strips $name [expr {$x - $rl_w / 2.0}] $load_y 1 $rl_w $rl_l 1 0] bottom top
    wire m2 0.4 $x 1.6 {*}$bottom
    set load_top($side) $top
}

# Hang the bias resistor above the loads
set rbias_y [expr {$load_y + $rl_l + 1.8}]
set rbias_width [expr {$rbias_strips * $rbias_w + ($rbias_strips - 1) * 0.38}]
lassign [strips xrbias [expr {-$rbias_width / 2.0}] $rbias_y 1 $rbias_w $rbias_l $rbias_strips 0] rbias_vcc rbias_bias

# Draw the vcc rail
set vcc_y [line [list $load_top(-1) $load_top(1)] $npn_x $rbias_vcc]

# Place the base resistors beside the pair
# Each stands on the base line, so its base end sits in the line.
puts "emel_lobuf: drawing the base networks"
set rb_x 10.0
set base_y -1.6
foreach {name side} {xrbp -1 xrbn 1} {
    set x [expr {$side * $rb_x}]
    lassign [strips $name [expr {$x - $rb_w / 2.0}] [expr {$base_y - 0.15}] 1 $rb_w $rb_l 1 0] bottom top
    set rb_top($side) $top
}

# Place the input capacitors outside them
# The top plate (TopMetal1) takes the input, as the schematic's terminal order
# asks, so the bottom plate's 9 fF to the substrate loads the base.
set cap_inner 11.8
set cap_y -2.6
set cap_size [expr {$c_w + 1.2}]
foreach {name side} {xcp -1 xcn 1} {
    set x [expr {$side > 0 ? $cap_inner : -$cap_inner - $cap_size}]
    lassign [place $name cap_cmim $x $cap_y 1 w $c_w l $c_l] cx1 cy1 cx2 cy2
    set plate_x($side) [expr {($cx1 + $cx2) / 2.0}]
    set plate_y($side) [expr {($cy1 + $cy2) / 2.0}]

    # run the bottom plate to the base line
    set via_x [expr {$side * ($cap_inner - 0.6)}]
    rect m5 [expr {$side * ($cap_inner + 0.3)}] [expr {$base_y - 0.25}] [expr {$side * ($cap_inner - 0.85)}] [expr {$base_y + 0.25}]
    stack $via_x $base_y 2 5
    wire m2 0.4 [expr {$side * $npn_x}] $base_y $via_x $base_y
}

# Draw the bias line over the base resistors
set bias_y [line [list $rb_top(-1) $rb_top(1)] $rb_x $rbias_bias]

# Draw the tail row
# Every device is a one-finger cell of the same width, because Magic's
# generator gives one device a cell. The diode xmd sits on the axis with five
# tail fingers each side, and the sink xms stands after a dummy. Drains and
# sources rise on Metal2 to the tracks above, and the gates sit on a Metal3
# bus below. A dummy's drain and source go to the tie and its gate to its source.
puts "emel_lobuf: drawing the tail row"
set order {x t t t t t d t t t t t x s x}
set nets {t {pair_emitter tail_source} d {ib diode_source} s {bias sink_source}}
set tracks {sink_source diode_source tail_source ib bias pair_emitter}
set centre [lsearch $order d]
set row_x [expr {-$centre * $fet_pitch - 0.84}]
set row_end [expr {$row_x + ([llength $order] - 1) * $fet_pitch + 1.68}]
set device_top [expr {$row_y + $mos_w + 0.34}]
set tie_y [expr {$row_y + $mos_w + 1.0}]
set gate_y [expr {$row_y + 0.15}]
set k 0
foreach net $tracks {
    set track($net) [expr {$row_y + $mos_w + 3.2 + $track_pitch * $k}]
    incr k
}

# place the fingers
set i 0
foreach tag $order {
    set x [expr {$row_x + $i * $fet_pitch}]
    set cx [expr {$x + 0.84}]
    set name [dict get {t xmt x dummy d xmd s xms} $tag]
    if {$tag in {t x}} { append name _$i }
    at $x $row_y
    magic::gencell sg13g2::sg13_hv_nmos $name w $mos_w l $mos_l nf 1 guard 0 topc 0 botc 1
    if {$tag eq "x"} {
        rect m1 $cx [expr {$row_y + 0.045}] [expr {$cx + 0.84}] [expr {$row_y + 0.5}]
        foreach dx {-0.69 0.69} {
            rect m1 [expr {$cx + $dx - 0.15}] [expr {$device_top - 0.5}] [expr {$cx + $dx + 0.15}] [expr {$tie_y + 0.3}]
        }
    } else {
        lassign [dict get $nets $tag] drain source
        foreach {net dx} [list $drain -0.69 $source 0.69] {
            set xs [expr {$cx + $dx}]
            rect m2 [expr {$xs - 0.1}] [expr {$device_top - 0.1}] [expr {$xs + 0.1}] $track($net)
            via 2 $xs $track($net)
            lappend ends($net) $xs
        }
        via 2 $cx $gate_y
        lappend gates $cx
    }
    incr i
}

# tie the row to the substrate
tap ptap [expr {$row_x - 2.8}] $tie_y $row_end [expr {$tie_y + 0.6}]

# close the diode on the gate bus
set link_x [expr {$row_x - 1.2}]
hwire m3 $gate_y [expr {$link_x - 0.2}] [expr {[lindex $gates end] + 0.2}] 0.4
vwire m2 $link_x $gate_y $track(ib) 0.3
via 2 $link_x $gate_y
via 2 $link_x $track(ib)
lappend ends(ib) $link_x

# take the pair's emitters down the axis
wire m2 0.6 0 0 0 $track(pair_emitter)
stack 0 $track(pair_emitter) 2 3
lappend ends(pair_emitter) 0

# take the bias down the axis on Metal4
stack 0 $bias_y 3 4
stack 0 $track(bias) 3 4
vwire m4 0 $bias_y $track(bias) 0.5
lappend ends(bias) 0

# Place the source resistors beside the row
# The diode's is on the left and the tail's and sink's on the right. Each
# rises to its track on Metal2 from its top end.
puts "emel_lobuf: drawing the source resistors"
set rs_top [expr {$tie_y - 0.3}]
set rs_width [expr {$rs_strips * $rs_w + ($rs_strips - 1) * 0.38}]
set rsd_x [expr {$row_x - 3.84 - $rs_width}]
lassign [strips xrsd $rsd_x $rs_top -1 $rs_w $rs_l $rs_strips 0] rsd_top rsd_gnd
set rst_x [expr {$row_end + 1.44}]
lassign [strips xrst $rst_x [expr {$rs_top - $rst_l - 0.86}] 1 $rst_w $rst_l 1 0] rst_gnd rst_top
lassign [strips xrss [expr {$rst_x + $rst_w + 1.0}] $rs_top -1 $rs_w $rs_l $rs_strips 0] rss_top rss_gnd
foreach {net end} [list diode_source $rsd_top tail_source $rst_top sink_source $rss_top] {
    vwire m2 [lindex $end 0] [lindex $end 1] $track($net) 0.3
    via 2 [lindex $end 0] $track($net)
    lappend ends($net) [lindex $end 0]
}

# draw the tracks
foreach net $tracks {
    set xs [lsort -real $ends($net)]
    hwire m3 $track($net) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.4
}

# Ring the block with ptap
puts "emel_lobuf: tying the substrate"
set ring_x [expr {$cap_inner + $cap_size + 2.0}]
set ring_low [expr {$rs_top - double($rs_l) / $rs_strips - 0.86 - 2.0}]
set ring_top [expr {$bias_y + 0.15 + 2.0}]
ring ptap [expr {-$ring_x}] $ring_low $ring_x $ring_top 0.8 0.2

# Ground the source resistors, the row's tie and the pair's ring
set ground_y [expr {$ring_low + 0.4}]
foreach end [list $rsd_gnd $rst_gnd $rss_gnd] {
    vwire m1 [lindex $end 0] [lindex $end 1] $ground_y 0.4
}
vwire m1 [expr {$row_x - 2.5}] [expr {$tie_y + 0.3}] $ground_y 0.6
foreach side {-1 1} {
    vwire m1 [expr {$side * ($pair_left + 0.4)}] [expr {$pair_low + 0.4}] [expr {$tie_y + 0.3}] 0.6
}

# Label the ports in order
set out_y [expr {($load_y + 1.6) / 2.0}]
label_on vcc m3 0 $vcc_y 1
label_on gnd m1 0 $ground_y 1

# The plates lie in the capacitor cells, so each input label gets its own
# TopMetal1 under it in the top cell.
foreach {name side} {inp -1 inn 1} {
    rect m6 [expr {$plate_x($side) - 1.0}] [expr {$plate_y($side) - 1.0}] [expr {$plate_x($side) + 1.0}] [expr {$plate_y($side) + 1.0}]
    label_on $name m6 $plate_x($side) $plate_y($side) 1
}

label_on outp m2 $npn_x $out_y 1
label_on outn m2 [expr {-$npn_x}] $out_y 1
label_on ib m3 $link_x $track(ib) 1

# Label the inner nets
label_on base_p m2 -7.0 $base_y
label_on base_n m2 7.0 $base_y
label_on bias m3 -6.0 $bias_y
label_on pair_emitter m2 0 -3.0
foreach net {sink_source diode_source tail_source} {
    label_on $net m3 [expr {[lindex [lsort -real $ends($net)] 0] + 0.3}] $track($net)
}

# Write the GDS, then the cells
puts "emel_lobuf: writing $gds_out"
write_block emel_lobuf $gds_out build/layout/lobuf
quit -noprompt
