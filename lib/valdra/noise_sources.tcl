# Transient noise sources

package require Tcl 8.6
package require valdra::options
package require valdra::comparator

namespace eval valdra::noise_sources {
    # Longest hold of a source against the time constant that it drives
    variable step_share 0.1
}

# Sigma of a Gaussian trrandom source held for step seconds, whose one-sided
# density at low frequency is density
proc valdra::noise_sources::sigma {density step} {
    valdra::comparator::real density $density
    valdra::comparator::real step $step
    expr {sqrt($density / (2.0 * $step))}
}

# Voltage source of 4kTR in series with a switch
proc valdra::noise_sources::switch_sigma {resistance temperature step} {
    valdra::comparator::real resistance $resistance
    sigma [expr {4.0 * [valdra::comparator::kt $temperature] * $resistance}] $step
}

# Current source of 4kT gamma gm across a device
proc valdra::noise_sources::device_sigma {gm gamma temperature step} {
    sigma [valdra::comparator::channel_density $gm $gamma $temperature] $step
}

# Refuse a hold longer than a tenth of RC. A source held for x = step / RC
# leaves tanh(x/2) / (x/2) of kT/C on the capacitor, so a tenth reads 0.08 %
# low and longer holds cut the noise visibly.
proc valdra::noise_sources::check_step {step resistance capacitance} {
    variable step_share
    valdra::comparator::real step $step
    valdra::comparator::real resistance $resistance
    valdra::comparator::real capacitance $capacitance
    set limit [expr {$step_share * $resistance * $capacitance}]
    if {$step > $limit} {
        valdra::fail [format "a hold of %.4g s is longer than %.4g s, a tenth of RC = %.4g s" \
            $step $limit [expr {$resistance * $capacitance}]]
    }
    return $step
}

package provide valdra::noise_sources 0.1
