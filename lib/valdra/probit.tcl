# Probit fit of comparator decisions

package require Tcl 8.6
package require valdra::options

namespace eval valdra::probit {
    variable largest 1.7976931348623157e308
    variable root_two_pi 2.5066282746310002
    variable iterations 200
}

# Lower tail of the standard normal, by Hart's rational approximation in the
# form of West, "Better approximations to cumulative normal functions", which
# keeps double precision in both tails. Tails past 37 sigma are returned as
# zero, and the callers take their logarithm from log_lower.
proc valdra::probit::lower {x} {
    variable root_two_pi
    set magnitude [expr {abs($x)}]
    if {$magnitude > 37.0} {
        set tail 0.0
    } else {
        set exponential [expr {exp(-$magnitude * $magnitude / 2.0)}]
        if {$magnitude < 7.07106781186547} {
            set numerator [expr {((((((3.52624965998911e-02 * $magnitude + 0.700383064443688) \
                * $magnitude + 6.37396220353165) * $magnitude + 33.912866078383) \
                * $magnitude + 112.079291497871) * $magnitude + 221.213596169931) \
                * $magnitude + 220.206867912376)}]
            set denominator [expr {(((((((8.83883476483184e-02 * $magnitude + 1.75566716318264) \
                * $magnitude + 16.064177579207) * $magnitude + 86.7807322029461) \
                * $magnitude + 296.564248779674) * $magnitude + 637.333633378831) \
                * $magnitude + 793.826512519948) * $magnitude + 440.413735824752)}]
            set tail [expr {$exponential * $numerator / $denominator}]
        } else {
            set fraction [expr {$magnitude + 1.0 / ($magnitude + 2.0 / ($magnitude + 3.0 \
                / ($magnitude + 4.0 / ($magnitude + 0.65))))}]
            set tail [expr {$exponential / $fraction / $root_two_pi}]
        }
    }
    expr {$x > 0 ? 1.0 - $tail : $tail}
}

proc valdra::probit::density {x} {
    variable root_two_pi
    expr {exp(-$x * $x / 2.0) / $root_two_pi}
}

# Logarithm of the lower tail, with the asymptotic series where the tail
# underflows
proc valdra::probit::log_lower {x} {
    variable root_two_pi
    if {$x > -37.0} {
        return [expr {log([lower $x])}]
    }
    set inverse [expr {1.0 / ($x * $x)}]
    expr {-$x * $x / 2.0 - log(-$x * $root_two_pi) + log(1.0 - $inverse + 3.0 * $inverse * $inverse)}
}

# Ratio of the density to the lower tail
proc valdra::probit::mills {x} {
    if {$x > -37.0} {
        return [expr {[density $x] / [lower $x]}]
    }
    set inverse [expr {1.0 / ($x * $x)}]
    expr {-$x / (1.0 - $inverse + 3.0 * $inverse * $inverse)}
}

proc valdra::probit::number {name value} {
    variable largest
    if {![string is double -strict $value] || $value != $value || abs($value) > $largest} {
        valdra::fail "$name '$value' is not a number"
    }
    return $value
}

proc valdra::probit::count {name value} {
    if {![string is entier -strict $value] || $value < 0} {
        valdra::fail "$name '$value' is not a count"
    }
    return $value
}

# Log-likelihood of counts at the scaled levels
proc valdra::probit::likelihood {offset slope scaled highs totals} {
    set sum 0.0
    foreach x $scaled high $highs total $totals {
        set eta [expr {$offset + $slope * $x}]
        if {$high > 0} {
            set sum [expr {$sum + $high * [log_lower $eta]}]
        }
        if {$high < $total} {
            set sum [expr {$sum + ($total - $high) * [log_lower [expr {-$eta}]]}]
        }
    }
    return $sum
}

# Score and expected information of the probit in offset and slope
proc valdra::probit::information {offset slope scaled highs totals} {
    set score0 0.0
    set score1 0.0
    set info00 0.0
    set info01 0.0
    set info11 0.0
    foreach x $scaled high $highs total $totals {
        set eta [expr {$offset + $slope * $x}]
        set up [mills $eta]
        set down [mills [expr {-$eta}]]

        # d/d eta of the level's log-likelihood, and its expected curvature
        set gradient [expr {$high * $up - ($total - $high) * $down}]
        set weight [expr {$total * $up * $down}]
        set score0 [expr {$score0 + $gradient}]
        set score1 [expr {$score1 + $gradient * $x}]
        set info00 [expr {$info00 + $weight}]
        set info01 [expr {$info01 + $weight * $x}]
        set info11 [expr {$info11 + $weight * $x * $x}]
    }
    list $score0 $score1 $info00 $info01 $info11
}

# Fit P(high) = Phi((v - mu) / sigma) to the decision counts by maximum
# likelihood, and give the standard errors from the Fisher information
proc valdra::probit::fit {levels highs totals} {
    variable iterations

    # Check the counts
    set size [llength $levels]
    if {[llength $highs] != $size || [llength $totals] != $size} {
        valdra::fail "[llength $levels] levels, [llength $highs] high counts and [llength $totals] totals do not match"
    }
    if {$size < 2} {
        valdra::fail "$size input levels cannot decide sigma, at least two are needed"
    }
    set allhigh 0
    set alllow 0
    foreach level $levels high $highs total $totals {
        number level $level
        count "high count at $level V" $high
        count "total at $level V" $total
        if {$total == 0} {
            valdra::fail "the level $level V has no decisions"
        }
        if {$high > $total} {
            valdra::fail "the level $level V has $high high decisions of $total"
        }
        incr allhigh [expr {$high == $total}]
        incr alllow [expr {$high == 0}]
    }
    if {$allhigh == $size} {
        valdra::fail "every decision is high, so sigma is not decided"
    }
    if {$alllow == $size} {
        valdra::fail "every decision is low, so sigma is not decided"
    }

    # Refuse separated data, whose likelihood grows without bound
    set highest_low -Inf
    set lowest_high Inf
    set highest_high -Inf
    set lowest_low Inf
    foreach level $levels high $highs total $totals {
        if {$high < $total} {
            set highest_low [expr {max($highest_low, $level)}]
            set lowest_low [expr {min($lowest_low, $level)}]
        }
        if {$high > 0} {
            set lowest_high [expr {min($lowest_high, $level)}]
            set highest_high [expr {max($highest_high, $level)}]
        }
    }
    if {$highest_low <= $lowest_high} {
        valdra::fail "no low decision lies above a high one, so the likelihood has no maximum (sigma goes to zero)"
    }
    if {$highest_high <= $lowest_low} {
        valdra::fail "the high decisions fall as the input rises, so no positive sigma fits"
    }

    # Centre and scale the levels
    set weights 0.0
    set sum 0.0
    foreach level $levels total $totals {
        set weights [expr {$weights + $total}]
        set sum [expr {$sum + $total * $level}]
    }
    set centre [expr {$sum / $weights}]
    set spread 0.0
    foreach level $levels total $totals {
        set spread [expr {$spread + $total * ($level - $centre) ** 2}]
    }
    set scale [expr {sqrt($spread / $weights)}]
    set scaled [lmap level $levels {expr {($level - $centre) / $scale}}]

    # Fisher scoring with step halving
    set offset 0.0
    set slope 1.0
    set current [likelihood $offset $slope $scaled $highs $totals]
    set converged 0
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        lassign [information $offset $slope $scaled $highs $totals] score0 score1 info00 info01 info11
        set determinant [expr {$info00 * $info11 - $info01 * $info01}]
        if {!($determinant > 0)} {
            valdra::fail "the Fisher information is singular at offset $offset, slope $slope"
        }
        set step0 [expr {($info11 * $score0 - $info01 * $score1) / $determinant}]
        set step1 [expr {($info00 * $score1 - $info01 * $score0) / $determinant}]
        set length 1.0
        while 1 {
            set trial0 [expr {$offset + $length * $step0}]
            set trial1 [expr {$slope + $length * $step1}]
            set trial [likelihood $trial0 $trial1 $scaled $highs $totals]
            if {$trial >= $current - 1e-12 * abs($current) || $length < 1e-6} {
                break
            }
            set length [expr {$length / 2.0}]
        }
        set change [expr {max(abs($trial0 - $offset), abs($trial1 - $slope))}]
        set offset $trial0
        set slope $trial1
        set current $trial
        if {$change < 1e-11 * max(1.0, abs($slope))} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        valdra::fail "the fit did not converge in $iterations steps"
    }
    if {!($slope > 0)} {
        valdra::fail "the fitted slope $slope is not positive, so no sigma fits"
    }

    # Standard errors of mu and sigma through the inverse information
    lassign [information $offset $slope $scaled $highs $totals] score0 score1 info00 info01 info11
    set determinant [expr {$info00 * $info11 - $info01 * $info01}]
    if {!($determinant > 0)} {
        valdra::fail "the Fisher information is singular at the maximum"
    }
    set var00 [expr {$info11 / $determinant}]
    set var01 [expr {-$info01 / $determinant}]
    set var11 [expr {$info00 / $determinant}]
    set sigma [expr {$scale / $slope}]
    set mu [expr {$centre - $offset * $scale / $slope}]
    set scatter [expr {$scale * sqrt($var11) / ($slope * $slope)}]
    set grad0 [expr {-$scale / $slope}]
    set grad1 [expr {$offset * $scale / ($slope * $slope)}]
    set mu_scatter [expr {sqrt($grad0 * $grad0 * $var00 + 2.0 * $grad0 * $grad1 * $var01 \
        + $grad1 * $grad1 * $var11)}]
    dict create mu $mu sigma $sigma scatter $scatter mu_scatter $mu_scatter iterations $iteration
}

package provide valdra::probit 0.1
