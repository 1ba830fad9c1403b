# Sampler sizing

# Widths of the sampler's main switch with their curves by boost, in
# order of width. Each entry of the process is one width and boost.
proc valdra::size::read_sampler {process corners hot} {
    set entries {}
    dict for {size figures} [need $process sampler process] {
        set what "process sampler $size"
        foreach key {w l boost} {
            set $key [number $size $key $what]
        }
        if {$boost <= 0} {
            fail "$what has a boost of $boost V, not above zero"
        }
        set name [list $w $l]
        if {![dict exists $entries $name]} {
            dict set entries $name [dict create w $w l $l leakage {} boosts {}]
        }
        foreach corner $corners {
            set curve [need $figures $corner $what]
            foreach key {volts kohm} {
                need $curve $key "$what $corner"
            }
            dict set entries $name boosts $boost $corner $curve
        }
        # Keep the largest leakage that any boost of the width carries
        foreach corner $hot {
            set leakage [number $figures [list $corner leakage_pa] $what]
            if {[dict exists $entries $name leakage $corner]} {
                set leakage [expr {max($leakage, [dict get $entries $name leakage $corner])}]
            }
            dict set entries $name leakage $corner $leakage
        }
    }
    if {![dict size $entries]} {
        fail "process has no sampler width"
    }

    # Every width must carry the same boosts
    set widths [dict values $entries]
    set boosts [lsort -real [dict keys [dict get [lindex $widths 0] boosts]]]
    foreach entry $widths {
        if {[lsort -real [dict keys [dict get $entry boosts]]] ne $boosts} {
            fail "process sampler: width [dict get $entry w] um has boosts [lsort -real [dict keys [dict get $entry boosts]]], not $boosts"
        }
    }
    lsort -command [list apply {{one other} {
        expr {[dict get $one w] < [dict get $other w] ? -1 : [dict get $one w] > [dict get $other w]}
    }}] $widths
}

# The drawn sampler's gate node and its energy beside the boost capacitor,
# from the stress bench on its extraction at one width
proc valdra::size::read_sampler_cell {targets} {
    set what "targets measured sampler"
    set cell [need $targets {measured sampler} targets]
    set checked {}
    foreach key {width gate_node_ff overhead_pj boost_droop_v} {
        set value [number $cell $key $what]
        if {$value < 0 || ($value == 0 && $key ne "boost_droop_v")} {
            fail "$what $key is $value, not above zero"
        }
        dict set checked $key $value
    }
    dict set checked devices [need $targets sampler_devices targets]
    return $checked
}

# Capacitance that the open sampler puts on its rail: the switch's
# junction and its gate overlap, with the gate at VSS
proc valdra::size::sampler_rail_ff {context width} {
    set capacitance [dict get $context capacitance]
    expr {$width * ([number $capacitance {nfet junction_ff_um} process] + \
        [number $capacitance {nfet overlap_ff_um} process])}
}

# Boost capacitor for a boost at the window's top, where it is least:
# VDD Cb/(Cb + Cp), with Cp the gate node measured there on the drawn
# sampler and moved by the change of the switch's gate. The boost is
# larger by the measured droop at the window's bottom.
proc valdra::size::boost_cap {context width length boost} {
    set cell [dict get $context sampler_cell]
    set capacitance [dict get $context capacitance]
    set supply [dict get $context supply]
    set node [expr {[dict get $cell gate_node_ff] + [gate_ff $capacitance nfet $width $length] - \
        [gate_ff $capacitance nfet [dict get $cell width] $length]}]
    if {$boost >= $supply} {
        fail "a boost of $boost V needs a boost capacitor without end at a $supply V supply"
    }
    dict create node_ff $node cap_ff [expr {$node * $boost / ($supply - $boost)}] \
        bottom_v [expr {$boost + [dict get $cell boost_droop_v]}]
}

# Energy a conversion: each boost capacitor is charged back from the boost
# to VDD, and the control, the doubler and the gates take the measured rest
proc valdra::size::sampler_energy {context cap_ff boost} {
    set supply [dict get $context supply]
    set recharge [expr {2 * 1e-3 * $supply * $cap_ff * ($supply - $boost)}]
    set total [expr {$recharge + [dict get $context sampler_cell overhead_pj]}]
    dict create recharge_pj $recharge energy_pj $total power_uw [expr {1e-6 * $total / [dict get $context period]}]
}

# Track time constant Rs (Cg + 2 C0) of one width and boost at the locked
# corners, against the track to 0.05 LSB of the input from a full-scale
# step, with the margin of the targets
proc valdra::size::sampler_track {context rails unit entry boost} {
    set window [dict get $context window]
    set budgets [dict get $context budgets]
    set margin [dict get $budgets track_margin]
    set taus {}
    set limits {}
    set peaks {}
    foreach corner [dict get $context locked] {
        set figures [dict get $rails figures $corner]
        lassign [peak [dict get $entry boosts $boost $corner] [dict get $window low] [dict get $window high]] kohm volts
        dict set peaks $corner [list $kohm $volts]
        dict set taus $corner [expr {1e-3 * $kohm * ([dict get $figures cg1] + 2.0 * $unit)}]
        set error [expr {[dict get $budgets track_lsb] * [dict get $rails code_step] / (1 + [dict get $figures k1])}]
        dict set limits $corner [expr {1e9 * [dict get $context windows track] / \
            log([dict get $figures full_scale] / $error) / $margin}]
    }
    set bound [ceiling_bound track $taus $limits ns "the sampler's track time constant"]
    dict create bound $bound taus $taus limits $limits peaks $peaks
}

# The least boost, then the least width, whose track meets its bound
# with margin; without one, the pair that misses it by the least
proc valdra::size::sampler_choice {context unit wn} {
    set best ""
    set best_excess 1e99
    set boosts [lsort -real [dict keys [dict get [lindex [dict get $context sampler] 0] boosts]]]
    foreach boost $boosts {
        if {$boost < [dict get $context budgets boost_floor_v] - 1e-9} {
            continue
        }
        foreach entry [dict get $context sampler] {
            if {![dict exists $entry boosts $boost]} {
                continue
            }
            set width [dict get $entry w]
            set rails [rails $context $unit $wn [sampler_rail_ff $context $width]]
            set track [sampler_track $context $rails $unit $entry $boost]
            set bound [dict get $track bound]
            if {[dict get $bound met]} {
                return [dict create width $width boost $boost]
            }
            set excess [relative_excess $bound]
            if {$excess < $best_excess - 1e-12} {
                set best_excess $excess
                set best [dict create width $width boost $boost]
            }
        }
    }
    if {$best eq ""} {
        fail "no boost of the sampler's sweep reaches the floor of [dict get $context budgets boost_floor_v] V"
    }
    return $best
}

proc valdra::size::sampler_entry {context width} {
    foreach entry [dict get $context sampler] {
        if {abs([dict get $entry w] - $width) < 1e-9} {
            return $entry
        }
    }
    fail "process has no sampler of width $width um"
}
