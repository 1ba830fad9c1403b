# PRS design-space equations

package require Tcl 8.6
package require valdra::options

namespace eval valdra::prs {
    variable boltzmann 1.380649e-23
    variable largest 1.7976931348623157e308
}

# Argument checks

proc valdra::prs::real {name value {rule any}} {
    variable largest
    if {![string is double -strict $value] || $value != $value || abs($value) > $largest} {
        valdra::fail "$name '$value' is not a number"
    }
    switch -- $rule {
        positive {
            if {$value <= 0} {
                valdra::fail "$name $value must be above zero"
            }
        }
        nonnegative {
            if {$value < 0} {
                valdra::fail "$name $value must not be negative"
            }
        }
        any {}
        default {
            error "unknown rule $rule"
        }
    }
    return $value
}

proc valdra::prs::whole {name value low high} {
    if {![string is entier -strict $value]} {
        valdra::fail "$name '$value' is not a whole number"
    }
    if {$value < $low || $value > $high} {
        valdra::fail "$name $value is outside $low to $high"
    }
    return [expr {int($value)}]
}

# Parasitic ratios, section 2.1

proc valdra::prs::beta {cgg_p cgg_n c} {
    real cgg_p $cgg_p nonnegative
    real cgg_n $cgg_n nonnegative
    real c $c positive
    expr {($cgg_p + $cgg_n) / $c}
}

proc valdra::prs::h {alpha beta gamma i} {
    real alpha $alpha nonnegative
    real beta $beta nonnegative
    real gamma $gamma nonnegative
    set i [whole i $i 2 1000]
    expr {($alpha / 2.0 + $gamma + 1.0)
        / ($i * (1.0 + $alpha / 2.0) + 2.0 * ($i - 1) * $gamma + ($i - 1) * $beta / 2.0)}
}

# Noise factors, section 2.2 and appendix B

# Every kT/C source is carried as an amplitude on each capacitor, because
# sources shared between units are correlated and add as signals.
proc valdra::prs::noise_factor {bits} {
    set bits [whole bits $bits 3 64]

    # Sample one source onto each of C0 to C_B
    set amplitudes {}
    for {set unit 0} {$unit <= $bits} {incr unit} {
        set row [lrepeat [expr {$bits + 1}] 0.0]
        lset row $unit 1.0
        lappend amplitudes $row
    }

    # Share units k and k+1, then add the opening switch's source to both
    for {set k 2} {$k < $bits} {incr k} {
        set shared [lmap left [lindex $amplitudes $k] right [lindex $amplitudes [expr {$k + 1}]] {
            expr {($left + $right) / 2.0}
        }]
        set amplitudes [lmap row $amplitudes {concat $row 0.0}]
        lappend shared 1.0
        lset amplitudes $k $shared
        lset amplitudes [expr {$k + 1}] $shared
    }

    # Sum each source over C0 to C_{B-1}, then add the powers
    set total 0.0
    set sources [llength [lindex $amplitudes 0]]
    for {set source 0} {$source < $sources} {incr source} {
        set sum 0.0
        for {set unit 0} {$unit < $bits} {incr unit} {
            set sum [expr {$sum + [lindex $amplitudes $unit $source]}]
        }
        set total [expr {$total + $sum * $sum}]
    }
    return $total
}

proc valdra::prs::g {bits} {
    set bits [whole bits $bits 3 64]
    expr {[noise_factor $bits] + $bits * $bits * (1.0 - 1.0 / $bits)}
}

proc valdra::prs::ktc_minimum {bits lsb temperature} {
    variable boltzmann
    set bits [whole bits $bits 3 64]
    real lsb $lsb positive
    real temperature $temperature positive
    expr {[g $bits] * $boltzmann * $temperature / pow($lsb / 2.0, 2)}
}

proc valdra::prs::noise_power {bits c temperature comparator_rms} {
    variable boltzmann
    set bits [whole bits $bits 3 64]
    real c $c positive
    real temperature $temperature positive
    real comparator_rms $comparator_rms nonnegative
    expr {[g $bits] * $boltzmann * $temperature / $c
        + $bits * $bits * $comparator_rms * $comparator_rms}
}

# Settling, sections 2.3.2, 2.3.3 and 2.3.5

proc valdra::prs::tau_cascade {r c bits} {
    real r $r positive
    real c $c positive
    set bits [whole bits $bits 2 64]
    expr {$r * $c * ($bits - 1)}
}

proc valdra::prs::tau_two_rail {r c} {
    real r $r positive
    real c $c positive
    expr {$r * $c}
}

proc valdra::prs::track_time_thesis {r c bits} {
    real r $r positive
    real c $c positive
    set bits [whole bits $bits 2 64]
    expr {$r * $c / 2.0 * log(pow(2.0, $bits + 1))}
}

# Use 2R(C0 + C_rail) in place of RC/2, because the differential charge on C0
# passes both of its sampling switches and the rails are sampled with C0.
proc valdra::prs::track_time {r c0 c_rail bits} {
    real r $r positive
    real c0 $c0 positive
    real c_rail $c_rail nonnegative
    set bits [whole bits $bits 2 64]
    expr {2.0 * $r * ($c0 + $c_rail) * log(pow(2.0, $bits + 1))}
}

# Behavioural conversion, equations 2.15, 2.16 and 2.33

# Scale of equation 1.5: unit C1 holds Vref/2 and step i adds or subtracts
# Vref/2^(i-1), so the last step's thresholds sit Vref/2^(B-1) apart. One LSB
# of full_scale/2^B therefore needs Vref = full_scale/2, which puts Vref/2 =
# 0.9 V on C1 and C2 at a 3.6 V full scale (VREFP - VREFN).
proc valdra::prs::settings {arguments} {
    set options [valdra::options \
        {-full_scale 3.6 -offset 0.0 -alpha 0.0 -beta 0.0 -gamma 0.0} $arguments]
    real full_scale [dict get $options -full_scale] positive
    real offset [dict get $options -offset]
    foreach name {beta gamma} {
        real $name [dict get $options -$name] nonnegative
    }
    foreach alpha [dict get $options -alpha] {
        real alpha $alpha nonnegative
    }
    if {[llength [dict get $options -alpha]] < 1} {
        valdra::fail "alpha is empty"
    }
    return $options
}

# Alpha is one figure, or one for each step from 0 to B, because the rails'
# capacitance to ground does not grow in proportion to the units on them
proc valdra::prs::attenuations {bits options} {
    set alphas [dict get $options -alpha]
    if {[llength $alphas] != 1 && [llength $alphas] != $bits + 1} {
        valdra::fail "alpha has [llength $alphas] figures, neither one nor one for each step from 0 to $bits"
    }
    set factors [list {} {}]
    for {set i 2} {$i <= $bits} {incr i} {
        set alpha [lindex $alphas [expr {[llength $alphas] == 1 ? 0 : $i}]]
        lappend factors [h $alpha [dict get $options -beta] [dict get $options -gamma] $i]
    }
    return $factors
}

# Output code for one differential input, used to check the transitions
proc valdra::prs::convert {bits input args} {
    set bits [whole bits $bits 2 16]
    real input $input
    set options [settings $args]
    set reference [expr {[dict get $options -full_scale] / 2.0}]
    set offset [dict get $options -offset]
    set factors [attenuations $bits $options]

    set node $input
    set code 0
    for {set i 1} {$i <= $bits} {incr i} {
        if {$i > 1} {
            set sign [expr {$high ? -1.0 : 1.0}]
            set unit [expr {$sign * $reference / pow(2.0, $i - 1)}]
            set factor [lindex $factors $i]
            set node [expr {$unit * $factor + $node * (1.0 - $factor)}]
        }
        set high [expr {$node + $offset > 0.0}]
        set code [expr {2 * $code + $high}]
    }
    return $code
}

# Every decision is a threshold on the input, because the comparator node is
# an increasing affine function of the input for a given decision history.
# The code is then monotonic in the input, and transition k is the threshold
# of the tree node where codes k-1 and k part, clipped to the inputs that
# reach that node. This is exact, and it stays right when codes go missing.
proc valdra::prs::transitions {bits args} {
    set bits [whole bits $bits 2 16]
    set options [settings $args]
    set reference [expr {[dict get $options -full_scale] / 2.0}]
    set offset [dict get $options -offset]
    set factors [attenuations $bits $options]

    # Node voltage is slope * input + intercept, reached by inputs low to high
    set nodes [list [list 1.0 0.0 -Inf Inf]]
    for {set i 1} {$i <= $bits} {incr i} {
        set spacing [expr {1 << ($bits - $i)}]
        set children {}
        set prefix 0
        foreach node $nodes {
            lassign $node slope intercept low high
            set threshold [expr {-($intercept + $offset) / $slope}]
            set threshold [expr {min(max($threshold, $low), $high)}]
            set level([expr {(2 * $prefix + 1) * $spacing}]) $threshold
            incr prefix

            # Join the next unit directly after a low decision, crossed after a high one
            if {$i < $bits} {
                set factor [lindex $factors [expr {$i + 1}]]
                set unit [expr {$reference / pow(2.0, $i)}]
                set slope [expr {$slope * (1.0 - $factor)}]
                set kept [expr {$intercept * (1.0 - $factor)}]
                lappend children \
                    [list $slope [expr {$kept + $unit * $factor}] $low $threshold] \
                    [list $slope [expr {$kept - $unit * $factor}] $threshold $high]
            }
        }
        set nodes $children
    }

    set levels {}
    for {set k 1} {$k < (1 << $bits)} {incr k} {
        lappend levels $level($k)
    }
    return $levels
}

# Linearity, section 1.2.1

# Both figures are taken against the endpoint line and expressed in its step,
# so offset and gain error never show. The step and its ratio to the nominal
# LSB are returned beside them.
proc valdra::prs::linearity {transitions lsb} {
    real lsb $lsb positive
    set count [llength $transitions]
    if {$count < 3} {
        valdra::fail "linearity needs at least 3 transition levels, got $count"
    }
    set index 0
    foreach level $transitions {
        incr index
        real "transition $index" $level
    }

    set first [lindex $transitions 0]
    set last [lindex $transitions end]
    set step [expr {($last - $first) / ($count - 1.0)}]
    if {$step <= 0} {
        valdra::fail "the last transition ($last V) does not lie above the first ($first V)"
    }

    set dnl {}
    set previous $first
    foreach level [lrange $transitions 1 end] {
        lappend dnl [expr {($level - $previous) / $step - 1.0}]
        set previous $level
    }
    set inl {}
    set k 0
    foreach level $transitions {
        lappend inl [expr {($level - $first) / $step - $k}]
        incr k
    }

    dict create dnl $dnl inl $inl \
        dnl_max [tcl::mathfunc::max {*}$dnl] dnl_min [tcl::mathfunc::min {*}$dnl] \
        inl_max [tcl::mathfunc::max {*}$inl] inl_min [tcl::mathfunc::min {*}$inl] \
        step $step gain [expr {$step / $lsb}]
}

proc valdra::prs::worst {figures key} {
    expr {max(abs([dict get $figures ${key}_max]), abs([dict get $figures ${key}_min]))}
}

# Comparator offset, section 2.4

proc valdra::prs::offset_dnl {bits full_scale offset} {
    set bits [whole bits $bits 2 16]
    real full_scale $full_scale positive
    real offset $offset
    set lsb [expr {$full_scale / pow(2.0, $bits)}]
    set levels [transitions $bits -full_scale $full_scale -offset $offset]
    worst [linearity $levels $lsb] dnl
}

# DNL of the middle code from a comparator offset with the rails' capacitance.
# Its lower edge is decided at step 1 and its upper at step B, and an error e
# at step i weighs (i + ki) code steps of Vref / 2^(B-2).
proc valdra::prs::code_dnl {bits offset vref k1 kb} {
    set bits [whole bits $bits 2 16]
    real offset $offset
    real vref $vref positive
    real k1 $k1 nonnegative
    real kb $kb nonnegative
    expr {($bits - 1 + $kb - $k1) * $offset / ($vref / pow(2.0, $bits - 2))}
}

# Offset whose middle-code DNL reaches a limit
proc valdra::prs::offset_for_code_dnl {bits dnl vref k1 kb} {
    real dnl $dnl positive
    set slope [code_dnl $bits 1.0 $vref $k1 $kb]
    if {$slope <= 0} {
        valdra::fail "k1 = $k1 and kb = $kb leave the middle code no offset slope"
    }
    expr {$dnl / $slope}
}

# Bisect on the offset between a passing and a failing bound
proc valdra::prs::bisect_offset {passes low high} {
    for {set round 0} {$round < 200 && $high - $low > 1e-12 * $high} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$passes $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

proc valdra::prs::offset_for_dnl {bits full_scale dnl} {
    set bits [whole bits $bits 2 16]
    real full_scale $full_scale positive
    real dnl $dnl positive
    if {$dnl > 2.0} {
        valdra::fail "dnl $dnl LSB is beyond the 2 LSB that an offset is solved for"
    }
    set lsb [expr {$full_scale / pow(2.0, $bits)}]

    # Bracket from the small-offset slope of (B-1) Vos / LSB
    set high [expr {2.0 * $dnl * $lsb / ($bits - 1)}]
    while {[offset_dnl $bits $full_scale $high] < $dnl} {
        set high [expr {2.0 * $high}]
        if {$high > $full_scale} {
            valdra::fail "no offset below the full scale costs $dnl LSB of DNL"
        }
    }
    bisect_offset [list apply {{bits full_scale dnl offset} {
        expr {[valdra::prs::offset_dnl $bits $full_scale $offset] < $dnl}
    }} $bits $full_scale $dnl] 0.0 $high
}

# A code is lost once its width has closed, so the test is on the width
proc valdra::prs::offset_missing_code {bits full_scale} {
    set bits [whole bits $bits 2 16]
    real full_scale $full_scale positive
    set lsb [expr {$full_scale / pow(2.0, $bits)}]
    set complete [list apply {{bits full_scale lsb offset} {
        set levels [valdra::prs::transitions $bits -full_scale $full_scale -offset $offset]
        set previous [lindex $levels 0]
        foreach level [lrange $levels 1 end] {
            if {$level - $previous <= 1e-9 * $lsb} {
                return 0
            }
            set previous $level
        }
        return 1
    }} $bits $full_scale $lsb]
    if {[{*}$complete [expr {2.0 * $lsb}]]} {
        valdra::fail "an offset of 2 LSB still loses no code at $bits bits"
    }
    bisect_offset $complete 0.0 [expr {2.0 * $lsb}]
}

# Largest parasitic ratio, section 2.1.6

# Step up from a small ratio before bisecting, so the result is the first
# failure and never a later passing island.
proc valdra::prs::max_ratio {which bits dnl_limit {alpha 0.0}} {
    if {$which ni {beta gamma}} {
        valdra::fail "ratio '$which' is neither beta nor gamma"
    }
    set bits [whole bits $bits 2 16]
    real dnl_limit $dnl_limit positive
    set passes [list apply {{which bits limit alpha ratio} {
        set levels [valdra::prs::transitions $bits -alpha $alpha -$which $ratio]
        expr {[valdra::prs::worst [valdra::prs::linearity $levels 1.0] dnl] <= $limit}
    }} $which $bits $dnl_limit $alpha]

    set low 0.0
    set high 1e-4
    while {[{*}$passes $high]} {
        set low $high
        set high [expr {1.25 * $high}]
        if {$high > 1e3} {
            valdra::fail "$which keeps DNL within $dnl_limit LSB up to 1000"
        }
    }
    for {set round 0} {$round < 200 && $high - $low > 1e-9 * $high} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$passes $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Offset trim

# The residual is half a step. Its share of the DNL budget sets the step that
# is aimed for, while the DNL limit itself is the refusal point.
proc valdra::prs::trim {sigma_mv step_per_unit_mv dnl_limit residual_share bits full_scale range_sigma} {
    real sigma_mv $sigma_mv positive
    real step_per_unit_mv $step_per_unit_mv positive
    real dnl_limit $dnl_limit positive
    real residual_share $residual_share positive
    if {$residual_share > $dnl_limit} {
        valdra::fail "residual share $residual_share LSB is above the DNL limit of $dnl_limit LSB"
    }
    set bits [whole bits $bits 2 16]
    real full_scale $full_scale positive
    real range_sigma $range_sigma positive

    # Budget of the residual and the step
    set residual_mv [expr {1e3 * [offset_for_dnl $bits $full_scale $residual_share]}]
    set step_mv [expr {2.0 * $residual_mv}]

    # Cost of the unit step
    set worst_mv [expr {$step_per_unit_mv / 2.0}]
    set dnl [offset_dnl $bits $full_scale [expr {1e-3 * $worst_mv}]]
    if {$dnl > $dnl_limit} {
        set largest_mv [expr {2e3 * [offset_for_dnl $bits $full_scale $dnl_limit]}]
        valdra::fail [format "a trim step of %.3g mV leaves up to %.3g mV of offset, which\
            costs %.3f LSB of DNL, above the %g LSB limit (steps up to %.3g mV stay within it)" \
            $step_per_unit_mv $worst_mv $dnl $dnl_limit $largest_mv]
    }

    # Count units and bits over the range
    set range_mv [expr {$range_sigma * $sigma_mv}]
    set units [expr {int(ceil($range_mv / $step_per_unit_mv - 1e-9))}]
    set trim_bits 0
    while {(1 << $trim_bits) - 1 < $units} {
        incr trim_bits
    }

    dict create residual_mv $residual_mv step_mv $step_mv range_mv $range_mv \
        units $units bits $trim_bits dnl_lsb $dnl worst_residual_mv $worst_mv \
        within_share [expr {$step_per_unit_mv <= $step_mv}]
}

package provide valdra::prs 0.1
