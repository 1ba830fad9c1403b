# PRS equations and comparator models

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require valdra::prs
package require valdra::comparator

set lsb [expr {3.6 / 256}]
set boltzmann 1.380649e-23

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "near" : "$value, not $expected +/- $tolerance"}
}

# Return the message of a refused call, or say that it was accepted
proc refused {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "VALDRA"} {
            return $message
        }
        return "crashed: $message"
    }
    return "accepted: $message"
}

# Find transition k by bisection on the converter itself
proc bisect_transition {k low high args} {
    global lsb
    while {$high - $low > 1e-7 * $lsb} {
        set middle [expr {($low + $high) / 2.0}]
        if {[valdra::prs::convert 8 $middle {*}$args] >= $k} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2.0}
}

proc linearity_of {args} {
    global lsb
    valdra::prs::linearity [valdra::prs::transitions 8 {*}$args] $lsb
}

# Noise

test prs-1.1 {f(4) is 6.625, as in appendix B} -body {
    expr {[valdra::prs::noise_factor 4] == 6.625}
} -result 1

test prs-1.2 {f(3) is 3.5 by hand, with C2 and C3 shared once} -body {
    # C0, C1 give 1 each, C2 and C3 give 0.5 each on C2 only, the sharing switch 1
    expr {[valdra::prs::noise_factor 3] == 1 + 1 + 0.25 + 0.25 + 1}
} -result 1

test prs-1.3 {f(8) and g(8) agree with the figure that the sizing uses} -body {
    set f8 [valdra::prs::noise_factor 8]
    set g8 [valdra::prs::g 8]
    puts [format "f(8) = %.5f, g(8) = %.5f" $f8 $g8]
    list [near $f8 24.79 0.005] [expr {$g8 - $f8 == 56}]
} -result {near 1}

test prs-1.4 {the thesis case gives 60.9 fF} -body {
    set minimum [valdra::prs::ktc_minimum 8 [expr {1.2 / 256}] 300]
    puts [format "kT/C minimum at 1.2 V, 300 K: %.2f fF" [expr {$minimum * 1e15}]]
    near [expr {$minimum * 1e15}] 60.9 0.5
} -result near

test prs-1.5 {the kT/C minimum meets (LSB/2)^2 exactly, and 1 % less does not} -body {
    set step [expr {1.2 / 256}]
    set minimum [valdra::prs::ktc_minimum 8 $step 300]
    set budget [expr {pow($step / 2.0, 2)}]
    list [near [expr {[valdra::prs::noise_power 8 $minimum 300 0] / $budget}] 1.0 1e-12] \
        [expr {[valdra::prs::noise_power 8 [expr {0.99 * $minimum}] 300 0] > $budget}]
} -result {near 1}

test prs-1.6 {the comparator noise enters multiplied by B^2} -body {
    set dac [valdra::prs::noise_power 8 100e-15 300 0]
    set total [valdra::prs::noise_power 8 100e-15 300 1e-3]
    near [expr {$total - $dac}] 64e-6 1e-15
} -result near

# Parasitic ratios and settling

test prs-2.1 {beta is the switch gate capacitance over the unit} -body {
    near [valdra::prs::beta 1e-15 2e-15 100e-15] 0.03 1e-15
} -result near

test prs-2.2 {h is 1/i without parasitics and with alpha alone} -body {
    lmap alpha {0 0.3} {
        near [valdra::prs::h $alpha 0 0 5] 0.2 1e-15
    }
} -result {near near}

test prs-2.3 {h with beta 0.1 at step 2 is 1/2.05 by hand} -body {
    near [valdra::prs::h 0 0.1 0 2] [expr {1 / 2.05}] 1e-15
} -result near

test prs-2.4 {the cascade, two-rail and track time constants} -body {
    list [near [valdra::prs::tau_cascade 10e3 100e-15 8] 7e-9 1e-20] \
        [near [valdra::prs::tau_two_rail 10e3 100e-15] 1e-9 1e-20] \
        [near [valdra::prs::track_time_thesis 14e3 100e-15 8] [expr {0.7e-9 * log(512)}] 1e-20]
} -result {near near near}

test prs-2.5 {the track time with 2R(C0 + rail) is four times 2.32 with no rail} -body {
    set thesis [valdra::prs::track_time_thesis 14e3 100e-15 8]
    list [near [expr {[valdra::prs::track_time 14e3 100e-15 0 8] / $thesis}] 4.0 1e-12] \
        [near [expr {[valdra::prs::track_time 14e3 100e-15 25e-15 8] / $thesis}] 5.0 1e-12]
} -result {near near}

# Conversion

test prs-3.1 {an ideal conversion puts 255 transitions at (k - 128) LSB} -body {
    set levels [valdra::prs::transitions 8]
    set worst 0.0
    set k 0
    foreach level $levels {
        incr k
        set worst [expr {max($worst, abs($level / $lsb - ($k - 128)))}]
    }
    list [llength $levels] [expr {$worst < 1e-6}]
} -result {255 1}

test prs-3.2 {an ideal conversion has zero DNL and INL} -body {
    set figures [linearity_of]
    lmap key {dnl_max dnl_min inl_max inl_min} {
        expr {abs([dict get $figures $key]) < 1e-6}
    }
} -result {1 1 1 1}

test prs-3.3 {the closed-form transitions match bisection on the converter} -body {
    set options {-offset 0.7e-3 -alpha 0.1 -beta 0.02 -gamma 0.01}
    set levels [valdra::prs::transitions 8 {*}$options]
    set misses {}
    foreach k {1 2 32 64 127 128 129 200 254 255} {
        set expected [lindex $levels [expr {$k - 1}]]
        set found [bisect_transition $k -2.0 2.0 {*}$options]
        if {abs($found - $expected) > 1e-6 * $lsb} {
            lappend misses "$k: $found against $expected"
        }
    }
    return $misses
} -result {}

test prs-3.4 {a missing code is bisected to the same level as its neighbours} -body {
    set levels [valdra::prs::transitions 8 -offset 3e-3]
    set found [bisect_transition 129 -2.0 2.0 -offset 3e-3]
    list [near [lindex $levels 127] [lindex $levels 128] 1e-12] \
        [near $found [lindex $levels 128] [expr {1e-6 * $lsb}]]
} -result {near near}

test prs-3.5 {alpha alone leaves the conversion ideal} -body {
    set ideal [valdra::prs::transitions 8]
    set worst 0.0
    foreach level [valdra::prs::transitions 8 -alpha 0.5] expected $ideal {
        set worst [expr {max($worst, abs($level - $expected))}]
    }
    expr {$worst < 1e-9 * $lsb}
} -result 1

test prs-3.6 {1.0 mV of offset gives +0.50 LSB at code 127 and -0.50 at 128} -body {
    set dnl [dict get [linearity_of -offset 1.0e-3] dnl]
    puts [format "DNL at 1.0 mV: %+.4f at 127, %+.4f at 128 (hand +/-%.4f)" \
        [lindex $dnl 126] [lindex $dnl 127] [expr {7 * 1.0e-3 / $lsb}]]
    list [near [lindex $dnl 126] 0.50 0.01] [near [lindex $dnl 127] -0.50 0.01]
} -result {near near}

test prs-3.7 {-1.0 mV of offset swaps the signs} -body {
    set dnl [dict get [linearity_of -offset -1.0e-3] dnl]
    list [near [lindex $dnl 126] -0.50 0.01] [near [lindex $dnl 127] 0.50 0.01]
} -result {near near}

test prs-3.8 {1.82 mV of offset costs 0.906 LSB} -body {
    near [valdra::prs::offset_dnl 8 3.6 1.82e-3] 0.906 0.0005
} -result near

test prs-3.9 {the offset for 0.9 LSB and the missing-code offset round trip} -body {
    set for_limit [valdra::prs::offset_for_dnl 8 3.6 0.9]
    set missing [valdra::prs::offset_missing_code 8 3.6]
    puts [format "offset for 0.9 LSB: %.4f mV, missing code from %.4f mV" \
        [expr {1e3 * $for_limit}] [expr {1e3 * $missing}]]
    list [near [valdra::prs::offset_dnl 8 3.6 $for_limit] 0.9 0.009] \
        [near [valdra::prs::offset_dnl 8 3.6 $missing] 1.0 0.01] \
        [near $for_limit [expr {0.9 * $lsb / 7}] 1e-8] \
        [near $missing [expr {$lsb / 7}] 1e-8]
} -result {near near near near}

test prs-3.10 {just below the missing-code offset every code is kept} -body {
    set missing [valdra::prs::offset_missing_code 8 3.6]
    set kept [linearity_of -offset [expr {0.99 * $missing}]]
    set lost [linearity_of -offset [expr {1.01 * $missing}]]
    list [expr {[dict get $kept dnl_min] > -1}] [near [dict get $lost dnl_min] -1.0 1e-9]
} -result {1 near}

test prs-3.11 {the largest beta and gamma hold 0.9 LSB, and 1 % more does not} -body {
    set result {}
    foreach which {beta gamma} {
        set ratio [valdra::prs::max_ratio $which 8 0.9]
        puts [format "largest %s at 8 bits and 0.9 LSB: %.5f" $which $ratio]
        foreach scale {0.99 1.01} {
            set figures [linearity_of -$which [expr {$scale * $ratio}]]
            lappend result [expr {[valdra::prs::worst $figures dnl] <= 0.9}]
        }
    }
    return $result
} -result {1 0 1 0}

# Linearity on hand-made 3-bit cases, LSB 0.3 V

test prs-4.1 {a 3-bit case with known code widths} -body {
    # Widths 0.3 0.45 0.12 0.33 0.36 0.24 V
    set figures [valdra::prs::linearity {-0.9 -0.6 -0.15 -0.03 0.3 0.66 0.9} 0.3]
    list [lmap value [dict get $figures dnl] {format %.3f $value}] \
        [lmap value [dict get $figures inl] {format %.3f $value}] \
        [lmap key {dnl_max dnl_min inl_max inl_min} {format %.3f [dict get $figures $key]}]
} -result {{0.000 0.500 -0.600 0.100 0.200 -0.200} {0.000 0.000 0.500 -0.100 0.000 0.200 0.000}\
    {0.500 -0.600 0.500 -0.100}}

test prs-4.2 {the same case with the widths reversed} -body {
    # Widths 0.24 0.36 0.33 0.12 0.45 0.3 V
    set figures [valdra::prs::linearity {-0.9 -0.66 -0.3 0.03 0.15 0.6 0.9} 0.3]
    list [lmap value [dict get $figures dnl] {format %.3f $value}] \
        [lmap value [dict get $figures inl] {format %.3f $value}] \
        [lmap key {dnl_max dnl_min inl_max inl_min} {format %.3f [dict get $figures $key]}]
} -result {{-0.200 0.200 0.100 -0.600 0.500 0.000} {0.000 -0.200 0.000 0.100 -0.500 0.000 0.000}\
    {0.500 -0.600 0.100 -0.500}}

test prs-4.3 {offset and gain error never show, and the gain is returned} -body {
    set levels [lmap level {-0.9 -0.6 -0.3 0.0 0.3 0.6 0.9} {expr {1.1 * $level + 0.05}}]
    set figures [valdra::prs::linearity $levels 0.3]
    list [lmap key {dnl_max dnl_min inl_max inl_min} {
        expr {abs([dict get $figures $key]) < 1e-12}
    }] [near [dict get $figures gain] 1.1 1e-12]
} -result {{1 1 1 1} near}

# Offset trim

test prs-5.1 {a 3.64 mV step leaves 1.82 mV, which costs 0.906 LSB and is refused} -body {
    set message [refused {valdra::prs::trim 3.28 3.64 0.9 0.35 8 3.6 3.5}]
    list [string match "*costs 0.906 LSB*" $message] [string match "*0.9 LSB limit*" $message]
} -result {1 1}

test prs-5.2 {a 3.60 mV step leaves 1.80 mV, which costs 0.896 LSB and is accepted} -body {
    set trim [valdra::prs::trim 3.28 3.60 0.9 0.35 8 3.6 3.5]
    list [format %.3f [dict get $trim dnl_lsb]] [dict get $trim within_share]
} -result {0.896 0}

test prs-5.3 {the trim for sigma 3.28 mV, 0.46 mV a unit and 3.5 sigma} -body {
    set trim [valdra::prs::trim 3.28 0.46 0.9 0.35 8 3.6 3.5]
    puts "trim: $trim"
    list [format %.4f [dict get $trim residual_mv]] [format %.4f [dict get $trim step_mv]] \
        [format %.2f [dict get $trim range_mv]] [dict get $trim units] [dict get $trim bits] \
        [dict get $trim within_share]
} -result {0.7031 1.4062 11.48 25 5 1}

test prs-5.4 {the step meets the residual share up to 1.406 mV} -body {
    lmap step {1.40 1.41} {
        dict get [valdra::prs::trim 3.28 $step 0.9 0.35 8 3.6 3.5] within_share
    }
} -result {1 0}

test prs-5.5 {seven units take 3 bits and eight take 4} -body {
    lmap range {7 8} {
        set trim [valdra::prs::trim 1.0 1.0 0.9 0.35 8 3.6 $range]
        list [dict get $trim units] [dict get $trim bits]
    }
} -result {{7 3} {8 4}}

# Comparator models

test prs-6.1 {Pelgrom sigma of a 10 x 0.15 um pair by hand} -body {
    list [near [valdra::comparator::pelgrom_sigma 5.9 10e-6 0.15e-6] \
        [expr {sqrt(2) * 5.9 / sqrt(1.5)}] 1e-12] \
        [near [valdra::comparator::pelgrom_sigma 5.9 10e-6 0.15e-6 0.8] \
        [expr {sqrt(2) * 5.9 / sqrt(1.5 * 0.8)}] 1e-12]
} -result {near near}

test prs-6.2 {pair_width and pelgrom_sigma round trip} -body {
    set width [valdra::comparator::pair_width 5.9 0.18e-6 3.3 0.8]
    near [valdra::comparator::pelgrom_sigma 5.9 $width 0.18e-6 0.8] 3.3 1e-9
} -result near

test prs-6.3 {the pair noise density at 1 mS, gamma 1 and 300 K by hand} -body {
    near [valdra::comparator::noise_density 1e-3 1.0 300] \
        [expr {2 * 4 * $boltzmann * 300 / 1e-3}] 1e-30
} -result near

test prs-6.4 {a doubled kT doubles the noise density} -setup {
    set copy [interp create]
    $copy eval [list lappend auto_path [file join $root lib]]
    $copy eval {
        package require valdra::comparator
        rename valdra::comparator::kt valdra::comparator::single_kt
        proc valdra::comparator::kt {temperature} {
            expr {2.0 * [single_kt $temperature]}
        }
    }
} -body {
    set doubled [$copy eval {valdra::comparator::noise_density 1e-3 1.5 300}]
    near [expr {$doubled / [valdra::comparator::noise_density 1e-3 1.5 300]}] 2.0 1e-12
} -cleanup {
    interp delete $copy
} -result near

test prs-6.5 {the integrated noise over 1 ns by hand} -body {
    near [valdra::comparator::noise_rms 3.2e-17 1e-9] [expr {sqrt(3.2e-17 / 2e-9)}] 1e-15
} -result near

# Refused inputs

test prs-7.1 {garbled or out-of-range arguments fail with a message} -body {
    lmap script {
        {valdra::prs::noise_factor eight}
        {valdra::prs::noise_factor 0}
        {valdra::prs::g 2}
        {valdra::prs::ktc_minimum 8 0 300}
        {valdra::prs::noise_power 8 -100e-15 300 0}
        {valdra::prs::beta 1e-15 1e-15 -100e-15}
        {valdra::prs::h 0 0 0 1}
        {valdra::prs::h 0 -0.1 0 2}
        {valdra::prs::tau_two_rail 1e4 NaN}
        {valdra::prs::track_time 1e4 100e-15 -1e-15 8}
        {valdra::prs::transitions 0}
        {valdra::prs::transitions 8 -offset 1mV}
        {valdra::prs::transitions 8 -vref 1.8}
        {valdra::prs::transitions 8 -offset}
        {valdra::prs::linearity {-0.9 0.0 0.9x} 0.3}
        {valdra::prs::linearity {-0.9 0.0} 0.3}
        {valdra::prs::linearity {0.9 0.0 -0.9} 0.3}
        {valdra::prs::offset_for_dnl 8 3.6 -0.9}
        {valdra::prs::max_ratio alpha 8 0.9}
        {valdra::prs::trim 3.28 0.46 0.9 1.2 8 3.6 3.5}
        {valdra::prs::trim 3.28 0 0.9 0.35 8 3.6 3.5}
        {valdra::comparator::pelgrom_sigma 5.9 10 0.15}
        {valdra::comparator::pelgrom_sigma 5.9 abc 0.15e-6}
        {valdra::comparator::pair_width 5.9 0.15e-6 3.3 1.5}
        {valdra::comparator::noise_density 0 1 300}
        {valdra::comparator::kt -1}
    } {
        set message [refused $script]
        expr {[string match accepted* $message] || [string match crashed* $message]
            ? "$script: $message" : "refused"}
    }
} -result [lrepeat 26 refused]

test prs-7.2 {a refusal names the argument and its value} -body {
    list [refused {valdra::prs::noise_factor eight}] \
        [refused {valdra::prs::noise_power 8 -100e-15 300 0}] \
        [refused {valdra::comparator::pelgrom_sigma 5.9 10 0.15}]
} -result {{bits 'eight' is not a whole number} {c -100e-15 must be above zero}\
    {w 10 m is not a device dimension in metres}}

cleanupTests
