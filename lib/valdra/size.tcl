# Sizing of the PRS core

package require Tcl 8.6
package require valdra::options
package require valdra::prs
package require valdra::comparator

namespace eval valdra::size {
    variable boltzmann 1.380649e-23

    # Switch toggles a conversion, each an on and an off, by role: C0 samples
    # on two plates, C1 to C8 take a reference or VMID on two plates, RS[5:0]
    # joins six pairs on two plates, and one of SAD or SAC of C1 to C7
    # connects seven units on two plates. SCMP stays high through the
    # conversion, so C0's rail switches do not toggle.
    variable toggles {sampling 2 reference 16 sharing 12 rail 14}

    # Switches that hang on one plate of a unit
    variable plate_switches 4

    # Inverter of every switch, the smallest gate
    variable inverter {wn 0.42 wp 0.84 l 0.15}
}

proc valdra::size::fail {message} {
    valdra::fail $message
}

proc valdra::size::main {arguments} {
    set options [valdra::options [dict create \
        --targets design/targets.tcl --process design/process.tcl \
        --limits signoff/prs_core.limits.toml \
        --sizes design/sizes.tcl --doc doc/sizing.md] $arguments]

    set targets [read_dict [dict get $options --targets] targets]
    set process [read_dict [dict get $options --process] process]
    set limits [read_limits [dict get $options --limits]]

    # Size everything before a file is written
    set result [compute $targets $process $limits]
    set sources [list [dict get $options --targets] [dict get $options --process] \
        [dict get $options --limits]]
    set files [dict create \
        [dict get $options --sizes] [sizes_text $result $sources] \
        [dict get $options --doc] [doc_text $result $sources]]

    puts [summary_text $result]
    dict for {path text} $files {
        file mkdir [file dirname $path]
        set temporary $path.new
        set channel [open $temporary w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
        puts "wrote $path"
    }
}

# Input files

proc valdra::size::read_dict {path name} {
    set value [valdra::read_variable $path $name file]
    if {![string is list $value] || [llength $value] % 2} {
        fail "$path: $name is not a dict"
    }
    return $value
}

# Read the name, min and max of every [[spec]] block of the limits file
proc valdra::size::read_limits {path} {
    if {![file isfile $path]} {
        fail "$path: no such limits file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set limits {}
    set inside 0
    set row ""
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set row ""
            continue
        }
        if {!$inside || ![regexp {^(name|min|max)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        set value [string trim $value]
        if {$key eq "name"} {
            if {![regexp {^"([A-Za-z0-9_]+)"$} $value -> row]} {
                fail "$path: unreadable row name $value"
            }
            dict set limits $row {}
        } elseif {$row eq ""} {
            fail "$path: $key = $value comes before the row's name"
        } elseif {![string is double -strict $value]} {
            fail "$path: row $row has $key = $value, not a number"
        } else {
            dict set limits $row $key $value
        }
    }
    foreach {row key} {dnl_max max noise max offset_sigma max power max sndr min} {
        if {![dict exists $limits $row $key]} {
            fail "$path: no $key for row $row"
        }
    }
    return $limits
}

proc valdra::size::need {dictionary path what} {
    if {![dict exists $dictionary {*}$path]} {
        fail "$what has no [join $path { }]"
    }
    set value [dict get $dictionary {*}$path]
    return $value
}

proc valdra::size::number {dictionary path what} {
    set value [need $dictionary $path $what]
    if {![string is double -strict $value]} {
        fail "$what [join $path { }] is $value, not a number"
    }
    return $value
}

# Sizing

proc valdra::size::kelvin {celsius} {
    expr {$celsius + 273.15}
}

proc valdra::size::compute {targets process limits} {
    variable boltzmann
    set result {}

    # Converter
    set bits [number $targets {converter bits} targets]
    set full_scale [number $targets {converter full_scale} targets]
    set supply [number $targets {converter supply} targets]
    set lsb [expr {$full_scale / (1 << $bits)}]
    set period [expr {[number $targets {converter cycles} targets] / [number $targets {converter clock_hz} targets]}]
    set low_phase [expr {1e-9 * [number $targets {converter evaluate_ns} targets]}]
    dict set result converter [dict create bits $bits full_scale $full_scale lsb $lsb \
        supply $supply period $period low_phase $low_phase]
    set dnl_limit [dict get $limits dnl_max max]

    # Thesis case
    set thesis_bits [number $targets {thesis bits} targets]
    set thesis_lsb [expr {[number $targets {thesis vref} targets] / (1 << $thesis_bits)}]
    set thesis_kelvin [number $targets {thesis temperature_k} targets]
    set thesis_min [expr {1e15 * [valdra::prs::ktc_minimum $thesis_bits $thesis_lsb $thesis_kelvin]}]
    set thesis_choice [number $targets {thesis unit_cap_ff} targets]
    set margin [expr {$thesis_choice / $thesis_min}]
    dict set result thesis [dict create bits $thesis_bits lsb $thesis_lsb kelvin $thesis_kelvin \
        f [valdra::prs::noise_factor $thesis_bits] g [valdra::prs::g $thesis_bits] \
        minimum_ff $thesis_min quoted_ff [number $targets {thesis noise_min_ff} targets] \
        choice_ff $thesis_choice margin $margin]

    # Corners and the hottest locked one
    set corners [need $process corners process]
    set locked {tt_27 ss_125 ff_m40}
    set crossings {ss_m40 ff_125}
    foreach corner [concat $locked $crossings] {
        if {![dict exists $corners $corner]} {
            fail "process has no corner $corner"
        }
    }
    set hottest 0
    foreach corner $locked {
        set hottest [expr {max($hottest, [kelvin [number $corners [list $corner temp] process]])}]
    }

    # Noise minimum of the unit capacitor at each corner
    set minimum {}
    foreach corner [concat $locked $crossings] {
        set temperature [kelvin [dict get $corners $corner temp]]
        dict set minimum $corner [expr {1e15 * [valdra::prs::ktc_minimum $bits $lsb $temperature]}]
    }

    # Unit capacitor for the SNDR row with the comparator's noise budget
    set sndr [dict get $limits sndr min]
    set comparator_budget [expr {1e-3 * [number $targets {budgets comparator_noise_mv} targets]}]
    set amplitude [expr {$full_scale / 2.0 * pow(10, -0.5 / 20.0)}]
    set signal [expr {$amplitude * $amplitude / 2.0}]
    set quantization [expr {$lsb * $lsb / 12.0}]
    set allowed [expr {$signal / pow(10, $sndr / 10.0) - $quantization - $bits * $bits * $comparator_budget * $comparator_budget}]
    if {$allowed <= 0} {
        fail "the comparator's budget of [format %.2f [expr {1e3 * $comparator_budget}]] mV leaves no noise for the DAC at $sndr dB"
    }
    set sndr_minimum [expr {1e15 * [valdra::prs::g $bits] * $boltzmann * $hottest / $allowed}]
    dict set result noise [dict create minimum $minimum sndr $sndr sndr_minimum_ff $sndr_minimum \
        comparator_budget_mv [expr {1e3 * $comparator_budget}] hottest_k $hottest]

    # Parasitic ratios that keep the DNL row
    set beta_max [valdra::prs::max_ratio beta $bits $dnl_limit]
    set gamma_max [valdra::prs::max_ratio gamma $bits $dnl_limit]

    # Start from the noise minimum with the thesis's margin, and at least the
    # beta limit of the smallest switch candidate, as the thesis's figure 2.7
    # does, then grow the unit while the sized rail switch needs more
    set smallest 1e99
    dict for {candidate figures} [need $process switches process] {
        set gate [expr {[gate_ff [need $process capacitance process] nfet [dict get $candidate wn] [dict get $candidate l]] + \
            [gate_ff [need $process capacitance process] pfet [dict get $candidate wp] [dict get $candidate l]]}]
        set smallest [expr {min($smallest, $gate)}]
    }
    set noise_unit [expr {max([dict get $minimum ss_125], $sndr_minimum) * $margin}]
    set floor_unit [expr {$smallest / $beta_max}]
    set unit [round_up [expr {max($noise_unit, $floor_unit)}] 5]
    for {set round 0} {$round < 10} {incr round} {
        set switches [size_switches $targets $process $corners $locked $crossings $unit $lsb $period $low_phase]
        set rail [dict get $switches rail]
        set gate [expr {[dict get $rail cgg_n_ff] + [dict get $rail cgg_p_ff]}]
        set beta [expr {$gate / $unit}]
        set beta_unit [round_up [expr {$gate / $beta_max}] 5]
        if {![dict get $rail fits] || $beta_unit <= $unit} {
            break
        }
        set unit $beta_unit
    }
    if {[dict get $rail fits] && $beta_unit > $unit} {
        fail "the unit capacitor and the rail switch did not settle in 10 rounds (unit $unit fF, beta needs $beta_unit fF)"
    }
    # Two equal square MIM halves make the unit, with the area and perimeter terms
    set mim [need $process mim process]
    set area [number $mim area_ff_um2 process]
    set perimeter [number $mim perimeter_ff_um process]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 2.0 * $area * $unit)) / (2.0 * $area)}]
    set side [expr {0.01 * round(100.0 * $side)}]
    set half [dict create w $side l $side ff [expr {$area * $side ** 2 + 4.0 * $perimeter * $side}]]

    dict set result unit [dict create ff $unit half $half beta $beta beta_max $beta_max gamma_max $gamma_max \
        noise_unit_ff $noise_unit floor_unit_ff $floor_unit smallest_gate_ff $smallest \
        rail_fits [dict get $rail fits] h8 [valdra::prs::h 0 $beta 0 $bits]]
    dict set result switches $switches

    # Switch energy against the power share
    set energy [switch_energy $process $switches $supply $period]
    dict set result energy $energy
    set share [number $targets {budgets power_uw switches} targets]
    set misfits {}
    dict for {role switch} $switches {
        if {![dict get $switch fits]} {
            lappend misfits [dict get $switch message]
        }
    }
    if {[dict get $energy total_uw] > $share} {
        lappend misfits "the switches and their inverters draw [format %.2f [dict get $energy total_uw]] uW, over their $share uW share"
    }
    dict set result misfits $misfits

    # Comparator offset, noise and trim, and its roles as closed on the benches
    dict set result comparator [comparator_figures $targets $process $limits $bits $full_scale $dnl_limit]
    dict set result comparator_roles [need $targets comparator targets]

    # Power budget
    set power {}
    set comparator_uw 0
    dict for {corner energy_pj} [need $targets {measured energy_pj} targets] {
        set comparator_uw [expr {max($comparator_uw, $energy_pj * $bits / $period * 1e-6)}]
    }
    dict set power comparator [list budget [number $targets {budgets power_uw comparator} targets] figure $comparator_uw]
    dict set power switches [list budget $share figure [dict get $energy total_uw]]
    dict set power references [list budget [number $targets {budgets power_uw references} targets] \
        figure [reference_power $unit $targets $period]]
    dict set power margin [list budget [number $targets {budgets power_uw margin} targets] figure ""]
    dict set result power $power

    # Full scale left by the rails' capacitance to ground
    set rail_ground [rail_capacitance $targets $process $switches]
    set k [expr {[dict get $rail_ground total_ff] / (2.0 * $unit)}]
    dict set result full_scale [dict merge $rail_ground [dict create k $k \
        volts [expr {$full_scale / 2.0 / (1 + $k)}]]]

    return $result
}

proc valdra::size::round_up {value step} {
    expr {$step * ceil($value / double($step) - 1e-9)}
}

# Largest on-resistance of a candidate over a voltage band at a corner
proc valdra::size::peak {curve low high} {
    set worst 0
    set where ""
    foreach volts [dict get $curve volts] kohm [dict get $curve kohm] {
        if {$volts < $low - 1e-9 || $volts > $high + 1e-9} {
            continue
        }
        if {![string is double -strict $kohm]} {
            fail "process: on-resistance $kohm at $volts V is not a number"
        }
        if {$kohm > $worst} {
            set worst $kohm
            set where $volts
        }
    }
    if {$where eq ""} {
        fail "process: no on-resistance between $low and $high V"
    }
    list $worst $where
}

# Time constant factor and settling target of each role: the role's RC is
# factor x R x C, and the step must settle to the error within the low phase
proc valdra::size::role_settling {role targets unit lsb} {
    set c [expr {1e-15 * $unit}]
    set rail [expr {1e-15 * [number $targets {budgets rail_ff} targets]}]
    switch $role {
        sampling {
            # Both plates of C0 and the rails, through one switch each
            set capacitance [expr {2 * ($c + $rail)}]
            set step [number $targets {converter supply} targets]
            set error [expr {1e-3 * [number $targets {budgets track_mv} targets]}]
        }
        reference {
            # A unit between two references, through a switch on each plate
            set capacitance [expr {2 * $c}]
            set step [expr {[number $targets {converter vrefp} targets] - [number $targets {converter vrefn} targets]}]
            set error [expr {[number $targets {budgets settling_lsb} targets] * $lsb}]
        }
        sharing {
            # Two units in series, through a switch on each plate
            set capacitance $c
            set step [expr {([number $targets {converter vrefp} targets] - [number $targets {converter vrefn} targets])}]
            set error [expr {1e-3 * [number $targets {budgets sharing_mv} targets]}]
        }
        rail {
            # A unit onto the rails at step 2, through a switch on each plate.
            # The rails move by up to 1.35 V, and an error at step i counts i
            # times at the input.
            set capacitance [expr {2 * $c}]
            set step [expr {0.75 * [number $targets {converter supply} targets]}]
            set error [expr {[number $targets {budgets settling_lsb} targets] * $lsb / 2.0}]
        }
        default {
            fail "no settling rule for switch role $role"
        }
    }
    list $capacitance $step $error
}

# Size every switch role. A role that no candidate fits is kept with
# fits 0, its message and the nearest candidate within the leakage ceiling,
# so that the estimates and the cells that need a switch can go on.
proc valdra::size::size_switches {targets process corners locked crossings unit lsb period low_phase} {
    variable plate_switches
    set roles [need $targets {switches roles} targets]
    set candidates [need $process switches process]
    set capacitance [need $process capacitance process]
    set sized {}

    # Leakage ceiling of one switch on a floating plate
    set droop [expr {[number $targets {budgets droop_lsb} targets] * $lsb}]
    set ceiling_pa [expr {1e12 * $droop * 1e-15 * $unit / $period / $plate_switches}]

    dict for {role band} $roles {
        set low [number $band low "switch role $role"]
        set high [number $band high "switch role $role"]
        lassign [role_settling $role $targets $unit $lsb] load step error
        set needed [expr {log($step / $error)}]
        set limit_kohm [expr {1e-3 * $low_phase / ($needed * $load)}]

        # Take the candidate with the least gate capacitance that settles
        # at every locked corner and leaks less than the ceiling when hot
        set best ""
        set best_gate 1e99
        set nearest ""
        set nearest_kohm 1e99
        set lowest ""
        set lowest_leakage 1e99
        dict for {candidate figures} $candidates {
            foreach key {wn wp l} {
                number $candidate $key "switch candidate $candidate"
            }
            set gate [expr {[gate_ff $capacitance nfet [dict get $candidate wn] [dict get $candidate l]] + \
                [gate_ff $capacitance pfet [dict get $candidate wp] [dict get $candidate l]]}]
            set worst 0
            set worst_corner ""
            foreach corner $locked {
                lassign [peak [need $figures $corner "switch candidate $candidate"] $low $high] kohm volts
                if {$kohm > $worst} {
                    set worst $kohm
                    set worst_corner $corner
                }
            }
            set leakage 0
            set leakage_corner ""
            foreach corner {ss_125 ff_125} {
                set figure [number $figures [list $corner leakage_pa] "switch candidate $candidate"]
                if {$figure > $leakage} {
                    set leakage $figure
                    set leakage_corner $corner
                }
            }
            if {$leakage < $lowest_leakage} {
                set lowest $candidate
                set lowest_leakage $leakage
                set lowest_corner $leakage_corner
            }
            if {$leakage <= $ceiling_pa && $worst < $nearest_kohm} {
                set nearest $candidate
                set nearest_kohm $worst
                set nearest_corner $worst_corner
            }
            if {$worst <= $limit_kohm && $leakage <= $ceiling_pa && $gate < $best_gate} {
                set best $candidate
                set best_gate $gate
            }
        }

        if {$best ne ""} {
            set chosen $best
            set message ""
        } elseif {$nearest ne ""} {
            set chosen $nearest
            set message "no switch size fits role $role: settling needs at most [format %.1f $limit_kohm] kOhm at every locked corner, but the lowest peak within the leakage ceiling of [format %.0f $ceiling_pa] pA is [format %.1f $nearest_kohm] kOhm at $nearest_corner ([dict get $nearest wn]/[dict get $nearest wp] um, L [dict get $nearest l] um)"
        } else {
            set chosen $lowest
            set message "no switch size fits role $role: every candidate leaks more than the ceiling of [format %.0f $ceiling_pa] pA, the least [format %.0f $lowest_leakage] pA at $lowest_corner ([dict get $lowest wn]/[dict get $lowest wp] um, L [dict get $lowest l] um)"
        }

        # Report every corner, the crossings included, which bound nothing
        set figures [dict get $candidates $chosen]
        set peaks {}
        foreach corner [concat $locked $crossings] {
            lassign [peak [dict get $figures $corner] $low $high] kohm volts
            dict set peaks $corner [list kohm $kohm volts $volts \
                met [expr {$kohm <= $limit_kohm}]]
        }
        set leakage 0
        foreach corner {ss_125 ff_125} {
            set leakage [expr {max($leakage, [dict get $figures $corner leakage_pa])}]
        }
        dict set sized $role [dict create fits [expr {$best ne ""}] message $message \
            band "$low to $high V" wn [dict get $chosen wn] wp [dict get $chosen wp] l [dict get $chosen l] \
            limit_kohm $limit_kohm time_constants $needed peaks $peaks \
            leakage_pa $leakage ceiling_pa $ceiling_pa \
            cgg_n_ff [gate_ff $capacitance nfet [dict get $chosen wn] [dict get $chosen l]] \
            cgg_p_ff [gate_ff $capacitance pfet [dict get $chosen wp] [dict get $chosen l]]]
    }
    return $sized
}

# Gate capacitance of an on switch device: channel over the oxide and the
# overlap at both ends
proc valdra::size::gate_ff {capacitance kind width length} {
    set cox [number $capacitance [list $kind cox_ff_um2] process]
    set overlap [number $capacitance [list $kind overlap_ff_um] process]
    expr {$cox * $width * $length + $overlap * $width}
}

proc valdra::size::switch_energy {process switches supply period} {
    variable toggles
    set capacitance [need $process capacitance process]

    # Load of each switch's inverter
    variable inverter
    lassign [list [dict get $inverter wn] [dict get $inverter wp] [dict get $inverter l]] wn wp length
    set inverter_ff [expr {[gate_ff $capacitance nfet $wn $length] + [gate_ff $capacitance pfet $wp $length] + \
        [number $capacitance {nfet junction_ff_um} process] * $wn + \
        [number $capacitance {pfet junction_ff_um} process] * $wp}]
    set roles {}
    set total 0
    dict for {role count} $toggles {
        set switch [dict get $switches $role]
        set load [expr {[dict get $switch cgg_n_ff] + [dict get $switch cgg_p_ff] + $inverter_ff}]
        set energy [expr {$count * $load * 1e-15 * $supply * $supply}]
        set power [expr {1e6 * $energy / $period}]
        dict set roles $role [dict create toggles $count load_ff $load energy_pj [expr {1e12 * $energy}] power_uw $power]
        set total [expr {$total + $power}]
    }
    dict create roles $roles total_uw $total inverter_ff $inverter_ff corner "every corner"
}

# Charge that the references deliver to C1 and C2 each conversion
proc valdra::size::reference_power {unit targets period} {
    set swing [expr {[number $targets {converter vrefp} targets] - [number $targets {converter vrefn} targets]}]
    set vrefp [number $targets {converter vrefp} targets]
    expr {1e6 * 2 * 1e-15 * $unit * $swing * $vrefp / $period}
}

proc valdra::size::rail_capacitance {targets process switches} {
    set capacitance [need $process capacitance process]
    set outside [number $targets {budgets rail_ff} targets]

    # Fourteen switches hang on each rail, off in most steps: their
    # junctions and their overlap
    set rail [dict get $switches rail]
    set one [expr {[number $capacitance {nfet junction_ff_um} process] * [dict get $rail wn] + \
        [number $capacitance {pfet junction_ff_um} process] * [dict get $rail wp] + \
        0.5 * ([number $capacitance {nfet overlap_ff_um} process] * [dict get $rail wn] + \
        [number $capacitance {pfet overlap_ff_um} process] * [dict get $rail wp])}]
    set switches_ff [expr {14 * $one}]

    # The comparator's cancellation capacitor, whose clkb is held while tracking
    set cap [need $targets {comparator cancel_cap} targets]
    set mim [need $process mim process]
    set cancel [expr {[number $mim area_ff_um2 process] * [dict get $cap w] * [dict get $cap l] + \
        [number $mim perimeter_ff_um process] * 2 * ([dict get $cap w] + [dict get $cap l])}]
    dict create outside_ff $outside switches_ff $switches_ff cancel_ff $cancel \
        total_ff [expr {$outside + $switches_ff + $cancel}]
}

proc valdra::size::comparator_figures {targets process limits bits full_scale dnl_limit} {
    set pair [need $targets {comparator pair} targets]
    set mismatch [need $process {mismatch pfet} process]
    set avt [number $mismatch avt_mv_um process]
    set share [number $targets {measured pair_share} targets]
    set measured [number $targets {measured offset_sigma_mv} targets]

    # Offset from the Pelgrom model, with the measured share of the pair
    set width [expr {1e-6 * [number $pair w "comparator pair"]}]
    set length [expr {1e-6 * [number $pair l "comparator pair"]}]
    set predicted [valdra::comparator::pelgrom_sigma $avt $width $length $share]
    set error [expr {100.0 * ($predicted - $measured) / $measured}]
    set aim 3.4
    set model_width [expr {1e6 * [valdra::comparator::pair_width $avt $length $aim $share]}]

    # Noise density of the pair at its mid-integration bias
    set noise [need $process {noise pfet} process]
    set temperature [kelvin [number $noise temp process]]
    set density [valdra::comparator::noise_density [expr {1e-6 * [number $noise gm_us process]}] \
        [number $noise gamma process] $temperature]

    # Trim from the measured offset, with the smallest step per unit (the
    # cold one) for the range and the largest (the hot one) for the residual
    set steps [need $targets {measured trim_step_mv} targets]
    set smallest 1e99
    set largest 0
    dict for {celsius step} $steps {
        set smallest [expr {min($smallest, $step)}]
        set largest [expr {max($largest, $step)}]
    }
    set trim [valdra::prs::trim $measured $largest $dnl_limit \
        [number $targets {budgets residual_dnl_lsb} targets] $bits $full_scale \
        [number $targets {budgets trim_range_sigma} targets]]
    set range [dict get $trim range_mv]
    set units [expr {int(ceil($range / $smallest - 1e-9))}]
    set trim_bits 1
    while {(1 << $trim_bits) - 1 < $units} {
        incr trim_bits
    }
    if {![dict get $trim within_share]} {
        fail [format "the trim step of %.3g mV a unit at its hottest is over the %.3g mV that a residual costing %g LSB allows" \
            $largest [dict get $trim step_mv] [number $targets {budgets residual_dnl_lsb} targets]]
    }
    dict set trim units $units
    dict set trim bits $trim_bits
    dict set trim share_lsb [number $targets {budgets residual_dnl_lsb} targets]
    dict set trim step_cold_mv $smallest
    dict set trim step_hot_mv $largest

    dict create avt_mv_um $avt share $share predicted_mv $predicted measured_mv $measured \
        error_pct $error aim_mv $aim model_width $model_width \
        density_v2hz $density gamma [dict get $noise gamma] gm_us [dict get $noise gm_us] \
        offset_dnl_mv [expr {1e3 * [valdra::prs::offset_for_dnl $bits $full_scale $dnl_limit]}] \
        offset_missing_mv [expr {1e3 * [valdra::prs::offset_missing_code $bits $full_scale]}] \
        trim $trim
}

# Output files

# Name the inputs by their role, so that a build into another folder writes
# the same text
proc valdra::size::header {sources} {
    return "Written by tclsh bin/valdra size from the design targets, the characterised process and the specification's limits. Do not edit."
}

proc valdra::size::sizes_text {result sources} {
    set text "# [header $sources]\n\n"
    append text "# Widths and lengths are in um. A pair width is the total of one side.\n"
    append text "set sizes {\n    comparator {\n"
    set roles [dict get $result comparator_roles]
    dict for {role size} $roles {
        append text [format "        %-10s {%s}\n" $role $size]
    }
    append text [format "        %-10s %d\n" trim_bits [dict get $result comparator trim bits]]
    append text "    }\n    dac {\n"
    append text [format "        unit_cap_ff %g\n" [dict get $result unit ff]]
    set half [dict get $result unit half]
    append text [format "        unit_half   {w %g l %g}\n" [dict get $half w] [dict get $half l]]
    variable inverter
    append text "        inverter    {$inverter}\n"
    append text "        switches {\n"
    dict for {role switch} [dict get $result switches] {
        append text [format "            %-9s {wn %g wp %g l %g fits %d}\n" $role \
            [dict get $switch wn] [dict get $switch wp] [dict get $switch l] [dict get $switch fits]]
    }
    append text "        }\n    }\n}\n"
    return $text
}

proc valdra::size::fmt {value {digits 3}} {
    if {$value eq ""} {
        return ""
    }
    format %.${digits}g $value
}

proc valdra::size::summary_text {result} {
    set thesis [dict get $result thesis]
    set lines {}
    lappend lines "thesis case: kT/C minimum [format %.1f [dict get $thesis minimum_ff]] fF (quoted [dict get $thesis quoted_ff] fF), f([dict get $thesis bits]) = [format %.3f [dict get $thesis f]], g = [format %.2f [dict get $thesis g]], choice [dict get $thesis choice_ff] fF"
    dict for {corner ff} [dict get $result noise minimum] {
        lappend lines "sky130 at $corner: kT/C minimum [format %.1f $ff] fF"
    }
    lappend lines "sky130 unit capacitor [dict get $result unit ff] fF (SNDR minimum [format %.1f [dict get $result noise sndr_minimum_ff]] fF, beta [format %.3f [dict get $result unit beta]] of at most [format %.3f [dict get $result unit beta_max]])"
    dict for {role switch} [dict get $result switches] {
        if {[dict get $switch fits]} {
            lappend lines "switch $role: [dict get $switch wn]/[dict get $switch wp] um at L [dict get $switch l] um, at most [format %.1f [dict get $switch limit_kohm]] kOhm"
        }
    }
    lappend lines "switch power [format %.2f [dict get $result energy total_uw]] uW"
    foreach misfit [dict get $result misfits] {
        lappend lines $misfit
    }
    set comparator [dict get $result comparator]
    lappend lines "comparator offset: predicted [format %.2f [dict get $comparator predicted_mv]] mV, measured [dict get $comparator measured_mv] mV ([format %+.0f [dict get $comparator error_pct]] %), trim [dict get $comparator trim bits] bits"
    lappend lines "full scale +/-[format %.3f [dict get $result full_scale volts]] V (k = [format %.3f [dict get $result full_scale k]])"
    join $lines \n
}

proc valdra::size::doc_text {result sources} {
    set converter [dict get $result converter]
    set thesis [dict get $result thesis]
    set unit [dict get $result unit]
    set noise [dict get $result noise]
    set comparator [dict get $result comparator]
    set trim [dict get $comparator trim]
    set rail [dict get $result full_scale]
    set switches [dict get $result switches]
    set sampling [dict get $switches sampling]
    set lsb_mv [expr {1e3 * [dict get $converter lsb]}]
    set thesis_lsb_mv [expr {1e3 * [dict get $thesis lsb]}]
    set hottest [dict get $noise hottest_k]

    set text "<!-- [header $sources] -->\n\n"
    append text "# Sizing\n\n"
    append text "This note is written by `tclsh bin/valdra size` from the process constants that `tclsh bin/valdra characterise` measures with ngspice on the kit's models, so every figure below comes from that run. Equation and section numbers are those of \"Passive Reference-Sharing SAR ADC for Ultra Low Power Applications\" (Jara Toro, 2016).\n\n"

    append text "## Thesis case and sky130 case\n\n"
    append text "The thesis takes the unit capacitor as the smallest one whose sampling, reference-sharing and charge-sharing noise, g(B) kT/C, stays within (LSB/2)^2 (section 2.2.4). Valdra repeats that case first and then sizes the sky130 core. The table gives every quantity where the two differ.\n\n"
    append text "| Quantity | Thesis | sky130 core | Reason |\n|---|---|---|---|\n"
    append text "| Reference and full scale | Vref = 1.2 V | [fmt [dict get $converter full_scale]] V differential | the core's references give +/-1.8 V |\n"
    append text "| LSB | [format %.4f $thesis_lsb_mv] mV (Vref / 2^8) | [format %.4f $lsb_mv] mV (full scale / 2^8) | LSB definition and full scale |\n"
    append text "| Temperature | [fmt [dict get $thesis kelvin]] K | [fmt $hottest] K | the hottest locked corner, ss 125 C |\n"
    append text "| f(8) and g(8) | [format %.3f [dict get $thesis f]] and [format %.2f [dict get $thesis g]] | the same | both depend on the resolution only |\n"
    append text "| kT/C minimum | [format %.1f [dict get $thesis minimum_ff]] fF (quoted as [fmt [dict get $thesis quoted_ff]] fF) | [format %.1f [dict get $noise minimum ss_125]] fF | the larger LSB outweighs the higher temperature |\n"
    append text "| Noise rule | (LSB/2)^2 | SNDR of [fmt [dict get $noise sndr]] dB with [fmt [dict get $noise comparator_budget_mv]] mV rms of comparator noise, [format %.1f [dict get $noise sndr_minimum_ff]] fF | equation 2.28 multiplies the comparator's noise by B^2, which the thesis's rule leaves out |\n"
    append text "| Unit capacitor | [fmt [dict get $thesis choice_ff]] fF, [format %.2f [dict get $thesis margin]] times the minimum | [fmt [dict get $unit ff]] fF | the larger of the noise minimum with the thesis's margin ([format %.1f [dict get $unit noise_unit_ff]] fF) and the beta limit of the smallest switch candidate ([format %.1f [dict get $unit floor_unit_ff]] fF), rounded up to 5 fF |\n"
    append text "| Switch parasitic ratio beta | not given | [format %.3f [dict get $unit beta]] for the rail switch below, at most [format %.3f [dict get $unit beta_max]] | the rail switch's gate capacitance against the unit |\n"
    append text "| Track time | equation 2.32 with R C / 2 | [format %.1f [dict get $sampling time_constants]] time constants of 2 R (C0 + rail) within the 30 ns low phase | the rails are sampled with C0, and R is the peak over 0 to 1.8 V |\n\n"

    append text "The thesis chose [fmt [dict get $thesis choice_ff]] fF, above its minimum, to reduce the effect of the switches' parasitic capacitance and to tolerate the layout's cross parasitics (section 2.5). Valdra keeps that margin over the noise minimum and checks the switches' parasitic ratio beta directly.\n\n"
    append text "The kT/C minimum of the sky130 core at each corner's temperature is below.\n\n"
    append text "| Corner | kT/C minimum |\n|---|---|\n"
    dict for {corner ff} [dict get $noise minimum] {
        append text "| $corner | [format %.1f $ff] fF |\n"
    }
    append text "\nThe largest switch parasitic ratio beta and cross-parasitic ratio gamma that keep every DNL within the row (section 2.1.6) are [format %.3f [dict get $unit beta_max]] and [format %.3f [dict get $unit gamma_max]]. The smallest switch candidate has [format %.2f [dict get $unit smallest_gate_ff]] fF of gate, which sets the unit's floor. At the chosen unit the rail switch below gives beta = [format %.3f [dict get $unit beta]], and the attenuation h of equation 2.16 at step 8 is [format %.4f [dict get $unit h8]] against the ideal 0.125."
    if {![dict get $unit rail_fits]} {
        append text " No rail switch fits yet, so that beta is the nearest candidate's, and the unit capacitor must be sized again with the switch that closes the rail role."
    }
    append text "\n\n"

    append text "## Switches\n\n"
    append text "Each switch is a transmission gate of nfet_01v8 and pfet_01v8 with its bodies at VSS and VDD. Each role is sized from its peak on-resistance over the voltages that it passes, at every locked corner, and must leak less than the ceiling at ss 125 C and ff 125 C. The ceiling is [fmt [dict get $sampling ceiling_pa]] pA a switch, the 0.1 LSB droop of one plate of the unit over one conversion shared by its four switches. Of the candidates that meet both, the one with the least gate capacitance is taken. The crossings ss -40 C and ff 125 C at 1.62 V bound nothing and are reported.\n\n"
    append text "| Role | Voltages | nfet/pfet W (um) | L (um) | Largest R allowed | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V | Leakage |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {role switch} $switches {
        set size "[fmt [dict get $switch wn]]/[fmt [dict get $switch wp]]"
        if {![dict get $switch fits]} {
            set size "none fits, nearest $size"
        }
        set row "| $role | [dict get $switch band] | $size | [fmt [dict get $switch l]] | [format %.1f [dict get $switch limit_kohm]] kOhm |"
        foreach corner {tt_27 ss_125 ff_m40 ss_m40 ff_125} {
            set peak [dict get $switch peaks $corner]
            set mark [expr {[dict get $peak met] ? "" : ", too slow"}]
            append row " [format %.1f [dict get $peak kohm]] kOhm at [fmt [dict get $peak volts] 4] V$mark |"
        }
        append row " [format %.1f [dict get $switch leakage_pa]] pA |"
        append text $row\n
    }
    set misfits [dict get $result misfits]
    if {[llength $misfits]} {
        append text "\nThese bounds are not met. The sizes file carries the nearest candidate of each role named below with fits 0, so that the cells can be drawn and measured, and the role stays open:\n\n"
        foreach misfit $misfits {
            append text "- [string toupper [string index $misfit 0]][string range $misfit 1 end].\n"
        }
        append text "\nWidth alone does not close a role, because the kit's models are binned and a wider gate at the same length does not lower the peak in proportion, while the leakage grows with the width. The next step is a bootstrapped nfet sampling switch, and a bootstrap costed for every role that passes the weak band near 1 V.\n"
    }
    append text "\nThe switch power counts each switch's gate and its inverter ([format %.2f [dict get $result energy inverter_ff]] fF) charged once a conversion for every toggle of its role. A role that no size fits is counted with its nearest candidate.\n\n"
    append text "| Role | Toggles a conversion | Load (fF) | Energy (pJ) | Power (uW) |\n|---|---|---|---|---|\n"
    dict for {role figures} [dict get $result energy roles] {
        append text "| $role | [dict get $figures toggles] | [format %.2f [dict get $figures load_ff]] | [format %.3f [dict get $figures energy_pj]] | [format %.3f [dict get $figures power_uw]] |\n"
    }

    append text "\n## Comparator\n\n"
    append text "The offset model is Pelgrom's, with the pfet's AVT of [format %.2f [dict get $comparator avt_mv_um]] mV um from the device pairs of the characterisation and the pair's share of the variance measured on the extracted cell ([format %.2f [dict get $comparator share]]). It predicts [format %.2f [dict get $comparator predicted_mv]] mV for the drawn pair, against [fmt [dict get $comparator measured_mv]] mV on the 40 sign-off samples ([format %+.0f [dict get $comparator error_pct]] %). For the aim of [fmt [dict get $comparator aim_mv]] mV the model asks for a pair of [format %.1f [dict get $comparator model_width]] um a side. The pair stays as closed on the offset bench, because the plan closes it on the measured figure.\n\n"
    append text "The pair's input-referred thermal noise density is [format %.3g [dict get $comparator density_v2hz]] V^2/Hz at mid-integration (gm [fmt [dict get $comparator gm_us]] uS, channel noise factor [format %.2f [dict get $comparator gamma]] from the .noise run).\n\n"
    append text "An offset of [format %.2f [dict get $comparator offset_dnl_mv]] mV costs the 0.9 LSB of the DNL row at codes 127 and 128, and [format %.2f [dict get $comparator offset_missing_mv]] mV loses a code (equation 2.33). The trim residual may cost [fmt [dict get $trim share_lsb]] LSB, so it must stay within [format %.2f [dict get $trim residual_mv]] mV and the step within [format %.2f [dict get $trim step_mv]] mV. The step of one trim unit is [fmt [dict get $trim step_hot_mv]] mV at its hottest, which is inside that bound. The range of [format %.1f [dict get $trim range_mv]] mV is 3.5 times the measured offset, and takes [dict get $trim units] units at the coldest step of [fmt [dict get $trim step_cold_mv]] mV, so [dict get $trim bits] bits on each side.\n\n"

    append text "## Power budget\n\n"
    append text "| Part | Budget | Figure |\n|---|---|---|\n"
    dict for {part figures} [dict get $result power] {
        set figure [dict get $figures figure]
        set shown [expr {$figure eq "" ? "" : "[format %.2f $figure] uW"}]
        append text "| $part | [fmt [dict get $figures budget]] uW | $shown |\n"
    }
    append text "\nThe comparator's figure is its measured energy a decision at the worst locked corner, eight decisions a conversion. The references' figure is the charge of C1 and C2 from VREFP and VREFN.\n\n"

    append text "## Full scale\n\n"
    append text "Each rail's capacitance to ground is sampled with C0, so the full scale shrinks to +/-[fmt [expr {[dict get $converter full_scale] / 2.0}]]/(1+k) V with k = Cg/(2 Cunit). Cg is estimated from [fmt [dict get $rail outside_ff]] fF outside the comparator (the benches' figure until the core is extracted), [format %.1f [dict get $rail switches_ff]] fF of the fourteen switches on the rail and [format %.1f [dict get $rail cancel_ff]] fF of the comparator's cancellation capacitor. This gives k = [format %.3f [dict get $rail k]] and a full scale of +/-[format %.3f [dict get $rail volts]] V.\n"
    return $text
}

package provide valdra::size 0.1
