# Comparator input pair models

package require Tcl 8.6
package require valdra::options

namespace eval valdra::comparator {
    variable boltzmann 1.380649e-23
    variable largest 1.7976931348623157e308
}

proc valdra::comparator::real {name value {rule positive}} {
    variable largest
    if {![string is double -strict $value] || $value != $value || abs($value) > $largest} {
        valdra::fail "$name '$value' is not a number"
    }
    if {$rule eq "positive" && $value <= 0} {
        valdra::fail "$name $value must be above zero"
    }
    return $value
}

# Widths and lengths are in metres. Refuse anything above 1 mm, because that
# is a width given in um.
proc valdra::comparator::dimension {name value} {
    real $name $value
    if {$value > 1e-3} {
        valdra::fail "$name $value m is not a device dimension in metres"
    }
    return $value
}

proc valdra::comparator::fraction {name value} {
    real $name $value
    if {$value > 1.0} {
        valdra::fail "$name $value is above 1"
    }
    return $value
}

proc valdra::comparator::kt {temperature} {
    variable boltzmann
    real temperature $temperature
    expr {$boltzmann * $temperature}
}

# Offset

proc valdra::comparator::pelgrom_sigma {avt_mv_um w l {share 1.0}} {
    real avt_mv_um $avt_mv_um
    dimension w $w
    dimension l $l
    fraction share $share
    set area_um2 [expr {$w * $l * 1e12}]
    expr {sqrt(2.0) * $avt_mv_um / sqrt($area_um2) / sqrt($share)}
}

proc valdra::comparator::pair_width {avt_mv_um l sigma_mv share} {
    real avt_mv_um $avt_mv_um
    dimension l $l
    real sigma_mv $sigma_mv
    fraction share $share
    set area_um2 [expr {2.0 * $avt_mv_um * $avt_mv_um / ($sigma_mv * $sigma_mv * $share)}]
    expr {$area_um2 * 1e-12 / $l}
}

# Thermal noise during integration

# Drain current noise density of one device, 4kT gamma gm (A^2/Hz)
proc valdra::comparator::channel_density {gm gamma temperature} {
    real gm $gm
    real gamma $gamma
    expr {4.0 * [kt $temperature] * $gamma * $gm}
}

proc valdra::comparator::noise_density {gm gamma temperature} {
    real gm $gm
    real gamma $gamma
    expr {2.0 * 4.0 * [kt $temperature] * $gamma / $gm}
}

proc valdra::comparator::noise_rms {density integration_time} {
    real density $density
    real integration_time $integration_time
    expr {sqrt($density / (2.0 * $integration_time))}
}

package provide valdra::comparator 0.1
