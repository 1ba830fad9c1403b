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

package provide valdra::options 0.1
