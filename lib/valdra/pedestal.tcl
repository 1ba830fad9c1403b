# Pedestal endpoint fit

package require Tcl 8.6
package require valdra::options

namespace eval valdra::pedestal {
    variable count 5

    # How close the outer inputs must come to -FS and +FS, as a share of FS
    variable span_tolerance 1e-4
}

proc valdra::pedestal::fail {message} {
    valdra::fail $message
}

proc valdra::pedestal::main {arguments} {
    set options [valdra::options [dict create --file "" --sizes design/sizes.tcl] $arguments]
    set path [dict get $options --file]
    if {$path eq ""} {
        fail "no --file given"
    }
    set full_scale [full_scale [dict get $options --sizes]]
    set fit [fit [read_points $path] $full_scale]
    puts "input span checked against +/-[format %.6g $full_scale] V"
    puts "worst point at [format %.6g [dict get $fit worst_v]] V"
    puts "bend_mv = [format %.6g [dict get $fit bend_mv]]"
    puts "gain_pct = [format %.6g [dict get $fit gain_pct]]"
    puts "offset_mv = [format %.6g [dict get $fit offset_mv]]"
}

# Full scale 2 Vref / (1 + k1), with k1 the rails' capacitance over twice the unit
proc valdra::pedestal::full_scale {path} {
    set sizes [valdra::read_variable $path sizes "sizes file"]
    set values {}
    foreach key {vref unit_cap_ff rail_ground_ff} {
        if {![dict exists $sizes dac $key]} {
            fail "$path: dac has no $key"
        }
        set value [dict get $sizes dac $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$path: dac $key is $value, not a positive number"
        }
        lappend values $value
    }
    lassign $values vref unit ground
    expr {2.0 * $vref / (1.0 + $ground / (2.0 * $unit))}
}

# Read the input and pedestal pairs in V, one a line, after comment lines
proc valdra::pedestal::read_points {path} {
    if {![file isfile $path]} {
        fail "$path: no such pedestal file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set points {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![is_number [lindex $words 0]] || ![is_number [lindex $words 1]]} {
            fail "$path:$number: not an input and a pedestal: $line"
        }
        lappend points [list [expr {double([lindex $words 0])}] [expr {double([lindex $words 1])}]]
    }
    return $points
}

proc valdra::pedestal::is_number {word} {
    expr {[string is double -strict $word] && $word == $word && abs($word) < 1e300}
}

# Endpoint line through the pedestals at -FS and +FS, and the largest distance
# of any pedestal from it
proc valdra::pedestal::fit {points full_scale} {
    variable count
    variable span_tolerance
    if {[llength $points] != $count} {
        fail "[llength $points] pedestals, not $count"
    }
    if {![is_number $full_scale] || $full_scale <= 0} {
        fail "full scale $full_scale is not a positive number"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![is_number [lindex $point 0]] || ![is_number [lindex $point 1]]} {
            fail "pedestal point '$point' is not an input and a pedestal"
        }
    }

    # Check that the inputs are distinct and run from -FS to +FS
    set sorted [lsort -real -index 0 $points]
    set inputs [lmap point $sorted {lindex $point 0}]
    if {[llength [lsort -real -unique $inputs]] != $count} {
        fail "the inputs [join $inputs {, }] V repeat"
    }
    lassign [lindex $sorted 0] low low_pedestal
    lassign [lindex $sorted end] high high_pedestal
    set tolerance [expr {$span_tolerance * $full_scale}]
    if {abs($low + $full_scale) > $tolerance || abs($high - $full_scale) > $tolerance} {
        fail "the inputs run from $low to $high V, not from -FS to +FS ([format %.6g $full_scale] V)"
    }

    # Take the worst distance from the line
    set slope [expr {($high_pedestal - $low_pedestal) / ($high - $low)}]
    set bend 0.0
    set worst $low
    foreach point $sorted {
        lassign $point input pedestal
        set distance [expr {abs($pedestal - $low_pedestal - $slope * ($input - $low))}]
        if {$distance > $bend} {
            set bend $distance
            set worst $input
        }
    }
    dict create bend_mv [expr {1e3 * $bend}] gain_pct [expr {100.0 * $slope}] \
        offset_mv [expr {1e3 * ($low_pedestal - $slope * $low)}] worst_v $worst
}

package provide valdra::pedestal 0.1
