# EMEL bias layout

set npn_gds [expr {[info exists env(NPN_GDS)] ? $env(NPN_GDS) : "build/layout/npn13G2_nx1.gds"}]
set pitch 2.04
source layout/draw.tcl

# draw a row of one-finger MOS cells
# Magic's generator draws one device a cell, so the fingers are interleaved as
# separate one-finger cells that share no diffusion. Drains and sources rise
# on Metal2 to the tracks above, gates sit on the Metal3 gate bus or drop to
# the tracks below, and a dummy's gate is tied to its own source.
proc fet_row {row type x0 y0 fingers nets bus up down} {
    set wmax 0
    foreach finger $fingers { set wmax [expr {max($wmax, [lindex $finger 1])}] }
    set xend [expr {$x0 + ([llength $fingers] - 1) * $::pitch + 1.68}]
    set ::span($row) [list $x0 $xend]

    # draw the tracks
    set k 0
    foreach net $up {
        set ::track($row,$net) [expr {$y0 + $wmax + 3.2 + 0.8 * $k}]
        hwire m3 $::track($row,$net) [expr {$x0 - 3}] [expr {$xend + 6}] 0.4
        incr k
    }
    set k 0
    foreach net $down {
        set ::low($row,$net) [expr {$y0 - 1.0 - 0.8 * $k}]
        hwire m3 $::low($row,$net) [expr {$x0 - 3}] [expr {$xend + 36}] 0.4
        incr k
    }

    # place and wire the fingers
    set i 0
    set busx {}
    foreach finger $fingers {
        lassign $finger tag w
        if {$tag eq "-"} {
            incr i
            continue
        }
        lassign [dict get $nets $tag] d g s
        set x [expr {$x0 + $i * $::pitch}]
        set cx [expr {$x + 0.84}]
        if {$type eq "pmos"} {
            at [expr {$x - 0.62}] [expr {$y0 - 0.25}]
        } else {
            at $x $y0
        }
        magic::gencell sg13g2::sg13_hv_$type $row$i w $w l 1 nf 1 guard 0 topc 0 botc 1
        set top [expr {$y0 + $w + 0.34}]
        foreach {net dx} [list $d -0.69 $s 0.69] {
            set y $::track($row,$net)
            rect m2 [expr {$cx + $dx - 0.1}] [expr {$top - 0.1}] [expr {$cx + $dx + 0.1}] $y
            via 2 [expr {$cx + $dx}] $y
        }
        if {$tag eq "x"} {
            rect m1 $cx [expr {$y0 + 0.045}] [expr {$cx + 0.84}] [expr {$y0 + 0.5}]
        } elseif {$g eq $bus} {
            via 2 $cx [expr {$y0 + 0.15}]
            lappend busx $cx
        } else {
            set y $::low($row,$g)
            rect m2 [expr {$cx - 0.1}] $y [expr {$cx + 0.1}] [expr {$y0 + 0.15}]
            via 2 $cx $y
        }
        incr i
    }

    # draw the gate bus
    if {$busx ne {}} {
        hwire m3 [expr {$y0 + 0.15}] [expr {[lindex $busx 0] - 0.2}] [expr {[lindex $busx end] + 0.2}] 0.4
    }

    # tie the well or the substrate
    # A row with fingers over 18 um gets a second tap below them, because
    # LU.a and LU.b allow no more than 20 um from any part of a diffusion to
    # its tie, and the top tap stands a finger's width above the row's foot.
    # Under an NMOS row the second ptap joins the top one down the left side.
    set ty [expr {$y0 + $wmax + 1.0}]
    if {$type eq "pmos"} {
        set bottom [expr {$y0 - 0.25}]
        if {$wmax > 18} {
            set bottom [expr {$y0 - 2.4}]
            tap ntap [expr {$x0 - 1.8}] [expr {$y0 - 2.0}] $xend [expr {$y0 - 1.4}]
            set ::foot($row) [expr {$y0 - 1.7}]
        }
        rect nwell [expr {$x0 - 2.2}] $bottom [expr {$xend + 0.62}] [expr {$y0 + $wmax + 2.4}]
        tap ntap [expr {$x0 - 1.8}] $ty $xend [expr {$ty + 0.6}]
    } else {
        if {$wmax > 18} {
            tap ptap [expr {$x0 - 2.8}] [expr {$y0 - 2.0}] $xend [expr {$y0 - 1.4}]
            tap ptap [expr {$x0 - 2.8}] [expr {$y0 - 2.0}] [expr {$x0 - 2.2}] $ty
        }
        tap ptap [expr {$x0 - 2.8}] $ty $xend [expr {$ty + 0.6}]
    }
    set ::tapy($row) [expr {$ty + 0.3}]
}

# draw an 8 by 8 npn core
# The 4 unit devices sit in the centre, the 32 ratio devices around them and
# a ring of dummies outside. Every column carries four Metal3 tracks: base,
# ratio collector, ratio emitter and gnd.
proc npn_core {ax ay base coll emit} {
    set width [expr {8 * 6.7}]
    set height [expr {8 * 7.11}]
    set offsets [dict create $base -2.4 $coll -1.6 $emit 1.6 gnd 2.4]

    # place and wire the units
    for {set i 0} {$i < 8} {incr i} {
        set ox [expr {$ax + 3.35 + 6.7 * $i}]
        for {set j 0} {$j < 8} {incr j} {
            set oy [expr {$ay + 3.33 + 7.11 * $j}]
            at $ox $oy
            getcell npn13G2_nx1 child 0 0
            if {$i in {0 7} || $j in {0 7}} {
                lassign {gnd gnd gnd} c b e
            } elseif {$i in {3 4} && $j in {3 4}} {
                lassign [list $base $base gnd] c b e
            } else {
                lassign [list $coll $base $emit] c b e
            }
            foreach {net y edge} [list $c 1.13 0.925 $b -1.14 0.975] {
                set tx [expr {$ox + [dict get $offsets $net]}]
                set rail [expr {$tx < $ox ? $ox - $edge : $ox + $edge}]
                rect m1 [expr {min($tx - 0.15, $rail)}] [expr {$oy + $y - 0.12}] [expr {max($tx + 0.15, $rail)}] [expr {$oy + $y + 0.12}]
                stack $tx [expr {$oy + $y}] 1 3 0.2 0.1
            }
            set tx [expr {$ox + [dict get $offsets $e]}]
            rect m2 [expr {$ox + 0.9}] [expr {$oy - 0.15}] [expr {$tx + 0.15}] [expr {$oy + 0.15}]
            via 2 $tx $oy
        }
    }

    # ring the core with ptap
    set top [expr {$ay + $height}]
    ring ptap [expr {$ax - 1.4}] [expr {$ay - 1.4}] [expr {$ax + $width + 1.4}] [expr {$top + 1.4}]

    # draw the tracks and buses
    set ::bus($emit) [expr {$ay - 2.2}]
    set ::bus($coll) [expr {$top + 2.2}]
    set ::bus($base) [expr {$top + 3.0}]
    for {set i 0} {$i < 8} {incr i} {
        set ox [expr {$ax + 3.35 + 6.7 * $i}]
        set x [expr {$ox + 2.4}]
        rect m3 [expr {$x - 0.15}] [expr {$ay - 1.25}] [expr {$x + 0.15}] [expr {$top + 1.25}]
        stack $x [expr {$ay - 1.1}] 1 3 0.2 0.1
        stack $x [expr {$top + 1.1}] 1 3 0.2 0.1
        if {$i in {0 7}} continue
        foreach net [list $base $coll] {
            set x [expr {$ox + [dict get $offsets $net]}]
            rect m3 [expr {$x - 0.15}] [expr {$ay + 7.11 + 2}] [expr {$x + 0.15}] [expr {$::bus($net) + 0.15}]
            via 2 $x $::bus($net)
        }
        set x [expr {$ox + 1.6}]
        rect m3 [expr {$x - 0.15}] [expr {$::bus($emit) - 0.15}] [expr {$x + 0.15}] [expr {$top - 7.11 - 2}]
        via 2 $x $::bus($emit)
    }
    set left [expr {$ax + 3.35 + 6.7 - 2.6}]
    set right [expr {$ax + 3.35 + 6.7 * 6 + 2.6}]
    foreach net [list $emit $coll $base] { hwire m2 $::bus($net) $left $right 0.4 }
}

# read the npn unit
puts "emel_bias: reading $npn_gds"
read_npn $npn_gds
load emel_bias
drc off

# place the cores
puts "emel_bias: drawing the cores"
npn_core 5 51 pa pg eb
npn_core 66 51 ca sg ed

# draw the PTAT mirror row
puts "emel_bias: drawing the MOS rows"
# a: xmpa, b: xmpb, s: xmpsink, l: xmplo, x: dummy
# Most devices have an odd number of fingers, so neither PMOS row is mirror
# symmetric. Each order still puts every device's centroid on the row centre.
set order {x b l a s a s l s b l b l a l b a s a b s l x}
set fingers {}
foreach tag $order { lappend fingers [list $tag 12] }
set nets {x {vcc vcc vcc} a {pa pg sa} b {pg pg sb} s {nd pg ssink} l {ilo pg slo}}
fet_row ptat pmos 5 120 $fingers $nets pg {vcc sa sb ssink slo pa pg nd ilo} {}

# draw the stable mirror row
# c: xmpc, d: xmpd, r: xmprep, w: xmpsw, n: xmpsense, x: dummy
set order {x r w r w c r d r c r d r d r w r w n r w c r c d r w r r w r w c r r d x}
set fingers {}
foreach tag $order { lappend fingers [list $tag [expr {$tag eq "n" ? 12 : 24}]] }
set nets {x {vcc vcc vcc} c {ca sg sc} d {sg sg sd} r {irep sg srep} w {isw sg ssw} n {ns sg ssense}}
fet_row stable pmos 70 120 $fingers $nets sg {vcc sc sd srep ssw ssense ca sg irep isw ns} {}

# draw the sink and start-up row
# l/m: xmnl1/xmnl2, n: xmnd, then the start-up devices xmnoff1, xmnst1,
# xmns, xmnoff2 and xmnst2 after three empty slots
# xmnl1 has two 20 um fingers against 10 um for the others, which keeps all
# three on one centroid in six slots.
set fingers {{x 10} {n 10} {l 20} {m 10} {m 10} {l 20} {n 10} {x 10} {- 0} {- 0} {- 0}}
lappend fingers {o1 2} {t1 1} {s 4} {o2 2} {t2 1}
set nets {x {gnd gnd gnd} l {ilna1 nd snl1} m {ilna2 nd snl2} n {nd nd snd}
    o1 {su1 nd gnd} t1 {pg su1 gnd} s {ns ns gnd} o2 {su2 ns gnd} t2 {sg su2 gnd}}
fet_row nmos nmos 128 72 $fingers $nets nd {gnd rail snd snl1 snl2 nd ilna1 ilna2 su1 su2 pg sg ns} {nd ns su1 su2 rail gnd}

# place the start-up pull-ups
# Both gate contacts are kept, because with one the generator leaves only
# 0.22 um of pSD past the 0.3 um channel. Drain and source step out past the
# gate pads before they rise, and the source picks up an ntap strip.
foreach {name x net} {xmpup1 150 su1 xmpup2 175 su2} {
    set y 63.5
    at [expr {$x - 10.96}] [expr {$y - 0.77}]
    magic::gencell sg13g2::sg13_hv_pmos $name w 0.3 l 20 nf 1 guard 0 topc 1 botc 1
    rect nwell [expr {$x - 11.6}] [expr {$y - 0.9}] [expr {$x + 11.6}] [expr {$y + 2.4}]
    tap ntap [expr {$x - 10.0}] [expr {$y + 1.2}] [expr {$x + 11.0}] [expr {$y + 1.8}]
    foreach {side to} [list -1 $net 1 rail] {
        rect m1 [expr {$x + $side * 10.04}] [expr {$y - 0.105}] [expr {$x + $side * 10.75}] [expr {$y + 0.105}]
        rect m2 [expr {$x + $side * 10.09}] [expr {$y - 0.145}] [expr {$x + $side * 10.75}] [expr {$y + 0.145}]
        set sx [expr {$x + $side * 10.6}]
        rect m2 [expr {$sx - 0.1}] [expr {$y - 0.145}] [expr {$sx + 0.1}] $low(nmos,$to)
        via 2 $sx $low(nmos,$to)
    }
    via 1 [expr {$x + 10.6}] [expr {$y + 1.5}]
    rect m2 [expr {$x - 5.1}] [expr {$y + 0.225}] [expr {$x - 4.9}] $low(nmos,gnd)
    via 2 [expr {$x - 5}] $low(nmos,gnd)
}

# place the kick capacitors
# Their top plates share one TopMetal1 strip to a TopVia1 beside the second.
foreach {name x} {xckick1 150 xckick2 172} {
    at $x 38
    magic::gencell sg13g2::cap_cmim $name w 18 l 18
    set cx [expr {$x + 9.6}]
    rect m5 [expr {$cx - 0.5}] 56.5 [expr {$cx + 0.5}] 58.5
    via 4 $cx 58.0
}
rect m6 159.6 46.6 195.0 48.6
rect m5 193.4 45.0 194.6 48.2
rect via5 193.69 47.29 194.31 47.91
via 4 194.0 45.5
vwire m4 194.0 45.5 $low(nmos,rail) 0.4 0.15
via 3 194.0 $low(nmos,rail)

# place the core resistors
# xrstable is drawn as ten 38.4 um rsil strips in series, and its far end is
# tied to the stable core's ring.
puts "emel_bias: drawing the resistors"
lassign [strip xrptat rppd 1 41 25 45.86] cx top bottom
rect m2 [expr {$cx - 0.2}] $top [expr {$cx + 0.2}] $bus(eb)
rect m1 [expr {$cx - 0.3}] 0.3 [expr {$cx + 0.3}] $bottom
for {set k 0} {$k < 10} {incr k} {
    set pads($k) [strip xrstable$k rsil 0.5 38.4 [expr {80 + 2 * $k}] 43.1]
}
lassign $pads(0) cx top
rect m2 [expr {$cx - 0.2}] $top [expr {$cx + 0.2}] $bus(ed)
for {set k 0} {$k < 9} {incr k} {
    set index [expr {$k % 2 ? 1 : 2}]
    hwire m2 [lindex $pads($k) $index] [expr {[lindex $pads($k) 0] - 0.18}] [expr {[lindex $pads([expr {$k + 1}]) 0] + 0.18}]
}
lassign $pads(9) cx top
rect m1 [expr {$cx - 0.25}] [expr {$top - 0.15}] [expr {$cx + 0.25}] 50.0

# place the source resistors
# All are 0.5 um rppd strips. xrsrep is two strips in parallel and xrssense
# five in series. Their tops land on the rail line, with vcc just above it.
set raily 184.01
set vccy 185.4
hwire m3 $raily 3 229 0.8
hwire m3 $vccy 3 229 0.8
set bank {
    ptat xrsa sa 38 12
    ptat xrsb sb 38 14
    ptat xrssink ssink 38 16
    ptat xrslo slo 31.6 18
    stable xrsc sc 19 80
    stable xrsd sd 19 82
    stable xrsrep0 srep 11.9 84
    stable xrsrep1 srep 11.9 86
    stable xrssw ssw 11.9 88
}
foreach {row name net l x} $bank {
    lassign [strip $name rppd 0.5 $l $x 184.2] cx top bottom
    via 2 $cx $top
    stack $cx $bottom 2 4 0.2 0.1
    vwire m4 $cx $bottom $track($row,$net) 0.4 0.15
    via 3 $cx $track($row,$net)
}
# xrssense stands right of the stable row, because its strips reach down
# into the row's tracks.
for {set k 0} {$k < 5} {incr k} {
    set pads($k) [strip xrssense$k rppd 0.5 38 [expr {152 + 2 * $k}] 184.2]
}
via 2 {*}[lrange $pads(0) 0 1]
for {set k 0} {$k < 4} {incr k} {
    set index [expr {$k % 2 ? 1 : 2}]
    hwire m2 [lindex $pads($k) $index] [expr {[lindex $pads($k) 0] - 0.18}] [expr {[lindex $pads([expr {$k + 1}]) 0] + 0.18}]
}
lassign $pads(4) cx top bottom
hwire m3 $track(stable,ssense) [lindex $span(stable) 1] [expr {$cx + 0.2}] 0.4
stack $cx $bottom 2 4 0.2 0.1
vwire m4 $cx $bottom $track(stable,ssense) 0.4 0.15
via 3 $cx $track(stable,ssense)

# place the sink resistors
foreach {name net l x} {xrnd snd 38 130 xrnl1 snl1 19 132 xrnl2 snl2 38 134} {
    lassign [strip $name rppd 0.5 $l $x 66.0] cx top bottom
    stack $cx $top 2 4 0.2 0.1
    vwire m4 $cx $top $track(nmos,$net) 0.4 0.15
    via 3 $cx $track(nmos,$net)
    rect m1 [expr {$cx - 0.25}] 0.3 [expr {$cx + 0.25}] [expr {$bottom + 0.1}]
}

# ring the block with ptap
puts "emel_bias: wiring the blocks"
ring ptap 0 0 232 187.2
rect m1 0.3 80 3.9 80.6
rect m1 64.6 0.3 65.2 50

# join the supplies
foreach {row x} {ptat 3.5 stable 68.5} {
    stack $x $tapy($row) 1 4 0.2 0.1
    vwire m4 $x $tapy($row) $vccy 0.4 0.15
    via 3 $x $track($row,vcc)
    via 3 $x $vccy
}
stack 68.5 $foot(stable) 1 4 0.2 0.1
vwire m4 68.5 $foot(stable) $tapy(stable) 0.4 0.15
vwire m4 127.0 $low(nmos,rail) $raily 0.4 0.15
foreach y [list $low(nmos,rail) $track(nmos,rail) $raily] { via 3 127.0 $y }
stack 125.5 $tapy(nmos) 1 4 0.2 0.1
stack 125.5 0.3 1 4 0.2 0.1
vwire m4 125.5 0.3 $track(nmos,gnd) 0.4 0.15
foreach y [list $low(nmos,gnd) $track(nmos,gnd)] { via 3 125.5 $y }

# join the mirrors to the cores
foreach {x row net} {22 ptat pa 24 ptat pg 104 stable ca 106 stable sg} {
    vwire m4 $x $bus($net) $track($row,$net) 0.4 0.15
    stack $x $bus($net) 2 4 0.2 0.1
    via 3 $x $track($row,$net)
}
foreach x {24 106} { via 3 $x 120.15 }

# run the PTAT nets to the sink row
foreach {x y net xn} {26 114.0 nd 138.5 24 115.5 pg 140.5} {
    vwire m4 $x $y $track(ptat,$net) 0.4 0.15
    via 3 $x $track(ptat,$net)
    via 4 $x $y
    hwire m5 $y $x $xn 0.4
    via 4 $xn $y
    vwire m4 $xn $y $track(nmos,$net) 0.4 0.15
    via 3 $xn $track(nmos,$net)
}
vwire m4 138.5 $low(nmos,nd) $track(nmos,nd) 0.4 0.15
via 3 138.5 72.15
via 3 138.5 $low(nmos,nd)

# run the stable nets to the sink row
foreach {x net} {136.5 sg 148.5 ns} {
    vwire m4 $x $track(stable,$net) $track(nmos,$net) 0.4 0.15
    via 3 $x $track(stable,$net)
    via 3 $x $track(nmos,$net)
}
vwire m4 164.0 $low(nmos,ns) $track(nmos,ns) 0.4 0.15
foreach y [list $low(nmos,ns) $track(nmos,ns)] { via 3 164.0 $y }

# join the start-up nodes
vwire m4 159.6 58.0 $track(nmos,su1) 0.4 0.15
foreach y [list $low(nmos,su1) $track(nmos,su1)] { via 3 159.6 $y }
vwire m4 181.6 58.0 $low(nmos,su2) 0.4 0.15
via 3 181.6 $low(nmos,su2)
vwire m4 162.0 $low(nmos,su2) $track(nmos,su2) 0.4 0.15
foreach y [list $low(nmos,su2) $track(nmos,su2)] { via 3 162.0 $y }

# draw the power-down rows
# The inverter's PMOS feeds the rail, and its NMOS sits in one row with the
# clamps, every gate on the pd bus. The two LNA pull-ups are gated by the rail.
puts "emel_bias: drawing the power-down switches"
set fingers {}
for {set k 0} {$k < 12} {incr k} { lappend fingers {v 24} }
fet_row switch pmos 190 125 $fingers {v {rail pd vcc}} pd {vcc rail} {}
set fingers {{r 2} {p 1} {g 1} {n 1} {w 1} {o 1}}
set nets {r {rail pd gnd} p {pg pd gnd} g {sg pd gnd} n {nd pd gnd} w {isw pd gnd} o {ilo pd gnd}}
fet_row pdn nmos 186 80 $fingers $nets pd {gnd rail pg sg nd isw ilo} {}
fet_row pullup pmos 168 108 {{u 1} {t 1}} {u {ilna1 rail vcc} t {ilna2 rail vcc}} rail {vcc ilna1 ilna2} {}

# join the switch to vcc and the rail
stack 188.5 $tapy(switch) 1 4 0.2 0.1
stack 188.5 $foot(switch) 1 4 0.2 0.1
vwire m4 188.5 $foot(switch) $vccy 0.4 0.15
foreach y [list $track(switch,vcc) $vccy] { via 3 188.5 $y }
vwire m4 200.0 $track(pdn,rail) $raily 0.4 0.15
foreach y [list $track(pdn,rail) $track(switch,rail) $raily] { via 3 200.0 $y }

# join the pull-ups to vcc and the rail
stack 166.5 $tapy(pullup) 1 4 0.2 0.1
vwire m4 166.5 $tapy(pullup) $vccy 0.4 0.15
foreach y [list $track(pullup,vcc) $vccy] { via 3 166.5 $y }
hwire m3 [expr {108 + 0.15}] 170.7 200.2 0.4
via 3 200.0 [expr {108 + 0.15}]

# join the clamp row to gnd and the pd bus
rect m1 [lindex $span(pdn) 1] [expr {$tapy(pdn) - 0.3}] 204.0 [expr {$tapy(pdn) + 0.3}]
stack 203.5 $tapy(pdn) 1 4 0.2 0.1
stack 203.5 0.3 1 4 0.2 0.1
vwire m4 203.5 0.3 $track(pdn,gnd) 0.4 0.15
via 3 203.5 $track(pdn,gnd)
vwire m4 196.0 [expr {80 + 0.15}] [expr {125 + 0.15}] 0.4 0.15
foreach y {80.15 125.15} { via 3 196.0 $y }

# run the clamped nets to the clamp row
foreach {net x} {nd 183.4 pg 184.2 sg 185.0} {
    hwire m3 $track(nmos,$net) 166.0 [expr {$x + 0.2}] 0.4
    vwire m4 $x $track(pdn,$net) $track(nmos,$net) 0.4 0.15
    foreach y [list $track(pdn,$net) $track(nmos,$net)] { via 3 $x $y }
}
foreach {net x} {ilna1 170.0 ilna2 170.8} {
    hwire m3 $track(nmos,$net) 166.0 [expr {$x + 0.2}] 0.4
    vwire m4 $x $track(nmos,$net) $track(pullup,$net) 0.4 0.15
    foreach y [list $track(nmos,$net) $track(pullup,$net)] { via 3 $x $y }
}
hwire m3 $track(stable,isw) 151.0 186.0 0.4
vwire m4 185.8 $track(pdn,isw) $track(stable,isw) 0.4 0.15
foreach y [list $track(pdn,isw) $track(stable,isw)] { via 3 185.8 $y }
vwire m4 50.0 117.0 $track(ptat,ilo) 0.4 0.15
via 3 50.0 $track(ptat,ilo)
via 4 50.0 117.0
hwire m5 117.0 50.0 186.6 0.4
via 4 186.6 117.0
vwire m4 186.6 $track(pdn,ilo) 117.0 0.4 0.15
via 3 186.6 $track(pdn,ilo)

# draw the LO reference row
# The three LO sources share one PMOS row below the kick capacitors, apart
# from the core mirrors, because neither mirror row has room for them.
# p: xmppre, f: xmpbuf, m: xmpvm, x: dummy
puts "emel_bias: drawing the LO references"
set order {x p f p m p f p m p p m p f p m p f p x}
set fingers {}
foreach tag $order { lappend fingers [list $tag 12] }
set nets {x {vcc vcc vcc} p {ipre pg spre} f {ibuf sg sbuf} m {vm sg svm}}
fet_row lo pmos 142 12 $fingers $nets sg {vcc spre sbuf svm ipre ibuf vm} {pg}

# draw the VCO sink row and its clamps
# n: xmnv, v: xmnvco, x: dummy, then the clamps xmncvm, xmncbuf, xmncpre
set fingers {{x 8} {n 8} {v 8} {v 8} {n 8} {x 8}}
set nets {x {gnd gnd gnd} n {vm vm snv} v {ivco vm snvco}}
fet_row sink nmos 210 40 $fingers $nets vm {gnd snv snvco vm ivco} {}
set nets {c {vm pd gnd} b {ibuf pd gnd} p {ipre pd gnd}}
fet_row lopd nmos 210 62 {{c 1} {b 1} {p 1}} $nets pd {gnd vm ibuf ipre} {}

# place the LO source and sink resistors
# The source strips hang from a rail line of their own, and the sink strips
# end on the block's ring.
set loRail 80.81
foreach {name net l x} {xrspre spre 19 223 xrsbuf sbuf 47.5 225 xrsvm svm 47.5 227} {
    lassign [strip $name rppd 0.5 $l $x [expr {$loRail + 0.19}]] cx top bottom
    via 2 $cx $top
    stack $cx $bottom 2 4 0.2 0.1
    hwire m3 $track(lo,$net) [lindex $span(lo) 1] [expr {$cx + 0.2}] 0.4
    vwire m4 $cx $bottom $track(lo,$net) 0.4 0.15
    via 3 $cx $track(lo,$net)
}
hwire m3 $loRail 199.8 227.45 0.4
vwire m4 200.0 $loRail $track(pdn,rail) 0.4 0.15
via 3 200.0 $loRail
foreach {name net x} {xrnv snv 217 xrnvco snvco 219} {
    lassign [strip $name rppd 0.5 47.5 $x 105.0] cx top bottom
    rect m1 [expr {$cx - 0.25}] [expr {$top - 0.15}] 231.7 [expr {$top + 0.15}]
    stack $cx $bottom 2 4 0.2 0.1
    vwire m4 $cx $bottom $track(sink,$net) 0.4 0.15
    via 3 $cx $track(sink,$net)
}

# join the LO row to vcc
# vcc comes down the block's right edge from the switch row's track.
rect m1 [lindex $span(lo) 1] [expr {$tapy(lo) - 0.3}] 185.0 [expr {$tapy(lo) + 0.3}]
stack 184.5 $tapy(lo) 1 4 0.2 0.1
vwire m4 184.5 $tapy(lo) $track(lo,vcc) 0.4 0.15
via 3 184.5 $track(lo,vcc)
hwire m3 $track(lo,vcc) [lindex $span(lo) 1] 229.8 0.4
hwire m3 $track(switch,vcc) 219.0 229.8 0.4
vwire m4 229.6 $track(lo,vcc) $track(switch,vcc) 0.4 0.15
foreach y [list $track(lo,vcc) $track(switch,vcc)] { via 3 229.6 $y }

# join the sink and clamp rows to gnd
foreach row {sink lopd} {
    rect m1 203.2 [expr {$tapy($row) - 0.3}] 207.2 [expr {$tapy($row) + 0.3}]
    stack 203.5 $tapy($row) 1 4 0.2 0.1
    hwire m3 $track($row,gnd) 203.3 207.0 0.4
    via 3 203.5 $track($row,gnd)
}

# run the core gates down to the LO row
vwire m4 201.0 $low(lo,pg) $track(pdn,pg) 0.4 0.15
foreach y [list $low(lo,pg) $track(pdn,pg)] { via 3 201.0 $y }
hwire m3 [expr {12 + 0.15}] 176.0 202.2 0.4
vwire m4 202.0 [expr {12 + 0.15}] $track(pdn,sg) 0.4 0.15
foreach y [list [expr {12 + 0.15}] $track(pdn,sg)] { via 3 202.0 $y }

# join the sink master's diode, its clamp and its PMOS copy
hwire m3 [expr {40 + 0.15}] 208.3 213.1 0.4
hwire m3 $track(lo,vm) [lindex $span(lo) 1] 208.7 0.4
vwire m4 208.5 $track(lo,vm) $track(lopd,vm) 0.4 0.15
foreach y [list $track(lo,vm) 40.15 $track(sink,vm) $track(lopd,vm)] { via 3 208.5 $y }

# run the LO sources to their clamps
foreach {net x} {ibuf 205.0 ipre 206.0} {
    hwire m3 $track(lo,$net) [lindex $span(lo) 1] [expr {$x + 0.2}] 0.4
    hwire m3 $track(lopd,$net) [expr {$x - 0.2}] 207.0 0.4
    vwire m4 $x $track(lo,$net) $track(lopd,$net) 0.4 0.15
    foreach y [list $track(lo,$net) $track(lopd,$net)] { via 3 $x $y }
}

# run pd down to the clamp row
vwire m4 196.0 [expr {62 + 0.15}] [expr {80 + 0.15}] 0.4 0.15
via 3 196.0 [expr {62 + 0.15}]
hwire m3 [expr {62 + 0.15}] 195.8 210.7 0.4

# place the VCO pull-up
# It is gated by the rail, which comes up from the LO rail line, and takes
# vcc from the line down the block's right edge.
fet_row vpull pmos 222 112 {{v 1}} {v {ivco rail vcc}} rail {vcc ivco} {}
hwire m3 [expr {112 + 0.15}] 221.3 223.1 0.4
vwire m4 221.5 $loRail [expr {112 + 0.15}] 0.4 0.15
foreach y [list $loRail [expr {112 + 0.15}]] { via 3 221.5 $y }
rect m1 [lindex $span(vpull) 1] [expr {$tapy(vpull) - 0.3}] 228.8 [expr {$tapy(vpull) + 0.3}]
stack 228.5 $tapy(vpull) 1 4 0.2 0.1
vwire m4 228.5 $tapy(vpull) $track(vpull,vcc) 0.4 0.15
hwire m3 $track(vpull,vcc) [lindex $span(vpull) 1] 229.8 0.4
foreach {x y} [list 228.5 $track(vpull,vcc) 229.6 $track(vpull,vcc)] { via 3 $x $y }

# run ivco from its pull-up to the sink row
vwire m4 220.4 $track(sink,ivco) $track(vpull,ivco) 0.4 0.15
foreach y [list $track(sink,ivco) $track(vpull,ivco)] { via 3 220.4 $y }

# label the ports in subcircuit order
label_on vcc m3 100 $vccy 1
label_on gnd m1 100 0.3 1
foreach {net row} {ilna1 nmos ilna2 nmos irep stable isw stable ilo ptat} {
    label_on $net m3 [expr {[lindex $span($row) 0] - 2.5}] $track($row,$net) 1
}
label_on pd m3 190.0 80.15 1
label_on ivco m3 [expr {[lindex $span(sink) 0] - 2.5}] $track(sink,ivco) 1
foreach net {ibuf ipre} {
    label_on $net m3 [expr {[lindex $span(lo) 0] - 2.5}] $track(lo,$net) 1
}

# label the inner nets
foreach {row nets} {
    ptat {sa sb ssink slo pa pg nd}
    stable {sc sd srep ssw ssense ca sg ns}
    nmos {snd snl1 snl2 su1 su2}
    lo {spre sbuf svm vm}
    sink {snv snvco}
} {
    foreach net $nets {
        label_on $net m3 [expr {[lindex $span($row) 0] - 2.5}] $track($row,$net)
    }
}
label_on rail m3 140 $raily
label_on eb m2 30 $bus(eb)
label_on ed m2 90 $bus(ed)

# write the GDS, then the cells
puts "emel_bias: writing build/layout/emel_bias.gds"
write_block emel_bias build/layout/emel_bias.gds build/layout/bias
quit -noprompt
