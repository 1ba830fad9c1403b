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

# One design: a switch candidate for every role at one unit
proc valdra::size::design {context candidate unit} {
    variable plate_switches
    set bits [dict get $context bits]
    set railcap [dict get $context railcap]
    set budgets [dict get $context budgets]
    set wn [dict get $candidate wn]
    set corners [concat [dict get $context locked] [dict get $context crossings]]

    # Rails' capacitance and k at steps 1, 2 and B
    set figures {}
    foreach corner $corners {
        foreach step [list 1 2 $bits] {
            set cg [rail_ground $railcap $corner $step $bits $unit $wn]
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

    set full_scales {}
    set reported {}
    foreach corner $corners {
        set volts [expr {2.0 * $vref / (1 + [dict get $figures $corner k1])}]
        dict set figures $corner full_scale $volts
        dict set figures $corner lsb [expr {2.0 * $volts / (1 << $bits)}]
        if {$corner in [dict get $context locked]} {
            dict set full_scales $corner $volts
        }
    }
    set bounds {}
    lappend bounds [window_bound $window $vmid $vref $full_scales]
    lappend bounds [full_scale_bound $full_scales [dict get $context full_scale_min]]

    # Track, Rs (Cg + 2 C0) + Rc Cg with the sampling and SCMP switches, to
    # 0.05 LSB of the input from a full-scale step
    set windows [dict get $context windows]
    set peaks {}
    foreach corner $corners {
        dict set peaks $corner [peak [dict get $candidate figures $corner] [dict get $window low] [dict get $window high]]
    }
    set taus {}
    set tau_limits {}
    foreach corner [dict get $context locked] {
        set kohm [lindex [dict get $peaks $corner] 0]
        dict set figures $corner kohm $kohm
        set cg [dict get $figures $corner cg1]
        dict set taus $corner [expr {1e-3 * ($kohm * ($cg + 2 * $unit) + $kohm * $cg)}]
        set error [expr {[dict get $budgets track_lsb] * $code_step / (1 + [dict get $figures $corner k1])}]
        dict set tau_limits $corner [expr {1e9 * [dict get $windows track] / log([dict get $figures $corner full_scale] / $error)}]
    }
    lappend bounds [ceiling_bound track $taus $tau_limits ns "the track time constant"]

    # Reference, sharing and rail settling, each to its error
    foreach {role window_name load error_key} {reference track 2 reference_code_steps sharing sharing 1 sharing_code_steps rail rail 2 rail_lsb} {
        set values {}
        set limits {}
        foreach corner [dict get $context locked] {
            dict set values $corner [expr {1e-3 * $load * [dict get $figures $corner kohm] * $unit}]
            set steps [expr {1.0 / [dict get $budgets $error_key]}]
            if {$role eq "rail"} {
                set steps [expr {$steps * (2 + [dict get $figures $corner k2])}]
            }
            dict set limits $corner [expr {1e9 * [dict get $windows $window_name] / log(pow(2, $bits - 2) * $steps)}]
        }
        lappend bounds [ceiling_bound $role $values $limits ns "the $role time constant"]
    }

    # Leakage of an open switch at the window's edges, against 0.1 code
    # step of droop across a floating unit over one conversion
    set ceiling [expr {1e12 * [dict get $budgets droop_code_steps] * $code_step * 1e-15 * $unit / \
        [dict get $context period] / $plate_switches}]
    set leakages {}
    set ceilings {}
    foreach corner [dict get $context hot] {
        dict set leakages $corner [number [dict get $candidate figures] [list $corner leakage_pa] "switch candidate"]
        dict set ceilings $corner $ceiling
    }
    lappend bounds [ceiling_bound leakage $leakages $ceilings pA "the open switch leaks"]

    # Switch parasitic ratio
    set beta [expr {[dict get $candidate gate_ff] / $unit}]
    set ratio [ceiling_bound beta [dict create "every corner" $beta] [dict create "every corner" [dict get $context beta_max]] "" ""]
    dict set ratio message [format "beta: the switch's gate is %.4f of the unit, over the %.4f that the DNL row allows" \
        $beta [dict get $context beta_max]]
    lappend bounds $ratio

    # Noise against the SNDR row at each locked corner
    set noise_minimum {}
    set units {}
    foreach corner [dict get $context locked] {
        set minimum [noise_unit $context $figures $corner]
        dict set noise_minimum $corner $minimum
        dict set units $corner $unit
    }
    set noise [ceiling_bound noise $noise_minimum $units fF ""]
    dict set noise message [format "noise: the SNDR row needs a unit of at least %.4g fF at %s with the comparator's budget" \
        [dict get $noise figure] [dict get $noise where]]
    lappend bounds $noise

    # Switch power
    set power [switch_energy [dict get $context capacitance] $candidate [dict get $context supply] [dict get $context period]]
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
    dict create candidate [dict remove $candidate figures] unit $unit vref $vref code_step $code_step \
        figures $figures bounds $bounds fits $fits misses $misses excess $excess power $power \
        ceiling_pa $ceiling leakage $leakages beta $beta peaks $peaks taus $taus tau_limits $tau_limits \
        noise_minimum $noise_minimum
}

# How far a bound is missed, as a fraction of its limit
proc valdra::size::relative_excess {bound} {
    if {[dict get $bound met]} {
        return 0
    }
    set figure [dict get $bound figure]
    set limit [dict get $bound limit]
    switch [dict get $bound name] {
        full_scale {
            expr {($limit - $figure) / $limit}
        }
        window {
            expr {$figure / 0.45}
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

# The bound that stops the next smaller unit with the same switch, and the
# next smaller switch at the same unit
proc valdra::size::deciding {context chosen designs} {
    set unit [dict get $chosen unit]
    set candidate [dict get $chosen candidate]
    set smaller_unit ""
    set smaller_switch ""
    foreach design $designs {
        set same_switch [expr {[compare_candidates [dict get $design candidate] $candidate] == 0}]
        if {$same_switch && abs([dict get $design unit] - ($unit - [dict get $context unit_step])) < 1e-9} {
            set smaller_unit $design
        }
        if {abs([dict get $design unit] - $unit) < 1e-9 && [compare_candidates [dict get $design candidate] $candidate] < 0} {
            set smaller_switch $design
        }
    }
    set result {}
    foreach {name design} [list unit $smaller_unit switch $smaller_switch] {
        if {$design eq ""} {
            dict set result $name "the smallest of the grid"
            continue
        }
        set missed {}
        foreach bound [dict get $design bounds] chosen_bound [dict get $chosen bounds] {
            if {![dict get $bound met] && [dict get $chosen_bound met]} {
                lappend missed [dict get $bound message]
            }
        }
        dict set result $name [expr {[llength $missed] ? [join $missed "; "] : "no bound, the next smaller one misses nothing more"}]
    }
    return $result
}

# The least unit of each candidate and what it misses there
proc valdra::size::candidate_table {context designs} {
    set table {}
    foreach candidate [dict get $context candidates] {
        set best ""
        foreach design $designs {
            if {[compare_candidates [dict get $design candidate] $candidate] != 0} {
                continue
            }
            if {$best eq "" || [better $design $best]} {
                set best $design
            }
        }
        lappend table $best
    }
    return $table
}
