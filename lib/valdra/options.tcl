# Command-line options of Valdra commands

package require Tcl 8.6

namespace eval valdra {}

proc valdra::fail {message} {
    throw {VALDRA} $message
}

# Merge OPTION VALUE pairs into the defaults, refusing unknown options
proc valdra::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            fail "unknown option $option (known: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $option $value
    }
    return $defaults
}

# Read one variable from a Tcl file, evaluated in a safe interpreter so that
# the file can only set variables
proc valdra::read_variable {path name what} {
    if {![file isfile $path]} {
        fail "$path: no such $what"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter eval $text} message]} {
            fail "$path: does not parse as Tcl ($message)"
        }
        if {![$interpreter eval [list info exists $name]]} {
            fail "$path: sets no variable $name"
        }
        return [$interpreter eval [list set $name]]
    } finally {
        interp delete $interpreter
    }
}

proc valdra::is_dict {value} {
    expr {[string is list $value] && [llength $value] % 2 == 0}
}

# Check that one device's keys are numbers of at least the kit's minimum,
# naming it as WHAT in every message
proc valdra::device_size {what parent key keys minimums} {
    if {![dict exists $parent $key]} {
        fail "$what is missing"
    }
    set device [dict get $parent $key]
    if {![is_dict $device]} {
        fail "$what is not a dict: $device"
    }
    set checked [dict create]
    foreach name $keys minimum $minimums {
        if {![dict exists $device $name]} {
            fail "$what has no $name"
        }
        set value [dict get $device $name]
        if {![string is double -strict $value]} {
            fail "$what has $name $value, not a number"
        }
        if {$value < $minimum} {
            fail "$what has $name $value, below the kit's $minimum um"
        }
        dict set checked $name $value
    }
    return $checked
}

package provide valdra::options 0.1
