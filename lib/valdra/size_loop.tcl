# Joint loop over unit, Vref and full scale

# The extracted unit's capacitance to ground on each rail, split into shares
# at tt 27 C on VCP so that other units and switches can be estimated from it
proc valdra::size::read_railcap {targets corners} {
    set railcap [need $targets {measured railcap} targets]
    set what "targets measured railcap"
    set checked [dict create unit_ff [number $railcap unit_ff $what] \
        wn [number $railcap {switch wn} $what] \
        comparator_ff [number $railcap comparator_ff $what] outside_ff [number $railcap outside_ff $what]]
    foreach corner $corners {
        set source [expr {[dict exists $railcap corners $corner] ? $corner : [need $railcap [list stands_in $corner] $what]}]
        foreach case {open connected} {
            foreach rail {vcp vcm} {
                set value [number $railcap [list corners $source $case $rail] $what]
                if {$value <= 0} {
                    fail "$what: $source $case $rail is $value fF, not above zero"
                }
                dict set checked corners $corner $case $rail $value
                dict set checked plane $case $rail [number $railcap [list plane $case $rail] $what]
            }
        }
        dict set checked source $corner $source
    }
    set check [need $railcap check $what]
    dict set checked check unit_ff [number $check unit_ff "$what check"]
    dict set checked check wn [number $check {switch wn} "$what check"]
    foreach corner {tt_27 ss_125 ff_m40} {
        foreach case {open connected} {
            foreach rail {vcp vcm} {
                dict set checked check corners $corner $case $rail \
                    [number $check [list corners $corner $case $rail] "$what check"]
            }
        }
    }
    foreach case {open connected} keys {{devices wiring plates} {devices wiring mim plate_wiring}} {
        set total 0
        foreach key $keys {
            set value [number $railcap [list shares $case $key] $what]
            dict set checked shares $case $key $value
            set total [expr {$total + $value}]
        }
        set figure [dict get $checked corners tt_27 $case vcp]
        if {abs($total - $figure) > 0.05 * $figure} {
            fail "$what: the $case shares add up to $total fF, not to the $figure fF of tt_27 on VCP"
        }
    }
    return $checked
}

# Capacitance to ground that one unit adds to a rail. The devices' share
# follows the switch width and the plates' wiring the unit's side, the MIM
# plate its area. The corner and rail scale the tt 27 C VCP split.
proc valdra::size::unit_railcap {railcap corner rail case unit wn} {
    set shares [dict get $railcap shares $case]
    set width [expr {double($wn) / [dict get $railcap wn]}]
    set area [expr {double($unit) / [dict get $railcap unit_ff]}]
    set model [expr {[dict get $shares devices] * $width + [dict get $shares wiring]}]
    if {$case eq "open"} {
        set model [expr {$model + [dict get $shares plates] * sqrt($area)}]
    } else {
        set model [expr {$model + [dict get $shares mim] * $area + [dict get $shares plate_wiring] * sqrt($area)}]
    }
    set drawn 0
    dict for {key value} $shares {
        set drawn [expr {$drawn + $value}]
    }
    set scale [expr {[dict get $railcap corners $corner $case $rail] / $drawn}]
    expr {$model * $scale + [dict get $railcap plane $case $rail]}
}

# Largest distance of the split's estimate, without the plane, from the
# second extracted unit, in percent of the extracted figure
proc valdra::size::railcap_fit_error {railcap} {
    set check [dict get $railcap check]
    set worst 0
    set where ""
    dict for {corner cases} [dict get $check corners] {
        dict for {case rails} $cases {
            dict for {rail figure} $rails {
                set estimate [expr {[unit_railcap $railcap $corner $rail $case [dict get $check unit_ff] [dict get $check wn]] - \
                    [dict get $railcap plane $case $rail]}]
                set error [expr {100.0 * ($estimate - $figure) / $figure}]
                if {abs($error) > abs($worst)} {
                    set worst $error
                    set where "$case $rail at $corner"
                }
            }
        }
    }
    list $worst $where
}

# Rails' capacitance to ground at step i, the larger rail: i units
# connected, the others open, the comparator and the wiring outside the units
proc valdra::size::rail_ground {railcap corner step bits unit wn} {
    set worst 0
    foreach rail {vcp vcm} {
        set total [expr {$step * [unit_railcap $railcap $corner $rail connected $unit $wn] + \
            ($bits + 1 - $step) * [unit_railcap $railcap $corner $rail open $unit $wn] + \
            [dict get $railcap comparator_ff] + [dict get $railcap outside_ff]}]
        set worst [expr {max($worst, $total)}]
    }
    return $worst
}

# Bounds. Each returns its name, whether it is met, the figure against the
# limit, where, and a message that names the bound.

proc valdra::size::bound {name met figure limit where message} {
    dict create name $name met $met figure $figure limit $limit where $where message $message
}

proc valdra::size::full_scale_bound {full_scales minimum} {
    set least 1e99
    set where ""
    dict for {corner volts} $full_scales {
        if {$volts < $least} {
            set least $volts
            set where $corner
        }
    }
    bound full_scale [expr {$least >= $minimum - 1e-12}] $least $minimum $where \
        [format "full scale: +/-%.4f V at %s is under the +/-%g V of the full_scale row" $least $where $minimum]
}

proc valdra::size::window_bound {window vmid vref full_scales} {
    set low [dict get $window low]
    set high [dict get $window high]
    set nodes [list VREFP [expr {$vmid + $vref / 2.0}] VREFN [expr {$vmid - $vref / 2.0}]]
    dict for {corner volts} $full_scales {
        lappend nodes "VIP at $corner" [expr {$vmid + $volts / 2.0}] "VIM at $corner" [expr {$vmid - $volts / 2.0}]
    }
    set worst -1e99
    set message ""
    foreach {node volts} $nodes {
        set outside [expr {max($volts - $high, $low - $volts)}]
        if {$outside > $worst + 1e-15} {
            set worst $outside
            set message [format "node window: %s at %.4f V is outside the window of %g to %g V" $node $volts $low $high]
            set where $node
        }
    }
    bound window [expr {$worst <= 1e-12}] $worst 0 $where $message
}

# Figures and limits in the same unit, by corner; the worst is the largest
# ratio of figure to limit
proc valdra::size::ceiling_bound {name figures limits unit what} {
    set worst -1
    dict for {corner figure} $figures {
        set ratio [expr {$figure / [dict get $limits $corner]}]
        if {$ratio > $worst} {
            set worst $ratio
            set where $corner
        }
    }
    set figure [dict get $figures $where]
    set limit [dict get $limits $where]
    bound $name [expr {$figure <= $limit * (1 + 1e-12)}] $figure $limit $where \
        [format "%s: %s of %.4g %s at %s is over its bound of %.4g %s" $name $what $figure $unit $where $limit $unit]
}

proc valdra::size::power_bound {figure share} {
    bound power [expr {$figure <= $share * (1 + 1e-12)}] $figure $share "every corner" \
        [format "power: the switches and their inverters draw %.3f uW, over their %g uW share" $figure $share]
}

# Rails' capacitance, k at every step, Vref and the full scale of a unit
# with the drawn switch and the sampler's junctions on the rails
proc valdra::size::rails {context unit wn sampler_ff} {
    set bits [dict get $context bits]
    set railcap [dict get $context railcap]
    set corners [concat [dict get $context locked] [dict get $context crossings]]
    set figures {}
    foreach corner $corners {
        for {set step 1} {$step <= $bits} {incr step} {
            set cg [expr {[rail_ground $railcap $corner $step $bits $unit $wn] + $sampler_ff}]
            dict set figures $corner cg$step $cg
            dict set figures $corner k$step [expr {$cg / (2.0 * $unit)}]
        }
    }

    # Vref from the window, lowered only so that the input stays inside it
    set window [dict get $context window]
    set vmid [dict get $context vmid]
    set span [expr {2.0 * min([dict get $window high] - $vmid, $vmid - [dict get $window low])}]
    set smallest_k 1e99
    foreach corner [dict get $context locked] {
        set smallest_k [expr {min($smallest_k, [dict get $figures $corner k1])}]
    }
    set vref [expr {min($span, 0.01 * floor(100.0 * $span * (1 + $smallest_k) / 2.0 + 1e-9))}]
    set code_step [expr {$vref / pow(2, $bits - 2)}]

    foreach corner $corners {
        set volts [expr {2.0 * $vref / (1 + [dict get $figures $corner k1])}]
        dict set figures $corner full_scale $volts
        dict set figures $corner lsb [expr {2.0 * $volts / (1 << $bits)}]
    }
    dict create figures $figures vref $vref code_step $code_step
}

# Settling of one role through its own switch, to its error in its window
proc valdra::size::role_bound {context role candidate unit rails} {
    set bits [dict get $context bits]
    set budgets [dict get $context budgets]
    set windows [dict get $context windows]
    set window [dict get $context window]
    lassign [dict get {reference {track 2 reference_code_steps} sharing {sharing 1 sharing_code_steps}
        rail {rail 2 rail_lsb}} $role] window_name load error_key
    set values {}
    set limits {}
    foreach corner [dict get $context locked] {
        set kohm [lindex [peak [dict get $candidate figures $corner] [dict get $window low] [dict get $window high]] 0]
        dict set values $corner [expr {1e-3 * $load * $kohm * $unit}]
        set steps [expr {1.0 / [dict get $budgets $error_key]}]
        if {$role eq "rail"} {
            set steps [expr {$steps * (2 + [dict get $rails figures $corner k2])}]
        }
        dict set limits $corner [expr {1e9 * [dict get $windows $window_name] / log(pow(2, $bits - 2) * $steps)}]
    }
    ceiling_bound $role $values $limits ns "the $role time constant"
}

# Leakage of the open switches at the window's edges, against 0.1 code
# step of droop across a floating unit over one conversion
proc valdra::size::leakage_bound {context unit code_step figures} {
    variable plate_switches
    set ceiling [expr {1e12 * [dict get $context budgets droop_code_steps] * $code_step * 1e-15 * $unit / \
        [dict get $context period] / $plate_switches}]
    set ceilings {}
    foreach corner [dict get $context hot] {
        dict set ceilings $corner $ceiling
    }
    list $ceiling [ceiling_bound leakage $figures $ceilings pA "the open switch leaks"]
}

# Worst DNL that the rail switch's gate gives at any locked corner, with
# alpha from the rails' capacitance to ground at every step (section 2.1.4)
proc valdra::size::beta_bound {context beta rails unit} {
    set bits [dict get $context bits]
    set worst -1
    foreach corner [dict get $context locked] {
        set alphas [alphas $context $rails $unit $corner]
        set levels [valdra::prs::transitions $bits -alpha $alphas -beta $beta]
        set dnl [valdra::prs::worst [valdra::prs::linearity $levels 1.0] dnl]
        if {$dnl > $worst} {
            set worst $dnl
            set where $corner
        }
    }
    set limit [dict get $context dnl_limit]
    bound beta [expr {$worst <= $limit * (1 + 1e-12)}] $worst $limit $where \
        [format "beta: the rail switch's gate, %.4f of the unit, gives a DNL of %.3f LSB at %s, over the %g LSB of the DNL row" \
            $beta $worst $where $limit]
}

# Alpha at each step from 0 to B: the rail's capacitance to ground over
# the units on it, so that C (i + Cg/2C) matches equation 2.14
proc valdra::size::alphas {context rails unit corner} {
    set bits [dict get $context bits]
    set figures [dict get $rails figures $corner]
    set alphas [list [expr {[dict get $figures cg1] / $unit}]]
    for {set step 1} {$step <= $bits} {incr step} {
        lappend alphas [expr {[dict get $figures cg$step] / ($step * $unit)}]
    }
    return $alphas
}

# The drawn switch: the DAC unit has one tgate cell, so every role is
# drawn at the largest of the roles' own sizes
proc valdra::size::drawn_switch {roles} {
    set drawn ""
    dict for {role candidate} $roles {
        if {$drawn eq "" || [compare_candidates $candidate $drawn] > 0} {
            set drawn $candidate
        }
    }
    return $drawn
}

# One design: the unit, each role's own switch and the sampler
proc valdra::size::design {context choice unit} {
    set bits [dict get $context bits]
    set budgets [dict get $context budgets]
    set roles [dict get $choice roles]
    set drawn [drawn_switch $roles]
    set width [dict get $choice sampler width]
    set boost [dict get $choice sampler boost]
    set entry [sampler_entry $context $width]

    set rails [rails $context $unit [dict get $drawn wn] [sampler_rail_ff $context $width]]
    set figures [dict get $rails figures]
    set vref [dict get $rails vref]
    set code_step [dict get $rails code_step]
    set full_scales {}
    foreach corner [dict get $context locked] {
        dict set full_scales $corner [dict get $figures $corner full_scale]
    }
    set bounds {}
    lappend bounds [window_bound [dict get $context window] [dict get $context vmid] $vref $full_scales]
    lappend bounds [full_scale_bound $full_scales [dict get $context full_scale_min]]

    # Track through the sampler, and the boost against the device range
    set track [sampler_track $context $rails $unit $entry $boost]
    lappend bounds [dict get $track bound]
    set floor [dict get $budgets boost_floor_v]
    lappend bounds [bound boost [expr {$boost >= $floor - 1e-12}] $boost $floor "window top" \
        [format "boost: %g V at the window's top is under the %g V floor" $boost $floor]]
    set cap [boost_cap $context $width [dict get $entry l] $boost]
    set stress [dict get $budgets stress_v]
    set highest [dict get $cap bottom_v]
    lappend bounds [bound stress [expr {$highest <= $stress + 1e-12}] $highest $stress "window bottom" \
        [format "stress: a boost of %g V at the window's bottom puts more than the %g V of the kit's device range across the switch's gate" $highest $stress]]

    # Every role's settling through the drawn switch
    foreach role {reference sharing rail} {
        lappend bounds [role_bound $context $role $drawn $unit $rails]
    }

    # Leakage of the drawn switch and the open sampler
    set leakages {}
    foreach corner [dict get $context hot] {
        dict set leakages $corner [expr {max([number [dict get $drawn figures] [list $corner leakage_pa] "switch candidate"], \
            [dict get $entry leakage $corner])}]
    }
    lassign [leakage_bound $context $unit $code_step $leakages] ceiling leakage
    lappend bounds $leakage

    # Switch parasitic ratio of the rail switch
    set beta [expr {[dict get $drawn gate_ff] / $unit}]
    lappend bounds [beta_bound $context $beta $rails $unit]

    # Noise against the SNDR row at each locked corner
    set noise_minimum {}
    set units {}
    foreach corner [dict get $context locked] {
        dict set noise_minimum $corner [noise_unit $context $figures $corner]
        dict set units $corner $unit
    }
    set noise [ceiling_bound noise $noise_minimum $units fF ""]
    dict set noise message [format "noise: the SNDR row needs a unit of at least %.4g fF at %s with the comparator's budget" \
        [dict get $noise figure] [dict get $noise where]]
    lappend bounds $noise

    # Switch power with the sampler's boost and control
    set sampler_power [sampler_energy $context [dict get $cap cap_ff] $boost]
    set power [switch_energy [dict get $context capacitance] $drawn [dict get $context supply] [dict get $context period]]
    dict set power sampler $sampler_power
    dict set power total_uw [expr {[dict get $power total_uw] + [dict get $sampler_power power_uw]}]
    lappend bounds [power_bound [dict get $power total_uw] [dict get $context power_share]]

    set fits 1
    set misses 0
    set excess 0
    foreach item $bounds {
        if {![dict get $item met]} {
            set fits 0
            incr misses
        }
        set excess [expr {max($excess, [relative_excess $item])}]
    }
    set peaks {}
    foreach corner [concat [dict get $context locked] [dict get $context crossings]] {
        dict set peaks $corner [peak [dict get $drawn figures $corner] [dict get $context window low] [dict get $context window high]]
    }
    dict create candidate [dict remove $drawn figures] roles [dict map {role candidate} $roles {dict remove $candidate figures}] \
        sampler [dict create width $width l [dict get $entry l] boost $boost node_ff [dict get $cap node_ff] \
            cap_ff [dict get $cap cap_ff] peaks [dict get $track peaks]] \
        unit $unit vref $vref code_step $code_step \
        figures $figures bounds $bounds fits $fits misses $misses excess $excess power $power \
        ceiling_pa $ceiling leakage $leakages beta $beta peaks $peaks taus [dict get $track taus] \
        tau_limits [dict get $track limits] noise_minimum $noise_minimum
}

# Each role's least switch by its own settling and the leakage, and the
# sampler, sized again until the rails' capacitance that they set stops
# moving
proc valdra::size::size_unit {context unit} {
    set smallest [lindex [dict get $context candidates] 0]
    set roles [dict create reference $smallest sharing $smallest rail $smallest]
    set choice ""
    for {set round 0} {$round < 6} {incr round} {
        set drawn [drawn_switch $roles]
        set sampler [sampler_choice $context $unit [dict get $drawn wn]]
        set rails [rails $context $unit [dict get $drawn wn] \
            [sampler_rail_ff $context [dict get $sampler width]]]
        set next {}
        foreach role {reference sharing rail} {
            dict set next $role [role_choice $context $role $unit $rails]
        }
        set choice [dict create roles $next sampler $sampler]
        if {[role_names $next] eq [role_names $roles]} {
            break
        }
        set roles $next
    }
    design $context $choice $unit
}

proc valdra::size::role_names {roles} {
    dict map {role candidate} $roles {size_name $candidate}
}

# A role's least candidate that settles and does not leak past the
# ceiling; without one, the candidate that misses by the least
proc valdra::size::role_choice {context role unit rails} {
    set best ""
    set best_excess 1e99
    foreach candidate [dict get $context candidates] {
        set settling [role_bound $context $role $candidate $unit $rails]
        set leakages {}
        foreach corner [dict get $context hot] {
            dict set leakages $corner [number [dict get $candidate figures] [list $corner leakage_pa] "switch candidate"]
        }
        set leakage [lindex [leakage_bound $context $unit [dict get $rails code_step] $leakages] 1]
        if {[dict get $settling met] && [dict get $leakage met]} {
            return $candidate
        }
        set excess [expr {max([relative_excess $settling], [relative_excess $leakage])}]
        if {$excess < $best_excess - 1e-12} {
            set best_excess $excess
            set best $candidate
        }
    }
    return $best
}

# How far a bound is missed, as a fraction of its limit
proc valdra::size::relative_excess {bound} {
    if {[dict get $bound met]} {
        return 0
    }
    set figure [dict get $bound figure]
    set limit [dict get $bound limit]
    switch [dict get $bound name] {
        window {
            expr {$figure / 0.45}
        }
        full_scale - boost {
            expr {($limit - $figure) / $limit}
        }
        default {
            expr {($figure - $limit) / $limit}
        }
    }
}

# Least unit for the SNDR row with the comparator's noise at one corner.
# C0's own kT/C reaches the input as sampled, and every other source is a
# voltage across a unit, divided by 1 + k1 at the input.
proc valdra::size::noise_unit {context figures corner} {
    variable boltzmann
    set bits [dict get $context bits]
    set full_scale [dict get $figures $corner full_scale]
    set k1 [dict get $figures $corner k1]
    set kb [dict get $figures $corner k$bits]
    set amplitude [expr {$full_scale * pow(10, -0.5 / 20.0)}]
    set signal [expr {$amplitude * $amplitude / 2.0}]
    set lsb [dict get $figures $corner lsb]
    set comparator [expr {1e-3 * [dict get $context budgets comparator_noise_mv] * ($bits + $kb) / (1 + $k1)}]
    set allowed [expr {$signal / pow(10, [dict get $context sndr] / 10.0) - $lsb * $lsb / 12.0 - $comparator * $comparator}]
    if {$allowed <= 0} {
        return 1e99
    }
    set kelvin [kelvin [dict get $context corners $corner temp]]
    set factor [expr {1 + ([valdra::prs::g $bits] - 1) / pow(1 + $k1, 2)}]
    expr {1e15 * $factor * $boltzmann * $kelvin / $allowed}
}

# The fitting design with the least unit, then the least power. Without
# one, the design that misses the fewest bounds, and those by the least.
proc valdra::size::choose {designs} {
    set best ""
    foreach design $designs {
        if {$best eq "" || [better $design $best]} {
            set best $design
        }
    }
    return $best
}

proc valdra::size::better {one other} {
    if {[dict get $one fits] != [dict get $other fits]} {
        return [dict get $one fits]
    }
    set keys [expr {[dict get $one fits] ? {unit power} : {misses excess unit power}}]
    foreach key $keys {
        set one_value [design_key $one $key]
        set other_value [design_key $other $key]
        if {abs($one_value - $other_value) > 1e-9 * max(abs($one_value), abs($other_value), 1e-30)} {
            return [expr {$one_value < $other_value}]
        }
    }
    expr {[compare_candidates [dict get $one candidate] [dict get $other candidate]] < 0}
}

proc valdra::size::design_key {design key} {
    switch $key {
        power {dict get $design power total_uw}
        default {dict get $design $key}
    }
}

# What stops the next smaller unit, each role's next smaller switch and the
# sampler's next lower boost
proc valdra::size::deciding {context chosen designs} {
    set unit [dict get $chosen unit]
    set result {}

    # Unit
    set smaller ""
    foreach design $designs {
        if {abs([dict get $design unit] - ($unit - [dict get $context unit_step])) < 1e-9} {
            set smaller $design
        }
    }
    if {$smaller eq ""} {
        dict set result unit "the smallest of the grid"
    } else {
        set missed {}
        foreach bound [dict get $smaller bounds] chosen_bound [dict get $chosen bounds] {
            if {![dict get $bound met] && [dict get $chosen_bound met]} {
                lappend missed [dict get $bound message]
            }
        }
        dict set result unit [expr {[llength $missed] ? [join $missed "; "] : "no bound, the next smaller one misses nothing more"}]
    }

    # Roles at the chosen unit and rails
    set rails [rails $context $unit [dict get $chosen candidate wn] \
        [sampler_rail_ff $context [dict get $chosen sampler width]]]
    dict for {role size} [dict get $chosen roles] {
        set previous ""
        foreach candidate [dict get $context candidates] {
            if {[compare_candidates $candidate $size] < 0} {
                set previous $candidate
            }
        }
        if {$previous eq ""} {
            dict set result $role "it is the smallest candidate"
            continue
        }
        set settling [role_bound $context $role $previous $unit $rails]
        set leakages {}
        foreach corner [dict get $context hot] {
            dict set leakages $corner [number [dict get $previous figures] [list $corner leakage_pa] "switch candidate"]
        }
        set leakage [lindex [leakage_bound $context $unit [dict get $rails code_step] $leakages] 1]
        set missed [lmap bound [list $settling $leakage] {
            if {[dict get $bound met]} continue
            dict get $bound message
        }]
        dict set result $role [format "the next smaller, %s, misses %s" [size_name $previous] \
            [expr {[llength $missed] ? [join $missed "; "] : "no bound"}]]
    }

    # Sampler's boost, the next lower one with the widest switch
    set boost [dict get $chosen sampler boost]
    set lower ""
    set floor [dict get $context budgets boost_floor_v]
    foreach candidate [lsort -real [dict keys [dict get [lindex [dict get $context sampler] 0] boosts]]] {
        if {$candidate < $boost - 1e-9} {
            set lower $candidate
        }
    }
    if {$lower eq ""} {
        dict set result boost "the lowest boost of the sweep"
    } elseif {$lower < $floor - 1e-9} {
        dict set result boost [format "%g V, under the floor of %g V" $lower $floor]
    } else {
        set widest [lindex [dict get $context sampler] end]
        set wide_rails [rails $context $unit [dict get $chosen candidate wn] \
            [sampler_rail_ff $context [dict get $widest w]]]
        set track [sampler_track $context $wide_rails $unit $widest $lower]
        dict set result boost [format "%g V with the widest switch, %g um: %s" $lower [dict get $widest w] \
            [expr {[dict get $track bound met] ? "it meets the track, but a narrower switch does not at that boost" : [dict get $track bound message]}]]
    }
    return $result
}

# Each candidate's own settling and leakage by role at the chosen unit
proc valdra::size::candidate_table {context chosen} {
    set unit [dict get $chosen unit]
    set rails [rails $context $unit [dict get $chosen candidate wn] \
        [sampler_rail_ff $context [dict get $chosen sampler width]]]
    set table {}
    foreach candidate [dict get $context candidates] {
        set leakages {}
        foreach corner [dict get $context hot] {
            dict set leakages $corner [number [dict get $candidate figures] [list $corner leakage_pa] "switch candidate"]
        }
        set missed {}
        if {![dict get [lindex [leakage_bound $context $unit [dict get $rails code_step] $leakages] 1] met]} {
            lappend missed leakage
        }
        foreach role {reference sharing rail} {
            if {![dict get [role_bound $context $role $candidate $unit $rails] met]} {
                lappend missed $role
            }
        }
        lappend table $missed
    }
    return $table
}
