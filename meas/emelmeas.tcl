# EMEL bench measurements

package require Tcl 8.6
package provide emelmeas 1.0

namespace eval emelmeas {
    namespace export read_wrdata dft_bin gain_db p1db settle_time worst \
        noise_figure_db read_noise noise_device loop_margin average moving_average read_figures \
        tian_return_ratio cut_loop fit_cubic iip3_dbm cubic_iip3_amplitude sort_by_nets \
        tone band_cover local_slope envelope rising_edges cycle_counts ratio_errors levels_at

    # Decimal numbers only, as ngspice prints them
    # A leading zero is refused because Tcl reads 010 as octal.
    variable numberPattern {[-+]?(?:(?:0|[1-9]\d*)(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?}
}

# Input checks

proc emelmeas::IsFinite {text} {
    variable numberPattern
    if {![regexp "^$numberPattern\$" $text] || [catch {expr {abs(double($text)) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# Tcl's double() reads 010 as octal 8, so every value is held to the decimal form first.
proc emelmeas::CheckNumbers {caller name values} {
    foreach value $values {
        if {![IsFinite [string trim $value]]} {
            error "$caller: $name holds \"$value\", which is not a finite number"
        }
    }
}

proc emelmeas::CheckSeries {caller times values} {
    if {[llength $times] != [llength $values]} {
        error "$caller: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "$caller: at least two samples are needed"
    }
    CheckNumbers $caller times $times
    CheckNumbers $caller values $values

    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "$caller: times not increasing at $time"
        }
        set previous $time
    }
}

# Whole text of a file, with the caller's name on any error

proc emelmeas::ReadText {caller path} {
    if {[catch {open $path r} channel]} {
        error "$caller: $channel"
    }
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        error "$caller: cannot read $path: $text"
    }
    return $text
}

# Linear interpolation on a sorted abscissa

proc emelmeas::Interpolate {xs ys x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# ngspice wrdata reader

proc emelmeas::read_wrdata {path} {
    set text [ReadText read_wrdata $path]

    # Find the header line
    set lines [split $text \n]
    set number 0
    set header {}
    foreach line $lines {
        incr number
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header]} {
            break
        }
    }
    if {![llength $header]} {
        error "read_wrdata: $path is empty"
    }
    if {[IsFinite [lindex $header 0]]} {
        error "read_wrdata: $path has no header line of vector names"
    }
    set keys [ColumnKeys $path $header]
    set width [llength $keys]

    # Screen out stray characters and octal-looking fields, so that every row
    # can be taken as a plain Tcl list of decimal numbers.
    set body [lrange $lines $number end]
    if {[regexp {[^-+.0-9eE\s]|(?:^|\s)[-+]?0\d} [join $body]]} {
        FindBadField $path $number $body
    }

    # Count the fields of each row
    set rows {}
    foreach line $body {
        incr number
        set count [llength $line]
        if {$count == $width} {
            lappend rows $line
        } elseif {$count} {
            error "read_wrdata: $path line $number has $count fields\
                but the header names $width (truncated file?)"
        }
    }
    if {[llength $rows] < 2} {
        error "read_wrdata: $path has fewer than two data rows"
    }

    # Parse every number in one pass
    if {[catch {::tcl::mathop::+ {*}[concat {*}$rows]} sum] || !(abs($sum) < Inf)} {
        FindBadField $path [expr {$number - [llength $body]}] $body
    }

    # Split the rows into columns
    set data [dict create]
    set index 0
    foreach key $keys {
        dict set data $key [lmap row $rows {lindex $row $index}]
        incr index
    }
    return $data
}

# ngspice names a complex vector twice, once for each part.
proc emelmeas::ColumnKeys {path header} {
    set keys {}
    set index 0
    while {$index < [llength $header]} {
        set name [lindex $header $index]
        if {[lindex $header $index+1] eq $name} {
            lappend keys "real($name)" "imag($name)"
            incr index 2
        } else {
            lappend keys $name
            incr index
        }
    }
    if {[llength [lsort -unique $keys]] != [llength $keys]} {
        error "read_wrdata: $path names a column twice: $header"
    }
    return $keys
}

proc emelmeas::FindBadField {path number lines} {
    foreach line $lines {
        incr number
        foreach field [regexp -all -inline {\S+} $line] {
            if {![IsFinite $field]} {
                error "read_wrdata: $path line $number holds \"$field\",\
                    which is not a finite number"
            }
        }
    }
    error "read_wrdata: $path holds numbers too large to use"
}

# One-bin DFT

proc emelmeas::dft_bin {times values freq t0 t1} {
    CheckSeries dft_bin $times $values
    CheckNumbers dft_bin "freq, t0 and t1" [list $freq $t0 $t1]
    if {$t1 <= $t0} {
        error "dft_bin: window end $t1 is not after its start $t0"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "dft_bin: window $t0 to $t1 lies outside the data\
            ([lindex $times 0] to [lindex $times end])"
    }

    # Clip the waveform to the window
    set windowTimes [list $t0]
    set windowValues [list [Interpolate $times $values $t0]]
    foreach time $times value $values {
        if {$time > $t0 && $time < $t1} {
            lappend windowTimes $time
            lappend windowValues $value
        }
    }
    lappend windowTimes $t1
    lappend windowValues [Interpolate $times $values $t1]

    # Integrate v(t) exp(-j w t) by trapezoids
    set omega [expr {2 * acos(-1) * $freq}]
    set real 0.0
    set imag 0.0
    set lastTime {}
    foreach time $windowTimes value $windowValues {
        set cosine [expr {$value * cos($omega * $time)}]
        set sine [expr {-$value * sin($omega * $time)}]
        if {$lastTime ne {}} {
            set step [expr {$time - $lastTime}]
            set real [expr {$real + 0.5 * $step * ($cosine + $lastCosine)}]
            set imag [expr {$imag + 0.5 * $step * ($sine + $lastSine)}]
        }
        set lastTime $time
        set lastCosine $cosine
        set lastSine $sine
    }

    # Scale to peak amplitude
    set scale [expr {2.0 / ($t1 - $t0)}]
    set amplitude [expr {$scale * hypot($real, $imag)}]
    set phase [expr {atan2($imag, $real) * 180.0 / acos(-1)}]
    return [list $amplitude $phase]
}

# Gain of two amplitudes

proc emelmeas::gain_db {out in} {
    foreach {name value} [list out $out in $in] {
        if {[catch {expr {double($value) > 0 && double($value) < Inf}} positive] || !$positive} {
            error "gain_db: $name is \"$value\", not a positive number"
        }
    }
    return [expr {20.0 * log10(double($out) / $in)}]
}

# Input 1 dB compression point

proc emelmeas::p1db {levels_dbm gains_db} {
    if {[llength $levels_dbm] != [llength $gains_db]} {
        error "p1db: [llength $levels_dbm] levels but [llength $gains_db] gains"
    }
    if {[llength $levels_dbm] < 3} {
        error "p1db: at least three levels are needed"
    }
    CheckNumbers p1db levels $levels_dbm
    CheckNumbers p1db gains $gains_db

    # Sort by level
    set pairs [lsort -real -index 0 [lmap level $levels_dbm gain $gains_db {
        list $level $gain
    }]]
    set previous {}
    foreach pair $pairs {
        if {$previous ne {} && [lindex $pair 0] == [lindex $previous 0]} {
            error "p1db: level [lindex $pair 0] dBm is given twice"
        }
        set previous $pair
    }

    # Find the first fall through reference minus 1 dB
    set target [expr {[lindex $pairs 0 1] - 1.0}]
    set previous [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        lassign $previous level0 gain0
        lassign $pair level1 gain1
        if {$gain0 > $target && $gain1 <= $target} {
            return [expr {$level0 + ($level1 - $level0) * ($gain0 - $target) / ($gain0 - $gain1)}]
        }
        set previous $pair
    }
    error "p1db: gain never falls 1 dB below its value at [lindex $pairs 0 0] dBm\
        (no compression up to [lindex $pairs end 0] dBm)"
}

# Cubic fit to single-tone responses

# A tone of peak A comes out of y = a1 x + a3 x^3 with a fundamental of
# a1 A + 0.75 a3 A^3, so the gain is a straight line in A^2.
proc emelmeas::fit_cubic {amplitudes responses} {
    if {[llength $amplitudes] != [llength $responses]} {
        error "fit_cubic: [llength $amplitudes] amplitudes but [llength $responses] responses"
    }
    if {[llength $amplitudes] < 2} {
        error "fit_cubic: at least two points are needed"
    }
    foreach amplitude $amplitudes {
        if {![IsFinite $amplitude] || $amplitude <= 0} {
            error "fit_cubic: amplitude \"$amplitude\" is not a positive finite number"
        }
    }
    foreach response $responses {
        if {![IsFinite $response]} {
            error "fit_cubic: response \"$response\" is not a finite number"
        }
    }

    # Take the gain at each squared amplitude
    set squares [lmap amplitude $amplitudes {expr {double($amplitude) ** 2}}]
    set gains [lmap amplitude $amplitudes response $responses {
        expr {double($response) / $amplitude}
    }]
    if {[::tcl::mathfunc::min {*}$squares] == [::tcl::mathfunc::max {*}$squares]} {
        error "fit_cubic: every amplitude is the same, so the cubic term is undefined"
    }

    # Fit the line about the means
    set count [llength $squares]
    set meanSquare [expr {[::tcl::mathop::+ {*}$squares] / $count}]
    set meanGain [expr {[::tcl::mathop::+ {*}$gains] / $count}]
    set spread 0.0
    set covariance 0.0
    foreach square $squares gain $gains {
        set spread [expr {$spread + ($square - $meanSquare) ** 2}]
        set covariance [expr {$covariance + ($square - $meanSquare) * ($gain - $meanGain)}]
    }
    set slope [expr {$covariance / $spread}]
    set linear [expr {$meanGain - $slope * $meanSquare}]
    set cubic [expr {$slope / 0.75}]
    if {!(abs($linear) < Inf && abs($cubic) < Inf)} {
        error "fit_cubic: the fit overflows at these amplitudes"
    }
    return [dict create linear $linear cubic $cubic]
}

# Third-order intercept from one two-tone level

proc emelmeas::iip3_dbm {input_dbm fundamental im3} {
    if {![IsFinite $input_dbm]} {
        error "iip3_dbm: input level \"$input_dbm\" is not a finite number"
    }
    foreach {name value} [list fundamental $fundamental im3 $im3] {
        if {![IsFinite $value] || $value <= 0} {
            error "iip3_dbm: $name is \"$value\", not a positive finite number"
        }
    }
    if {$im3 >= $fundamental} {
        error "iip3_dbm: im3 $im3 is not below the fundamental $fundamental,\
            so the level is too near the intercept to extrapolate from"
    }

    # The product rises 3 dB for each dB of input, so the intercept lies
    # above the input by half the dB gap between the tone and its product.
    return [expr {$input_dbm + 20.0 * log10(double($fundamental) / $im3) / 2.0}]
}

# Intercept amplitude of y = a1 x + a3 x^3

proc emelmeas::cubic_iip3_amplitude {a1 a3} {
    foreach {name value} [list a1 $a1 a3 $a3] {
        if {![IsFinite $value]} {
            error "cubic_iip3_amplitude: $name is \"$value\", not a finite number"
        }
        if {$value == 0} {
            error "cubic_iip3_amplitude: $name is zero, so there is no intercept"
        }
    }
    return [expr {sqrt(4.0 / 3.0 * abs(double($a1) / $a3))}]
}

# Settling time

proc emelmeas::settle_time {times values settled tol t_ref} {
    if {![llength $times]} {
        error "settle_time: no samples"
    }
    CheckSeries settle_time $times $values
    CheckNumbers settle_time "settled, tol and t_ref" [list $settled $tol $t_ref]
    if {$tol <= 0} {
        error "settle_time: tolerance $tol is not positive"
    }
    if {$settled == 0} {
        error "settle_time: a settled value of 0 gives no band"
    }
    if {$t_ref > [lindex $times end]} {
        error "settle_time: t_ref $t_ref is after the last sample"
    }
    set band [expr {$tol * abs($settled)}]

    # Find the last sample outside the band
    set last [expr {[llength $times] - 1}]
    while {$last >= 0 && abs([lindex $values $last] - $settled) <= $band} {
        incr last -1
    }
    if {$last < 0} {
        return 0.0
    }

    # A waveform still outside at the end reports the whole record, so that it fails.
    if {$last == [llength $times] - 1} {
        return [expr {[lindex $times end] - $t_ref}]
    }

    # Interpolate the entry into the band
    set time0 [lindex $times $last]
    set time1 [lindex $times $last+1]
    set value0 [lindex $values $last]
    set value1 [lindex $values $last+1]
    set edge [expr {$value0 > $settled ? $settled + $band : $settled - $band}]
    set entry [expr {$time0 + ($time1 - $time0) * ($edge - $value0) / ($value1 - $value0)}]

    # An entry before t_ref means the waveform never leaves after it.
    return [expr {max(0.0, $entry - $t_ref)}]
}

# Worst of a set

proc emelmeas::worst {mode values} {
    if {$mode ni {min max}} {
        error "worst: mode \"$mode\" is not min or max"
    }
    if {![llength $values]} {
        error "worst: no values"
    }
    CheckNumbers worst values $values
    return [::tcl::mathfunc::$mode {*}$values]
}

# Noise figure against a 290 K source

proc emelmeas::noise_figure_db {total_sq source_sq temp_c} {
    CheckNumbers noise_figure_db "noise densities and temperature" \
        [list $total_sq $source_sq $temp_c]
    if {$source_sq <= 0} {
        error "noise_figure_db: source noise $source_sq is not positive"
    }
    if {$total_sq < $source_sq} {
        error "noise_figure_db: total noise $total_sq is below the source's $source_sq"
    }
    if {$temp_c <= -273.15} {
        error "noise_figure_db: temperature $temp_c C is at or below absolute zero"
    }

    # ngspice gives the source resistor noise at the circuit temperature, so rescale it to 290 K.
    set reference [expr {$source_sq * 290.0 / ($temp_c + 273.15)}]
    return [expr {10.0 * log10(($total_sq - $source_sq + $reference) / $reference)}]
}

# Loop gain crossings and phase margin

proc emelmeas::loop_margin {freqs re im} {
    if {[llength $freqs] != [llength $re] || [llength $freqs] != [llength $im]} {
        error "loop_margin: [llength $freqs] frequencies,\
            [llength $re] real and [llength $im] imaginary parts"
    }
    if {[llength $freqs] < 2} {
        error "loop_margin: at least two frequencies are needed"
    }
    CheckSeries loop_margin $freqs $re
    CheckNumbers loop_margin "imaginary parts" $im
    if {[lindex $freqs 0] <= 0} {
        error "loop_margin: frequencies must be positive"
    }

    # Unwrap the phase from the lowest frequency up
    set degrees [expr {180.0 / acos(-1)}]
    set magnitudes {}
    set phases {}
    foreach real $re imag $im {
        set phase [expr {atan2($imag, $real) * $degrees}]
        if {[llength $phases]} {
            set phase [expr {$phase - 360.0 * round(($phase - [lindex $phases end]) / 360.0)}]
        }
        lappend magnitudes [expr {hypot($real, $imag)}]
        lappend phases $phase
    }

    # Interpolate each |T| = 1 crossing in log frequency
    set crossings {}
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set above0 [expr {[lindex $magnitudes $index-1] > 1.0}]
        set above1 [expr {[lindex $magnitudes $index] > 1.0}]
        if {$above0 == $above1} {
            continue
        }
        set level0 [expr {log10(max([lindex $magnitudes $index-1], 1e-300))}]
        set level1 [expr {log10(max([lindex $magnitudes $index], 1e-300))}]
        set fraction [expr {$level0 / ($level0 - $level1)}]
        set logFreq0 [expr {log10([lindex $freqs $index-1])}]
        set logFreq1 [expr {log10([lindex $freqs $index])}]
        set freq [expr {10.0 ** ($logFreq0 + $fraction * ($logFreq1 - $logFreq0))}]
        set phase0 [lindex $phases $index-1]
        set phase [expr {$phase0 + $fraction * ([lindex $phases $index] - $phase0)}]
        # A lead crossing is measured to +180, a lag crossing to -180
        lappend crossings [list $freq [expr {180.0 - abs($phase)}]]
    }

    return [dict create crossings $crossings peak_mag [::tcl::mathfunc::max {*}$magnitudes]]
}

# Time average over a window

proc emelmeas::average {times values t0 t1} {
    CheckSeries average $times $values
    if {$t1 <= $t0} {
        error "average: window end $t1 is not after its start $t0"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "average: window $t0 to $t1 lies outside the data\
            ([lindex $times 0] to [lindex $times end])"
    }

    # Integrate by trapezoids, with the window edges interpolated
    set edge0 [Interpolate $times $values $t0]
    set edge1 [Interpolate $times $values $t1]
    set previousTime $t0
    set previousValue $edge0
    set sum 0.0
    foreach time $times value $values {
        if {$time <= $t0} continue
        if {$time >= $t1} break
        set sum [expr {$sum + 0.5 * ($value + $previousValue) * ($time - $previousTime)}]
        set previousTime $time
        set previousValue $value
    }
    set sum [expr {$sum + 0.5 * ($edge1 + $previousValue) * ($t1 - $previousTime)}]
    return [expr {$sum / ($t1 - $t0)}]
}

# Scalars printed by ngspice as name = value

proc emelmeas::read_figures {path} {
    set text [ReadText read_figures $path]

    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![IsFinite $value]} {
            error "read_figures: $path line $number is not \"name = number\": $line"
        }
        if {[dict exists $figures $name]} {
            error "read_figures: $path names $name twice"
        }
        dict set figures $name $value
    }
    if {![dict size $figures]} {
        error "read_figures: $path holds no figures"
    }
    return $figures
}

# Device totals of an ngspice noise print

# The file is the noise1 plot's "print all" at one frequency. Part names can
# hold spaces (r3_cmc), and PSP prints two flicker terms under one name, so a
# repeated name is allowed for a part but never for a total. A part's name is
# its device's name followed by _ and the part. Returns a dict of frequency,
# onoise (the output density) and totals (each device's density squared).
proc emelmeas::read_noise {path} {
    set text [ReadText read_noise $path]

    # Read every printed vector
    set densities [dict create]
    set repeated {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S.*?)\s*=\s*(\S+)\s*$} $line -> name value] || ![IsFinite $value]} {
            error "read_noise: $path line $number is not \"name = number\": $line"
        }
        if {[dict exists $densities $name]} {
            lappend repeated $name
        }
        dict set densities $name $value
    }
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $densities $name]} {
            error "read_noise: $path has no $name"
        }
    }

    # Keep each device's total
    set totals [dict create]
    dict for {name value} $densities {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        foreach index [lsearch -all [split $name ""] _] {
            if {$index > 6 && [dict exists $densities [string range $name 0 $index-1]]} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        if {$name in $repeated} {
            error "read_noise: $path prints the device total $name twice"
        }
        dict set totals [string range $name 7 end] [expr {double($value) ** 2}]
    }
    if {![dict size $totals]} {
        error "read_noise: $path holds no device noise"
    }

    # Check that the totals add up to the output noise
    set output [expr {double([dict get $densities onoise_spectrum]) ** 2}]
    set sum [tcl::mathop::+ {*}[dict values $totals]]
    if {$output <= 0 || abs($sum / $output - 1) > 0.005} {
        error [format "read_noise: device totals in %s add up to %.4g of the output noise" \
            $path [expr {$output > 0 ? $sum / $output : Inf}]]
    }
    return [dict create frequency [dict get $densities frequency] \
        onoise [dict get $densities onoise_spectrum] totals $totals]
}

# Device instance that holds a noise source

# name is a device total's name from read_noise (n.xtop.xlna.x0.nr1), and
# containers lists the subcircuit instances that hold devices (xtop,
# xtop.xlna). The type letter is dropped, and so is anything inside a kit
# cell, so that the name stops at the instance in the project's netlist.
proc emelmeas::noise_device {name containers} {
    set segments [split $name .]
    if {[llength $segments] > 1} {
        set segments [lrange $segments 1 end]
    }
    set depth 0
    for {set index 1} {$index < [llength $segments]} {incr index} {
        if {[join [lrange $segments 0 $index-1] .] in $containers} {
            set depth $index
        }
    }
    return [join [lrange $segments 0 $depth] .]
}

# Return ratio from Tian's two injections

# The voltage probe runs from the return side to the driven node (positive at
# the driven node) and the current probe drives the driven node. Each run gives
# the driven node's voltage and the probe's current, as real and imaginary
# lists; the result is {real imag} of the return ratio T, positive at low
# frequency for negative feedback.
proc emelmeas::tian_return_ratio {v1re v1im i1re i1im v2re v2im i2re i2im} {
    set count [llength $v1re]
    foreach list [list $v1im $i1re $i1im $v2re $v2im $i2re $i2im] {
        if {[llength $list] != $count} {
            error "tian_return_ratio: the eight lists differ in length"
        }
        CheckNumbers tian_return_ratio "probe values" $list
    }
    if {!$count} {
        error "tian_return_ratio: no points"
    }
    CheckNumbers tian_return_ratio "probe values" $v1re

    set realParts {}
    set imagParts {}
    foreach a $v1re b $v1im c $i1re d $i1im e $v2re f $v2im g $i2re h $i2im {
        # D = 2 (I1 V2 - V1 I2) + V1 + I2
        set crossRe [expr {($c * $e - $d * $f) - ($a * $g - $b * $h)}]
        set crossIm [expr {($c * $f + $d * $e) - ($a * $h + $b * $g)}]
        set dRe [expr {2.0 * $crossRe + $a + $g}]
        set dIm [expr {2.0 * $crossIm + $b + $h}]

        # T = -1 / (1 - 1/D)
        set size [expr {$dRe * $dRe + $dIm * $dIm}]
        if {$size == 0.0} {
            error "tian_return_ratio: the injections give no loop"
        }
        set denRe [expr {1.0 - $dRe / $size}]
        set denIm [expr {$dIm / $size}]
        set denSize [expr {$denRe * $denRe + $denIm * $denIm}]
        if {$denSize == 0.0} {
            error "tian_return_ratio: the return ratio is unbounded"
        }
        lappend realParts [expr {-$denRe / $denSize}]
        lappend imagParts [expr {$denIm / $denSize}]
    }
    return [list $realParts $imagParts]
}

# Running mean over a sliding window

# Returns {times means}, one mean for each sample at least one window after
# the first, each over the window that ends at that sample.
proc emelmeas::moving_average {times values width} {
    CheckSeries moving_average $times $values
    CheckNumbers moving_average width [list $width]
    if {$width <= 0} {
        error "moving_average: width $width is not positive"
    }
    if {[lindex $times end] - [lindex $times 0] < $width} {
        error "moving_average: the data are shorter than one window of $width"
    }

    # Integrate once by trapezoids
    set integral {0.0}
    set sum 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set sum [expr {$sum + 0.5 * ([lindex $values $index] + [lindex $values $index-1]) * $step}]
        lappend integral $sum
    }

    # Difference the integral across each window, interpolating its start
    set start [expr {[lindex $times 0] + $width}]
    set outTimes {}
    set means {}
    set low 0
    foreach time $times end $integral {
        if {$time < $start} continue
        set edge [expr {$time - $width}]
        while {[lindex $times $low+1] < $edge} {
            incr low
        }
        set time0 [lindex $times $low]
        set time1 [lindex $times $low+1]
        set fraction [expr {($edge - $time0) / ($time1 - $time0)}]
        set value0 [lindex $values $low]
        set valueEdge [expr {$value0 + $fraction * ([lindex $values $low+1] - $value0)}]
        set begin [expr {[lindex $integral $low] + 0.5 * ($value0 + $valueEdge) * ($edge - $time0)}]
        lappend outTimes $time
        lappend means [expr {($end - $begin) / $width}]
    }
    return [list $outTimes $means]
}

# Loop cut for a return-ratio probe

# Finds the one resistor of a subcircuit that joins two nets, whatever its
# instance name (an extracted netlist names its devices afresh), and moves its
# terminal on the driven node to tian_return, where the probe sources go in.
# Continuation lines are joined first. Zero or several such resistors fail.
proc emelmeas::cut_loop {netlist subckt netA netB node} {
    if {$node ni [list $netA $netB]} {
        error "cut_loop: $node is neither $netA nor $netB"
    }

    # Join continuation lines
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match +* [string trimleft $line]] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Find every resistor across the two nets
    set inside 0
    set seen 0
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {[^\s;]+} [lindex [split [string tolower $line] ";"] 0]]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set seen 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [IsResistor $words]} {
            set terminals [lrange $words 1 2]
            if {[lsort $terminals] eq [lsort [list $netA $netB]]} {
                lappend found $index $words
            }
        }
        incr index
    }
    if {!$seen} {
        error "cut_loop: no subcircuit $subckt"
    }
    if {[llength $found] != 2} {
        error "cut_loop: [expr {[llength $found] / 2}] resistors join $netA and $netB in $subckt, not one"
    }

    # Cut the driven terminal and insert the probe sources
    lassign $found where words
    set terminal [expr {[lsearch -exact [lrange $words 1 2] $node] + 1}]
    set words [lreplace $words $terminal $terminal tian_return]
    set probe [list [join $words " "] \
        "vtian $node tian_return dc 0 ac {tian_v}" \
        "itian 0 $node dc 0 ac {tian_i}"]
    set lines [lreplace $lines $where $where {*}$probe]
    return [join $lines \n]
}

# A resistor is an r element or a subcircuit call of the kit's resistors
proc emelmeas::IsResistor {words} {
    set first [lindex $words 0]
    if {[string match r* $first]} {
        return 1
    }
    if {![string match x* $first]} {
        return 0
    }
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set model $word
    }
    return [expr {[info exists model] && $model in {rppd rsil rhigh}}]
}

# Devices of a subcircuit sorted by the nets they touch

# sides is a list of side names, each followed by its labelled nets, the
# first side taking precedence when a device touches more than one. Shared
# nets (supplies, references) decide nothing. A device that touches only
# shared and unlabelled nets takes the side of the devices it shares an
# unlabelled net with, so resistors split by extraction still sort. Plain
# capacitors make no noise and are left out. Node 0 is always shared. A
# device that reaches no labelled net but has every terminal on shared nets
# (a shorted dummy) or all but one, on a net that no other device touches (a
# wire that only capacitance holds, tied to ground by the extractor), is put
# on the side idle. Returns a dict of device name (lower case) to side. A
# labelled net that the subcircuit lacks, a line that cannot be read, and a
# device that joins both sides through an unlabelled net or reaches no
# labelled net at all otherwise are errors.
proc emelmeas::sort_by_nets {netlist subckt sides shared} {
    set subckt [string tolower $subckt]
    set netSide [dict create]
    set order {}
    foreach {side nets} $sides {
        lappend order $side
        foreach net [string tolower $nets] {
            if {[dict exists $netSide $net]} {
                error "sort_by_nets: net $net is given twice"
            }
            dict set netSide $net $side
        }
    }
    set shared [concat [string tolower $shared] 0]

    # Join continuation lines and drop comments
    set lines {}
    foreach line [split [string tolower $netlist] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }

    # Read each device's terminals inside the subcircuit
    set inside 0
    set seen 0
    set devices [dict create]
    set present [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            if {$inside} {
                set seen 1
                foreach port [lrange $words 2 end] {
                    dict set present $port 1
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^[xrlqmdc]\S*$} $first]} {
            error "sort_by_nets: cannot read \"$line\" in $subckt"
        }
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        if {[llength $positional] < 3} {
            error "sort_by_nets: cannot read \"$line\" in $subckt"
        }
        set terminals [lrange $positional 0 end-1]
        foreach net $terminals {
            dict set present $net 1
        }
        if {[string index $first 0] eq "c"} {
            continue
        }
        if {[dict exists $devices $first]} {
            error "sort_by_nets: $first appears twice in $subckt"
        }
        dict set devices $first $terminals
    }
    if {!$seen} {
        error "sort_by_nets: no subcircuit $subckt"
    }
    foreach net [dict keys $netSide] {
        if {![dict exists $present $net]} {
            error "sort_by_nets: labelled net $net is not in $subckt"
        }
    }

    # Sort by the labelled nets, the first side winning
    set result [dict create]
    set open {}
    dict for {device terminals} $devices {
        set found {}
        foreach net $terminals {
            if {[dict exists $netSide $net]} {
                lappend found [dict get $netSide $net]
            }
        }
        foreach side $order {
            if {$side in $found} {
                dict set result $device $side
                break
            }
        }
        if {![dict exists $result $device]} {
            lappend open $device
        }
    }

    # Spread the sides across unlabelled nets until nothing changes
    set changed 1
    while {$changed} {
        set changed 0
        set floating [dict create]
        dict for {device side} $result {
            foreach net [dict get $devices $device] {
                if {[dict exists $netSide $net] || $net in $shared} {
                    continue
                }
                if {[dict exists $floating $net] && [dict get $floating $net] ne $side} {
                    error "sort_by_nets: unlabelled net $net joins both sides in $subckt"
                }
                dict set floating $net $side
            }
        }
        set still {}
        foreach device $open {
            set found {}
            foreach net [dict get $devices $device] {
                if {[dict exists $floating $net]} {
                    lappend found [dict get $floating $net]
                }
            }
            set found [lsort -unique $found]
            if {[llength $found] > 1} {
                error "sort_by_nets: $device joins both sides in $subckt"
            } elseif {[llength $found]} {
                dict set result $device [lindex $found 0]
                set changed 1
            } else {
                lappend still $device
            }
        }
        set open $still
    }

    # Set shorted dummies and ground ties aside
    set users [dict create]
    dict for {device terminals} $devices {
        foreach net [lsort -unique $terminals] {
            dict lappend users $net $device
        }
    }
    set still {}
    foreach device $open {
        set own {}
        foreach net [lsort -unique [dict get $devices $device]] {
            if {$net ni $shared} {
                lappend own $net
            }
        }
        if {[llength $own] == 0 || [llength $own] == 1 && [llength [dict get $users [lindex $own 0]]] == 1} {
            dict set result $device idle
        } else {
            lappend still $device
        }
    }
    if {[llength $still]} {
        error "sort_by_nets: [join [lsort -dictionary $still] {, }] reach no labelled net in $subckt"
    }
    return $result
}

# Frequency and amplitude of an oscillation over a window

# The frequency counts rising crossings of the midpoint between the window's
# extremes, interpolated between samples, so a waveform needs at least three
# crossings. The amplitude is half the peak-to-peak swing.
proc emelmeas::tone {times values t0 t1} {
    CheckSeries tone $times $values
    CheckNumbers tone "t0 and t1" [list $t0 $t1]
    if {$t1 <= $t0} {
        error "tone: window end $t1 is not after its start $t0"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "tone: window $t0 to $t1 lies outside the data\
            ([lindex $times 0] to [lindex $times end])"
    }

    # Take the extremes inside the window
    set windowTimes {}
    set windowValues {}
    foreach time $times value $values {
        if {$time >= $t0 && $time <= $t1} {
            lappend windowTimes $time
            lappend windowValues $value
        }
    }
    set high [::tcl::mathfunc::max {*}$windowValues]
    set low [::tcl::mathfunc::min {*}$windowValues]
    if {$high == $low} {
        error "tone: the waveform is flat from $t0 to $t1"
    }
    set middle [expr {0.5 * ($high + $low)}]

    # Find the rising crossings of the midpoint
    set crossings {}
    set lastTime [lindex $windowTimes 0]
    set lastValue [lindex $windowValues 0]
    foreach time [lrange $windowTimes 1 end] value [lrange $windowValues 1 end] {
        if {$lastValue < $middle && $value >= $middle} {
            lappend crossings [expr {$lastTime + ($time - $lastTime) * ($middle - $lastValue) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    if {[llength $crossings] < 3} {
        error "tone: [llength $crossings] rising crossings from $t0 to $t1, at least 3 are needed"
    }

    set periods [expr {[llength $crossings] - 1}]
    set freq [expr {$periods / ([lindex $crossings end] - [lindex $crossings 0])}]
    return [dict create freq $freq amplitude [expr {0.5 * ($high - $low)}] periods $periods]
}

# Union and least overlap of tuning bands

# Each band is a pair of its lowest and highest frequency, in band order, and
# adjacent bands in that order are compared. Returns the union's ends and the
# least overlap in percent of the narrower band of a pair, negative for a gap.
proc emelmeas::band_cover {bands} {
    if {[llength $bands] < 2} {
        error "band_cover: at least two bands are needed, got [llength $bands]"
    }
    set index 0
    foreach band $bands {
        if {[llength $band] != 2} {
            error "band_cover: band $index is \"$band\", not a low and a high frequency"
        }
        CheckNumbers band_cover "band $index" $band
        lassign $band low high
        if {$high <= $low} {
            error "band_cover: band $index ends at $high, not above its start $low"
        }
        incr index
    }

    # Compare each band with the next
    set least Inf
    set previous [lindex $bands 0]
    foreach band [lrange $bands 1 end] {
        lassign $previous low0 high0
        lassign $band low1 high1
        set shared [expr {min($high0, $high1) - max($low0, $low1)}]
        set narrower [expr {min($high0 - $low0, $high1 - $low1)}]
        set least [expr {min($least, 100.0 * $shared / $narrower)}]
        set previous $band
    }

    set lows [lmap band $bands {lindex $band 0}]
    set highs [lmap band $bands {lindex $band 1}]
    return [dict create low [::tcl::mathfunc::min {*}$lows] high [::tcl::mathfunc::max {*}$highs] overlap_pct $least]
}

# Slope of a sampled curve where it crosses a level

# The crossing is interpolated between the first pair of adjacent points that
# brackets the level, and the slope is the least-squares line through every
# point within half_width of it along x, at least three of them. Returns the
# crossing's x and the slope.
proc emelmeas::local_slope {xs ys level half_width} {
    if {[llength $xs] != [llength $ys]} {
        error "local_slope: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < 3} {
        error "local_slope: [llength $xs] points, at least 3 are needed"
    }
    CheckNumbers local_slope xs $xs
    CheckNumbers local_slope ys $ys
    CheckNumbers local_slope "level and half_width" [list $level $half_width]
    if {$half_width <= 0} {
        error "local_slope: half width $half_width is not positive"
    }

    # Find the crossing
    set crossing {}
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs $index-1]
        set x1 [lindex $xs $index]
        set y0 [lindex $ys $index-1]
        set y1 [lindex $ys $index]
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
            set crossing [expr {$x0 + ($x1 - $x0) * ($level - $y0) / double($y1 - $y0)}]
            break
        }
    }
    if {$crossing eq ""} {
        error "local_slope: the curve never reaches $level\
            ([::tcl::mathfunc::min {*}$ys] to [::tcl::mathfunc::max {*}$ys])"
    }

    # Fit a line through the points near it
    set count 0
    set sumX 0.0
    set sumY 0.0
    foreach x $xs y $ys {
        if {abs($x - $crossing) <= $half_width} {
            incr count
            set sumX [expr {$sumX + $x}]
            set sumY [expr {$sumY + $y}]
        }
    }
    if {$count < 3} {
        error "local_slope: $count points within $half_width of $crossing, at least 3 are needed"
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        if {abs($x - $crossing) <= $half_width} {
            set sxx [expr {$sxx + ($x - $meanX) ** 2}]
            set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
        }
    }
    if {$sxx == 0} {
        error "local_slope: the points near $crossing share one x value"
    }
    return [dict create x $crossing slope [expr {$sxy / $sxx}]]
}

# Envelope of an oscillation

# Half the peak-to-peak swing in windows of the given width, one a step from
# the first sample, each reported at its centre. Returns a list of the
# centres and a list of the amplitudes.
proc emelmeas::envelope {times values width step} {
    CheckSeries envelope $times $values
    CheckNumbers envelope "width and step" [list $width $step]
    if {$width <= 0 || $step <= 0} {
        error "envelope: width $width and step $step must be positive"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$last - $first < $width} {
        error "envelope: the data span [expr {$last - $first}] s, less than one window of $width s"
    }
    set centres {}
    set amplitudes {}
    set start 0
    set count [llength $times]
    set windows [expr {int(floor(($last - $first - $width) / $step * (1 + 1e-9))) + 1}]
    for {set window 0} {$window < $windows} {incr window} {
        set t0 [expr {$first + $window * $step}]
        set t1 [expr {$t0 + $width}]
        while {[lindex $times $start] < $t0} {
            incr start
        }
        set high -Inf
        set low Inf
        for {set index $start} {$index < $count && [lindex $times $index] <= $t1} {incr index} {
            set value [lindex $values $index]
            if {$value > $high} {set high $value}
            if {$value < $low} {set low $value}
        }
        lappend centres [expr {$t0 + 0.5 * $width}]
        lappend amplitudes [expr {0.5 * ($high - $low)}]
    }
    return [list $centres $amplitudes]
}

# Rising edges with hysteresis

# An edge is the interpolated time at which the waveform rises through level,
# counted only once it has been at or below arm since the last edge, so that
# ringing about the level makes no second edge.
proc emelmeas::rising_edges {times values level arm} {
    CheckSeries rising_edges $times $values
    CheckNumbers rising_edges "level and arm" [list $level $arm]
    if {$arm >= $level} {
        error "rising_edges: arm $arm is not below level $level"
    }
    set edges {}
    set armed 0
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previousValue <= $arm} {
            set armed 1
        }
        if {$armed && $previousValue < $level && $value >= $level} {
            lappend edges [expr {$previousTime + ($time - $previousTime) * ($level - $previousValue) / ($value - $previousValue)}]
            set armed 0
        }
        set previousTime $time
        set previousValue $value
    }
    return $edges
}

# Input cycles in each output period

# Each output edge is given a position in input cycles, the index of the last
# input edge before it plus the fraction of that cycle, so that an output edge
# that falls close to an input edge counts the same either side of it. Returns
# one count a period, a real number near an integer. The input must cover
# every output edge, and no input cycle may be more than 1.5 times as long or
# short as the one before it, which a dropped or broken input would make.
proc emelmeas::cycle_counts {edges cycles} {
    foreach {name list} [list "output edges" $edges "input edges" $cycles] {
        if {[llength $list] < 2} {
            error "cycle_counts: [llength $list] $name, at least two are needed"
        }
        CheckNumbers cycle_counts $name $list
        set previous [lindex $list 0]
        foreach time [lrange $list 1 end] {
            if {$time <= $previous} {
                error "cycle_counts: $name not increasing at $time"
            }
            set previous $time
        }
    }

    # Check that the input runs without a gap
    set previousLength {}
    foreach time0 [lrange $cycles 0 end-1] time1 [lrange $cycles 1 end] {
        set length [expr {$time1 - $time0}]
        if {$previousLength ne "" && ($length > 1.5 * $previousLength || $length < $previousLength / 1.5)} {
            error [format "cycle_counts: the input cycle at %.6g s lasts %.3g s after one of %.3g s" $time0 $length $previousLength]
        }
        set previousLength $length
    }
    if {[lindex $edges 0] < [lindex $cycles 0] || [lindex $edges end] >= [lindex $cycles end]} {
        error [format "cycle_counts: the output edges from %.6g to %.6g s are not inside the input's, %.6g to %.6g s" \
            [lindex $edges 0] [lindex $edges end] [lindex $cycles 0] [lindex $cycles end]]
    }

    # Place each output edge among the input cycles
    set positions {}
    set index 0
    foreach edge $edges {
        while {[lindex $cycles $index+1] <= $edge} {
            incr index
        }
        set time0 [lindex $cycles $index]
        set time1 [lindex $cycles $index+1]
        lappend positions [expr {$index + ($edge - $time0) / ($time1 - $time0)}]
    }
    return [lmap position0 [lrange $positions 0 end-1] position1 [lrange $positions 1 end] {
        expr {$position1 - $position0}
    }]
}

# Periods not divided as commanded

# A period is wrong when its count lies more than a quarter cycle from the
# ratio commanded for it, so an output edge that wanders counts as wrong too.
proc emelmeas::ratio_errors {counts ratios} {
    if {[llength $counts] != [llength $ratios]} {
        error "ratio_errors: [llength $counts] counts but [llength $ratios] ratios"
    }
    if {![llength $counts]} {
        error "ratio_errors: no periods"
    }
    CheckNumbers ratio_errors counts $counts
    CheckNumbers ratio_errors ratios $ratios
    set errors 0
    foreach count $counts ratio $ratios {
        if {abs($count - $ratio) > 0.25} {
            incr errors
        }
    }
    return $errors
}

# Logic levels of a waveform at given instants

# Returns 1 where the interpolated value is above threshold, else 0.
proc emelmeas::levels_at {times values instants threshold} {
    CheckSeries levels_at $times $values
    CheckNumbers levels_at "instants and threshold" [list {*}$instants $threshold]
    set levels {}
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "levels_at: $instant lies outside the data ([lindex $times 0] to [lindex $times end])"
        }
        lappend levels [expr {[Interpolate $times $values $instant] > $threshold}]
    }
    return $levels
}
