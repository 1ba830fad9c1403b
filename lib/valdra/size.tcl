# Sizing of the PRS core

package require Tcl 8.6
package require valdra::options
package require valdra::prs
package require valdra::comparator

namespace eval valdra::size {
    variable boltzmann 1.380649e-23
}

# Load the loop, switch, comparator and note procs
foreach part {size_loop size_switches size_sampler size_comparator size_note} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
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
    foreach {row key} {dnl_max max full_scale min noise max offset_sigma max power max sndr min} {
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
    set result {}
    set context [context $targets $process $limits]
    set bits [dict get $context bits]

    # Thesis case
    set thesis_bits [number $targets {thesis bits} targets]
    set thesis_lsb [expr {[number $targets {thesis vref} targets] / (1 << $thesis_bits)}]
    set thesis_kelvin [number $targets {thesis temperature_k} targets]
    set thesis_min [expr {1e15 * [valdra::prs::ktc_minimum $thesis_bits $thesis_lsb $thesis_kelvin]}]
    set thesis_choice [number $targets {thesis unit_cap_ff} targets]
    dict set result thesis [dict create bits $thesis_bits lsb $thesis_lsb kelvin $thesis_kelvin \
        f [valdra::prs::noise_factor $thesis_bits] g [valdra::prs::g $thesis_bits] \
        minimum_ff $thesis_min quoted_ff [number $targets {thesis noise_min_ff} targets] \
        choice_ff $thesis_choice margin [expr {$thesis_choice / $thesis_min}]]

    # Every unit of the grid, each with its roles and sampler
    set designs {}
    for {set unit [dict get $context unit_min]} {$unit <= [dict get $context unit_max] + 1e-9} \
            {set unit [expr {$unit + [dict get $context unit_step]}]} {
        lappend designs [size_unit $context $unit]
    }
    set chosen [choose $designs]
    dict set result context $context
    dict set result design $chosen
    dict set result fits [dict get $chosen fits]

    # What decides the unit, the roles and the boost: the next smaller of each
    dict set result deciding [deciding $context $chosen $designs]
    dict set result candidates [candidate_table $context $chosen]
    dict set result misfits [lmap bound [dict get $chosen bounds] {
        if {[dict get $bound met]} continue
        dict get $bound message
    }]

    # Unit as two equal square MIM halves, the boost capacitor as one square
    set unit [dict get $chosen unit]
    set mim [need $process mim process]
    set area [number $mim area_ff_um2 process]
    set perimeter [number $mim perimeter_ff_um process]
    dict set result half [mim_square $area $perimeter [expr {$unit / 2.0}]]
    dict set result boost_cap [mim_square $area $perimeter [dict get $chosen sampler cap_ff]]
    dict set result sampler_devices [dict get $context sampler_cell devices]

    # Largest beta and gamma with the chosen design's rails, at the corner
    # where they are least
    set rails [rails $context $unit [dict get $chosen candidate wn] \
        [sampler_rail_ff $context [dict get $chosen sampler width]]]
    foreach which {beta gamma} {
        set least 1e99
        foreach corner [dict get $context locked] {
            set ratio [valdra::prs::max_ratio $which $bits [dict get $context dnl_limit] \
                [alphas $context $rails $unit $corner]]
            set least [expr {min($least, $ratio)}]
        }
        dict set result ${which}_max $least
    }
    dict set result beta_plain [valdra::prs::max_ratio beta $bits [dict get $context dnl_limit]]

    # Comparator offset, noise and trim, and its roles as closed on the benches
    dict set result comparator [comparator_figures $targets $process $limits $context $chosen]
    dict set result comparator_roles [need $targets comparator targets]

    # Power budget
    set power {}
    set comparator_uw 0
    dict for {corner energy_pj} [need $targets {measured energy_pj} targets] {
        set comparator_uw [expr {max($comparator_uw, $energy_pj * $bits / [dict get $context period] * 1e-6)}]
    }
    dict set power comparator [list budget [number $targets {budgets power_uw comparator} targets] figure $comparator_uw]
    dict set power switches [list budget [dict get $context power_share] figure [dict get $chosen power total_uw]]
    dict set power references [list budget [number $targets {budgets power_uw references} targets] \
        figure [reference_power $unit [dict get $chosen vref] [dict get $context vmid] [dict get $context period]]]
    dict set power margin [list budget [number $targets {budgets power_uw margin} targets] figure ""]
    dict set result power $power
    return $result
}

# Side of a square MIM capacitor with the area and perimeter terms
proc valdra::size::mim_square {area perimeter capacitance} {
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $capacitance)) / (2.0 * $area)}]
    set side [expr {0.01 * round(100.0 * $side)}]
    dict create w $side l $side ff [expr {$area * $side ** 2 + 4.0 * $perimeter * $side}]
}

# Inputs of the loop, read and checked once
proc valdra::size::context {targets process limits} {
    set bits [number $targets {converter bits} targets]
    set clock [number $targets {converter clock_hz} targets]
    set period [expr {[number $targets {converter cycles} targets] / $clock}]
    set low [number $targets {converter window low} targets]
    set high [number $targets {converter window high} targets]
    set vmid [number $targets {converter vmid} targets]
    if {$low < 0 || $high <= $low || $vmid <= $low || $vmid >= $high} {
        fail "targets: the node window $low to $high V must be a band above 0 V around VMID $vmid V"
    }
    set windows {}
    foreach name {track sharing rail} {
        set value [number $targets [list converter windows_ns $name] targets]
        if {$value <= 0} {
            fail "targets: converter windows_ns $name is $value, not above zero"
        }
        dict set windows $name [expr {1e-9 * $value}]
    }

    # Corners: the locked ones bound, the crossings are reported
    set corners [need $process corners process]
    set locked {tt_27 ss_125 ff_m40}
    set crossings {ss_m40 ff_125 ff_125_1v62}
    set hot {ss_125 ff_125}
    foreach corner [concat $locked $crossings] {
        if {![dict exists $corners $corner]} {
            fail "process has no corner $corner"
        }
        number $corners [list $corner temp] process
    }

    # Switch candidates in order of gate capacitance, then width and length
    set capacitance [need $process capacitance process]
    set candidates {}
    dict for {size figures} [need $process switches process] {
        foreach key {wn wp l} {
            number $size $key "switch candidate $size"
        }
        set gate [expr {[gate_ff $capacitance nfet [dict get $size wn] [dict get $size l]] + \
            [gate_ff $capacitance pfet [dict get $size wp] [dict get $size l]]}]
        lappend candidates [dict create wn [dict get $size wn] wp [dict get $size wp] l [dict get $size l] \
            gate_ff $gate figures $figures]
    }
    if {![llength $candidates]} {
        fail "process has no switch candidate"
    }
    set candidates [lsort -command compare_candidates $candidates]

    # Unit grid
    set grid [need $targets {sizing unit_ff} targets]
    foreach key {min max step} {
        set $key [number $grid $key "targets sizing unit_ff"]
    }
    if {$min <= 0 || $max < $min || $step <= 0} {
        fail "targets: sizing unit_ff {$grid} is not a grid of units above zero"
    }

    set dnl_limit [dict get $limits dnl_max max]
    dict create bits $bits supply [number $targets {converter supply} targets] vmid $vmid \
        window [dict create low $low high $high] period $period windows $windows \
        corners $corners locked $locked crossings $crossings hot $hot \
        capacitance $capacitance candidates $candidates \
        unit_min $min unit_max $max unit_step $step \
        railcap [read_railcap $targets [concat $locked $crossings]] \
        full_scale_min [dict get $limits full_scale min] sndr [dict get $limits sndr min] \
        dnl_limit $dnl_limit \
        sampler [read_sampler $process [concat $locked $crossings] $hot] \
        sampler_cell [read_sampler_cell $targets] \
        budgets [read_budgets $targets] \
        power_share [number $targets {budgets power_uw switches} targets]
}

proc valdra::size::read_budgets {targets} {
    set budgets {}
    foreach key {track_lsb track_margin boost_floor_v stress_v reference_code_steps sharing_code_steps rail_lsb droop_code_steps comparator_noise_mv} {
        set value [number $targets [list budgets $key] targets]
        if {$value <= 0} {
            fail "targets: budgets $key is $value, not above zero"
        }
        dict set budgets $key $value
    }
    return $budgets
}

package provide valdra::size 0.1
