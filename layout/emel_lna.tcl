# EMEL LNA layout

# Size the devices
set q1_units 4
set q2_units 10
set rf1_w 1;     set rf1_l 15.12
set rf2_w 1;     set rf2_l 22.9
set re2_w 4;     set re2_l 5.21
set rsr1_w 1;    set rsr1_l 42.53
set rsp1_w 4;    set rsp1_l 9.78
set rg1_w 0.5;   set rg1_l 155.37
set rsr2_w 1;    set rsr2_l 85.33
set rsp2_w 4;    set rsp2_l 11.91
set rg2_w 0.5;   set rg2_l 155.37
set mr1_w 16;    set mr1_l 0.5;  set mr1_ng 2
set mp1_w 272;   set mp1_l 0.5;  set mp1_ng 17
set mr2_w 8;     set mr2_l 0.5;  set mr2_ng 1
set mp2_w 224;   set mp2_l 0.5;  set mp2_ng 14
set cg1_w 44.72; set cg1_l 44.72
set cg2_w 44.72; set cg2_l 44.72

# Set the drawing pitches
set npn_pitch 9.0
set row_pitch 8.8
set channel 4.0
set npn_gds build/layout/npn13G2_nx2.gds
set gds_out build/layout/emel_lna.gds
source layout/draw.tcl

# Read the npn unit
file delete -force $gds_out
read_npn $npn_gds
load emel_lna
select top cell

# Place the Q1 and Q2 rows
for {set i 0} {$i < $q2_units} {incr i} {
    if {$i < $q1_units} {
        box values 0 0 0 0
        getcell npn13G2_nx2 child 0 0 parent [um [expr {$i * $npn_pitch}]] 0um
        identify q1_$i
    }
    getcell npn13G2_nx2 child 0 0 parent [um [expr {$i * $npn_pitch}]] [um $row_pitch]
    identify q2_$i
}
set q1_right [expr {($q1_units - 1) * $npn_pitch}]
set q2_right [expr {($q2_units - 1) * $npn_pitch}]

# Join collectors, bases and emitters
# The unit's collector rail ends at y 1.46, its base rail starts at -1.26 and
# its emitter Metal2 spans -0.785 to 0.77. Both rails widen to 1 um here.
foreach {row_y right} [list 0 $q1_right $row_pitch $q2_right] {
    rect m1 -0.975 [expr {$row_y + 1.02}] [expr {$right + 2.825}] [expr {$row_y + 2.0}]
    rect m1 -0.975 [expr {$row_y - 2.0}] [expr {$right + 2.825}] [expr {$row_y - 1.02}]
    rect m2 -0.925 [expr {$row_y - 0.785}] [expr {$right + 2.775}] [expr {$row_y + 0.77}]
}

# Tie Q1 collectors to Q2 bases
for {set i 0} {$i < $q1_units} {incr i} {
    set x [expr {$i * $npn_pitch + 0.925}]
    stack $x 1.6 1 2
    stack $x [expr {$row_pitch - 1.6}] 1 2
    wire m2 0.6 $x 1.6 $x [expr {$row_pitch - 1.6}]
}

# Ring the rows with ptap
# The rings keep 0.4 um from the npn cells, whose pSD reaches their edge (pSD.b).
set ring_left -4.55
set ring_q1 [expr {$q1_right + 6.4}]
set ring_q2 [expr {$q2_right + 6.4}]
set ring_low -4.53
set ring_mid 4.18
set ring_top [expr {$row_pitch + 4.98}]
ring psd $ring_left $ring_low $ring_q1 [expr {$ring_mid + 0.8}] 0.8 0.2 0
ring psd $ring_left $ring_mid $ring_q2 $ring_top 0.8 0.2 0

# Ground the Q1 emitters
wire m2 1.0 [expr {$ring_left + 0.4}] 0 -0.925 0
wire m2 1.0 [expr {$q1_right + 2.775}] 0 [expr {$ring_q1 - 0.4}] 0
stack [expr {$ring_left + 0.4}] 0 1 2
stack [expr {$ring_q1 - 0.4}] 0 1 2

# Place R_F1 beside Q1
set c1_y [expr {$row_pitch - 1.5}]
set in_y -1.5
lassign [resistor xrf1 0 0 -1 $rf1_w $rf1_l] a b
lassign [bbox xrf1] x1 y1 x2 y2
shift xrf1 [expr {$ring_left - 0.6 - $x2}] [expr {$c1_y - [lindex $a 1]}]
lassign [list [pin xrf1/R1] [pin xrf1/R2]] a b
wire m2 0.4 {*}$a -0.6 $c1_y
stack -0.6 $c1_y 1 2
wire m2 0.4 {*}$b [lindex $b 0] $in_y -0.6 $in_y
stack -0.6 $in_y 1 2
set in_pin $b

# Place R_F2 above R_F1
# Both feedback resistors stand at the head of the rows, so that the two
# loops close within a few microns of c1.
set out_y [expr {$row_pitch + 1.5}]
lassign [resistor xrf2 0 0 1 $rf2_w $rf2_l] a b
lassign [bbox xrf2] x1 y1 x2 y2
lassign [bbox xrf1] f1 g1 f2 g2
shift xrf2 [expr {$f1 - $x1}] [expr {$g2 + 0.6 - $y1}]
lassign [list [pin xrf2/R2] [pin xrf2/R1]] a b
wire m2 0.4 {*}$a [lindex $a 0] $c1_y
set route_x [expr {[lindex [bbox xrf2] 2] + 1.0}]
stack {*}$b 2 3
wire m3 0.5 {*}$b $route_x [lindex $b 1] $route_x $out_y -0.6 $out_y
stack -0.6 $out_y 1 3
set out_pin $b

# Draw the mirror, filter and source of one stage
proc stage {n x y dir target} {
    foreach name {rsr_w rsr_l rsp_w rsp_l rg_w rg_l mr_w mr_l mr_ng mp_w mp_l mp_ng cg_w cg_l} {
        regexp {^(\w+)_(\w+)$} $name -> device size
        set $name [set ::${device}${n}_$size]
    }
    set toward [expr {-$dir}]

    # place the filter capacitor
    # Its generator stops at 30 um a side unless wmax and lmax are raised.
    lassign [place xcg$n cap_cmim $x $y $dir w $cg_w l $cg_l wmax 75 lmax 75] cx1 cy1 cx2 cy2
    set far_y [expr {$dir < 0 ? $cy1 : $cy2}]

    # place source and mirror
    set mp [fet xmp$n sg13_hv_pmos [expr {$cx2 + 3.3}] $y $dir $mp_w $mp_l $mp_ng]
    lassign [dict get $mp box] px1 py1 px2 py2
    set mr [fet xmr$n sg13_hv_pmos [expr {$px2 + 1.0}] $y $dir $mr_w $mr_l $mr_ng]
    lassign [dict get $mr box] rx1 ry1 rx2 ry2
    set pmos_far [expr {$dir < 0 ? $py1 : $py2}]
    set ring_mid [expr {($py1 + $py2) / 2.0}]
    rect m1 [expr {$px2 - 0.85}] [expr {$ring_mid - 0.25}] [expr {$rx1 + 0.85}] [expr {$ring_mid + 0.25}]

    # cut source resistors
    lassign [resistor xrsp$n $px1 [expr {$pmos_far + $dir * 1.0}] $dir $rsp_w $rsp_l parallel] spa spb
    lassign [resistor xrsr$n $rx1 [expr {$pmos_far + $dir * 1.0}] $dir $rsr_w $rsr_l odd] sra srb
    lassign [bbox xrsr$n] sx1 sy1 sx2 sy2

    # place the filter resistor
    set riser_x [expr {max($rx2, $sx2) + 0.8}]
    lassign [resistor xrg$n [expr {$riser_x + 1.2}] $y $dir $rg_w $rg_l even] iba gb
    lassign [bbox xrg$n] gx1 gy1 gx2 gy2

    # run the drain to the row's rail
    set drain_x [expr {($px1 + $px2) / 2.0}]
    set rail_x [expr {min($drain_x, $::q2_right + 2.0)}]
    wire m3 0.6 $drain_x [dict get $mp drain_y] $drain_x $target $rail_x $target
    stack $rail_x $target 1 3

    # feed the sources
    set sp_y [dict get $mp source_y]
    wire m3 0.5 [lindex $spa 0] $sp_y [dict get $mp source_first] $sp_y
    wire m3 0.5 {*}$spa [lindex $spa 0] $sp_y
    stack {*}$spa 2 3
    set sr_y [dict get $mr source_y]
    wire m3 0.5 [lindex $sra 0] $sr_y [dict get $mr source_first] $sr_y
    wire m3 0.5 {*}$sra [lindex $sra 0] $sr_y
    stack {*}$sra 2 3

    # tie gate to top plate
    set gate_y [dict get $mp gate_y]
    set plate_y [expr {$y + $dir * 3.0}]
    set via_x [expr {$cx2 + 1.65}]
    rect m6 [expr {$cx2 - 2.5}] [expr {$plate_y - 0.9}] $via_x [expr {$plate_y + 0.9}]
    stack $via_x $plate_y 2 6
    wire m2 0.5 $via_x $plate_y $via_x $gate_y [dict get $mp gx] $gate_y

    # route gate to filter
    set channel_y [expr {$y + $toward * 2.0}]
    set gate_x [expr {[dict get $mp gx_last] + 0.3}]
    stack $gate_x $gate_y 2 3
    wire m3 0.5 $gate_x $gate_y $gate_x $channel_y [lindex $gb 0] $channel_y {*}$gb
    stack {*}$gb 2 3

    # close the mirror diode
    set mirror_gate [dict get $mr gate_y]
    set diode_x [dict get $mr gx]
    wire m3 0.5 $diode_x [dict get $mr drain_y] $diode_x $mirror_gate
    stack $diode_x $mirror_gate 2 3
    wire m2 0.5 [dict get $mr gx_last] $mirror_gate [lindex $iba 0] $mirror_gate {*}$iba

    # collect the supply
    set vcc_y [expr {$far_y + $dir * 1.5}]
    rect m5 [expr {$cx2 - 2.0}] $far_y [expr {$cx2 - 0.6}] $vcc_y
    stack [expr {$cx2 - 1.3}] $vcc_y 3 5
    wire m3 0.5 {*}$spb [lindex $spb 0] $vcc_y
    stack {*}$spb 2 3
    wire m3 0.5 {*}$srb [lindex $srb 0] $vcc_y
    stack {*}$srb 2 3
    set ring_x [expr {$rx2 + 0.3}]
    rect m1 [expr {$rx2 - 0.85}] [expr {$ring_mid - 0.25}] $ring_x [expr {$ring_mid + 0.25}]
    stack $ring_x $ring_mid 1 3
    wire m3 0.5 $ring_x $ring_mid $riser_x $ring_mid $riser_x $vcc_y

    # name the inner nets
    label_on g$n m2 $via_x [expr {($plate_y + $gate_y) / 2.0}]
    label_on sp$n m3 [lindex $spa 0] [expr {($sp_y + [lindex $spa 1]) / 2.0}]
    label_on sr$n m3 [lindex $sra 0] [expr {($sr_y + [lindex $sra 1]) / 2.0}]
    return [list $vcc_y [list [dict get $mr gx_last] $mirror_gate] $gx2 [expr {$cx2 - 1.3}]]
}

# Draw both stages
set stage_x [expr {$ring_q1 + 3.0}]
lassign [stage 1 $stage_x [expr {$ring_mid - $channel}] -1 $c1_y] vcc1_y ib1_pin stage1_right vcc1_x
lassign [stage 2 $stage_x [expr {$ring_top + $channel}] 1 $out_y] vcc2_y ib2_pin stage2_right vcc2_x

# Join both stages to vcc
set vcc_x [expr {max($stage1_right, $stage2_right, $ring_q2) + 1.5}]
wire m3 0.8 $vcc1_x $vcc1_y $vcc_x $vcc1_y
wire m3 0.8 $vcc2_x $vcc2_y $vcc_x $vcc2_y
stack $vcc_x $vcc1_y 3 4
stack $vcc_x $vcc2_y 3 4
wire m4 1.0 $vcc_x $vcc1_y $vcc_x $vcc2_y

# Place R_E2 beside stage 1
# The Q2 emitter bus runs on Metal2 past the row's end to reach it.
lassign [resistor xre2 [expr {$stage1_right + 3.0}] [expr {$ring_mid - $channel}] -1 $re2_w $re2_l] a b
wire m2 0.6 {*}$a [lindex $a 0] $row_pitch [expr {$q2_right + 2.0}] $row_pitch
set e2_pin $a

# Ring the block with ptap
select top cell
lassign [box values] x1 y1 x2 y2
ring psd [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}] 0.8 0.2 0

# Ground R_E2 and its guard ring on the ring below it
# The guard ring stands alone out here, so Metal1 ties it to the ground end.
set gnd_x [expr {[lindex $b 0] + $re2_w / 2.0 + 1.0}]
set ring_y [expr {$y1 - 1.6}]
wire m1 0.4 {*}$b $gnd_x [lindex $b 1]
wire m2 0.6 {*}$b $gnd_x [lindex $b 1] $gnd_x $ring_y
stack $gnd_x $ring_y 1 2

# Strap the outer ring to the Q1 ring
set strap_x 10.0
wire m2 0.6 $strap_x [expr {$ring_low + 0.4}] $strap_x $ring_y
stack $strap_x [expr {$ring_low + 0.4}] 1 2
stack $strap_x $ring_y 1 2

# Label the ports in order
label_on vcc m4 $vcc_x [expr {($vcc1_y + $vcc2_y) / 2.0}] 1
label_on gnd m2 [expr {$ring_left + 0.4}] 0 1
label_on in m2 {*}$in_pin 1
label_on out m2 {*}$out_pin 1
label_on ib1 m2 {*}$ib1_pin 1
label_on ib2 m2 {*}$ib2_pin 1

# Label the inner nets
label_on c1 m1 -0.5 $c1_y
label_on e2 m2 {*}$e2_pin

# Write the GDS, then the cells
write_block emel_lna $gds_out build/layout/lna
quit -noprompt
