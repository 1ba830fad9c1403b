# Probit fit tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::probit

# Draw decisions at each level from a known trip point and sigma with
# Tcl's own generator, so the counts repeat under the seed
proc draw {seed mu sigma levels total} {
    expr {srand($seed)}
    set highs {}
    foreach level $levels {
        set probability [valdra::probit::lower [expr {($level - $mu) / $sigma}]]
        set count 0
        for {set decision 0} {$decision < $total} {incr decision} {
            if {rand() < $probability} {
                incr count
            }
        }
        lappend highs $count
    }
    return $highs
}

# Seven levels 1.5 sigma apart each side, 300 decisions each
proc levels {mu sigma} {
    lmap step {-1.5 -1.0 -0.5 0.0 0.5 1.0 1.5} {expr {$mu + $step * $sigma}}
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "passed"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "VALDRA"} {
        return "crashed: $message"
    }
    string match $pattern $message
}

# The normal tail against values from the complementary error function

test probit-1.1 {normal tail at both ends and in the middle} -body {
    set expected {-20 2.7536241186063314e-89 -8 6.220960574271819e-16 -3 0.0013498980316300957
        -1 0.15865525393145707 0 0.5 1 0.8413447460685429 3 0.9986501019683699}
    set errors {}
    foreach {x value} $expected {
        lappend errors [expr {abs([valdra::probit::lower $x] / $value - 1.0) < 1e-7}]
    }
    set errors
} -result {1 1 1 1 1 1 1}

# Known sigma from decisions drawn in Tcl

test probit-2.1 {a drawn sigma of 0.6 mV comes back within twice its scatter} -body {
    set levels [levels 1.2e-3 0.6e-3]
    set highs [draw 11 1.2e-3 0.6e-3 $levels 300]
    set fit [valdra::probit::fit $levels $highs [lrepeat 7 300]]
    puts "  sigma [dict get $fit sigma] scatter [dict get $fit scatter] mu [dict get $fit mu]"
    list [expr {abs([dict get $fit sigma] - 0.6e-3) <= 2.0 * [dict get $fit scatter]}] \
        [expr {abs([dict get $fit mu] - 1.2e-3) <= 2.0 * [dict get $fit mu_scatter]}] \
        [expr {[dict get $fit scatter] < 0.1 * 0.6e-3}]
} -result {1 1 1}

# Unequal sigmas, with the levels rising and falling, must give the same fit
foreach {name sigma} {small 0.3e-3 large 0.95e-3} {
    test probit-2.$name "sigma of $sigma V in both orders of levels" -body {
        set levels [levels -0.4e-3 $sigma]
        set highs [draw 5 -0.4e-3 $sigma $levels 300]
        set rising [valdra::probit::fit $levels $highs [lrepeat 7 300]]
        set falling [valdra::probit::fit [lreverse $levels] [lreverse $highs] [lrepeat 7 300]]
        puts "  sigma [dict get $rising sigma] and [dict get $falling sigma], scatter [dict get $rising scatter]"
        list [expr {abs([dict get $rising sigma] - $sigma) <= 2.0 * [dict get $rising scatter]}] \
            [expr {abs([dict get $rising sigma] / [dict get $falling sigma] - 1.0) < 1e-9}] \
            [expr {abs([dict get $rising mu] - [dict get $falling mu]) < 1e-12}]
    } -result {1 1 1}
}

# The printed scatter against a second simulation: the spread of the fitted
# sigma over 300 repeats of the experiment, each with its own seed. The
# spread of 300 repeats is itself known to about 4 %, so 20 % catches a
# scatter off by a factor of two or by a square root of two.
test probit-2.3 {the stated scatter matches the spread of repeated fits} -body {
    set sigma 0.8e-3
    set levels [levels 0.0 $sigma]
    set fits {}
    set stated 0.0
    for {set seed 1} {$seed <= 300} {incr seed} {
        set fit [valdra::probit::fit $levels [draw $seed 0.0 $sigma $levels 200] [lrepeat 7 200]]
        lappend fits [dict get $fit sigma]
        set stated [expr {$stated + [dict get $fit scatter] / 300.0}]
    }
    set mean [expr {[tcl::mathop::+ {*}$fits] / 300.0}]
    set sum 0.0
    foreach value $fits {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set spread [expr {sqrt($sum / 299.0)}]
    puts "  mean sigma $mean, spread $spread, stated scatter $stated"
    list [expr {abs($spread / $stated - 1.0) < 0.2}] [expr {abs($mean / $sigma - 1.0) < 0.02}]
} -result {1 1}

# A hand case: two levels at mu -/+ sigma with 16 % and 84 % high give
# exactly that sigma, and the scatter of the two-point design
test probit-2.4 {two levels at exactly one sigma either side} -body {
    set total 1000000
    set low [expr {round($total * [valdra::probit::lower -1.0])}]
    set high [expr {$total - $low}]
    set fit [valdra::probit::fit {-1e-3 1e-3} [list $low $high] [list $total $total]]

    # Each level carries total phi(1)^2 / (Phi(1) Phi(-1)) of information
    # about eta = (v - mu) / sigma, which gives var(sigma) = sigma^2 / (2 w)
    set phi [valdra::probit::density 1.0]
    set weight [expr {$total * $phi * $phi / ([valdra::probit::lower 1.0] * [valdra::probit::lower -1.0])}]
    set expected [expr {1e-3 / sqrt(2.0 * $weight)}]
    list [expr {abs([dict get $fit sigma] / 1e-3 - 1.0) < 1e-4}] \
        [expr {abs([dict get $fit scatter] / $expected - 1.0) < 1e-3}] \
        [expr {abs([dict get $fit mu]) < 1e-8}]
} -result {1 1 1}

# Cases at the edge of separation

test probit-3.1 {one low decision above the lowest high one is enough for a maximum} -body {
    set fit [valdra::probit::fit {0.0 1e-3 2e-3} {0 1 9} {10 10 10}]
    expr {[dict get $fit sigma] > 0}
} -result 1

test probit-3.2 {a single mixed level between pure ones has no maximum} -body {
    fails {valdra::probit::fit {0.0 1e-3 2e-3} {0 5 10} {10 10 10}} "*no maximum*"
} -result 1

test probit-3.3 {separated levels have no maximum} -body {
    fails {valdra::probit::fit {0.0 1e-3 2e-3 3e-3} {0 0 10 10} {10 10 10 10}} "*no maximum*"
} -result 1

test probit-3.4 {decisions that fall with the input fit no positive sigma} -body {
    list [fails {valdra::probit::fit {0.0 1e-3 2e-3} {9 5 1} {10 10 10}} "*not positive*"] \
        [fails {valdra::probit::fit {0.0 1e-3 2e-3} {10 5 0} {10 10 10}} "*fall as the input rises*"]
} -result {1 1}

# Degenerate and garbled inputs

test probit-4.1 {one level cannot decide sigma} -body {
    fails {valdra::probit::fit {1e-3} {5} {10}} "*at least two*"
} -result 1

test probit-4.2 {a level with no decisions} -body {
    fails {valdra::probit::fit {0.0 1e-3 2e-3} {2 0 8} {10 0 10}} "*no decisions*"
} -result 1

test probit-4.3 {all decisions high or all low} -body {
    list [fails {valdra::probit::fit {0.0 1e-3} {10 10} {10 10}} "*every decision is high*"] \
        [fails {valdra::probit::fit {0.0 1e-3} {0 0} {10 10}} "*every decision is low*"]
} -result {1 1}

test probit-4.4 {every decision at one repeated level} -body {
    fails {valdra::probit::fit {1e-3 1e-3} {3 6} {10 10}} "*no maximum*"
} -result 1

test probit-4.5 {garbled numbers and counts} -body {
    list [fails {valdra::probit::fit {0.0 1e-3x} {2 8} {10 10}} "*not a number*"] \
        [fails {valdra::probit::fit {0.0 NaN} {2 8} {10 10}} "*not a number*"] \
        [fails {valdra::probit::fit {0.0 1e-3} {2 8.5} {10 10}} "*not a count*"] \
        [fails {valdra::probit::fit {0.0 1e-3} {2 -1} {10 10}} "*not a count*"] \
        [fails {valdra::probit::fit {0.0 1e-3} {2 11} {10 10}} "*11 high decisions of 10*"] \
        [fails {valdra::probit::fit {0.0 1e-3 2e-3} {2 8} {10 10 10}} "*do not match*"]
} -result {1 1 1 1 1 1}

cleanupTests
