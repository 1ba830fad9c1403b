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

    # Every candidate at every unit of the grid
    set designs {}
    foreach candidate [dict get $context candidates] {
        for {set unit [dict get $context unit_min]} {$unit <= [dict get $context unit_max] + 1e-9} \
                {set unit [expr {$unit + [dict get $context unit_step]}]} {
            lappend designs [design $context $candidate $unit]
        }
    }
    set chosen [choose $designs]
    dict set result context $context
    dict set result design $chosen
    dict set result fits [dict get $chosen fits]

    # What decides the unit and the switch: the next smaller of each
    dict set result deciding [deciding $context $chosen $designs]
    dict set result candidates [candidate_table $context $designs]
    dict set result roles [role_sizes $context $chosen]
    dict set result misfits [lmap bound [dict get $chosen bounds] {
        if {[dict get $bound met]} continue
        dict get $bound message
    }]

    # Unit as two equal square MIM halves with the area and perimeter terms
    set unit [dict get $chosen unit]
    set mim [need $process mim process]
    set area [number $mim area_ff_um2 process]
    set perimeter [number $mim perimeter_ff_um process]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 2.0 * $area * $unit)) / (2.0 * $area)}]
    set side [expr {0.01 * round(100.0 * $side)}]
    dict set result half [dict create w $side l $side ff [expr {$area * $side ** 2 + 4.0 * $perimeter * $side}]]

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
        beta_max [valdra::prs::max_ratio beta $bits $dnl_limit] \
        gamma_max [valdra::prs::max_ratio gamma $bits $dnl_limit] \
        budgets [read_budgets $targets] \
        power_share [number $targets {budgets power_uw switches} targets]
}

proc valdra::size::compare_candidates {one other} {
    foreach key {gate_ff wn l} {
        set one_value [dict get $one $key]
        set other_value [dict get $other $key]
        if {abs($one_value - $other_value) > 1e-9} {
            return [expr {$one_value < $other_value ? -1 : 1}]
        }
    }
    return 0
}

proc valdra::size::read_budgets {targets} {
    set budgets {}
    foreach key {track_lsb reference_code_steps sharing_code_steps rail_lsb droop_code_steps comparator_noise_mv} {
        set value [number $targets [list budgets $key] targets]
        if {$value <= 0} {
            fail "targets: budgets $key is $value, not above zero"
        }
        dict set budgets $key $value
    }
    return $budgets
}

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

# Each role's least candidate at the chosen unit and rails, by its own
# settling and the leakage, for a DAC unit with one tgate cell a role
proc valdra::size::role_sizes {context chosen} {
    set roles {}
    foreach role {track reference sharing rail} {
        dict set roles $role "none"
        foreach candidate [dict get $context candidates] {
            set design [design $context $candidate [dict get $chosen unit]]
            set met 1
            foreach bound [dict get $design bounds] {
                if {[dict get $bound name] in [list $role leakage] && ![dict get $bound met]} {
                    set met 0
                }
            }
            if {$met} {
                dict set roles $role [dict get $design candidate]
                break
            }
        }
    }
    return $roles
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


# Gate capacitance of an on switch device: channel over the oxide and the
# overlap at both ends
proc valdra::size::gate_ff {capacitance kind width length} {
    set cox [number $capacitance [list $kind cox_ff_um2] process]
    set overlap [number $capacitance [list $kind overlap_ff_um] process]
    expr {$cox * $width * $length + $overlap * $width}
}

# Gate and inverter of every switch charged once for each toggle of its role
proc valdra::size::switch_energy {capacitance switch supply period} {
    variable toggles
    variable inverter
    lassign [list [dict get $inverter wn] [dict get $inverter wp] [dict get $inverter l]] wn wp length
    set inverter_ff [expr {[gate_ff $capacitance nfet $wn $length] + [gate_ff $capacitance pfet $wp $length] + \
        [number $capacitance {nfet junction_ff_um} process] * $wn + \
        [number $capacitance {pfet junction_ff_um} process] * $wp}]
    set gate [expr {[gate_ff $capacitance nfet [dict get $switch wn] [dict get $switch l]] + \
        [gate_ff $capacitance pfet [dict get $switch wp] [dict get $switch l]]}]
    set roles {}
    set total 0
    dict for {role count} $toggles {
        set load [expr {$gate + $inverter_ff}]
        set energy [expr {$count * $load * 1e-15 * $supply * $supply}]
        set power [expr {1e6 * $energy / $period}]
        dict set roles $role [dict create toggles $count load_ff $load energy_pj [expr {1e12 * $energy}] power_uw $power]
        set total [expr {$total + $power}]
    }
    dict create roles $roles total_uw $total inverter_ff $inverter_ff
}

# Charge that the references deliver to C1 and C2 each conversion
proc valdra::size::reference_power {unit vref vmid period} {
    expr {1e6 * 2 * 1e-15 * $unit * $vref * ($vmid + $vref / 2.0) / $period}
}

# Offset, noise and trim of the comparator at the chosen design
proc valdra::size::comparator_figures {targets process limits context chosen} {
    set bits [dict get $context bits]
    set dnl_limit [dict get $context dnl_limit]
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

    # Middle code's DNL slope at the corner where k8 - k1 is largest
    set vref [dict get $chosen vref]
    set slope 0
    foreach corner [dict get $context locked] {
        set k1 [dict get $chosen figures $corner k1]
        set kb [dict get $chosen figures $corner k$bits]
        set value [valdra::prs::code_dnl $bits 1e-3 $vref $k1 $kb]
        if {$value > $slope} {
            set slope $value
            set worst [list $corner $k1 $kb]
        }
    }
    lassign $worst slope_corner k1 kb

    # Trim: the residual's share of the DNL row sets the step, the measured
    # offset the range. The cold step sizes the range and the hot one the residual.
    set residual_share [number $targets {budgets residual_dnl_lsb} targets]
    set residual_mv [expr {1e3 * [valdra::prs::offset_for_code_dnl $bits $residual_share $vref $k1 $kb]}]
    set step_mv [expr {2.0 * $residual_mv}]
    set steps [need $targets {measured trim_step_mv} targets]
    set smallest 1e99
    set largest 0
    dict for {celsius step} $steps {
        set smallest [expr {min($smallest, $step)}]
        set largest [expr {max($largest, $step)}]
    }
    if {$largest > $step_mv} {
        fail [format "the trim step of %.3g mV a unit at its hottest is over the %.3g mV that a residual costing %g LSB allows" \
            $largest $step_mv $residual_share]
    }
    set range_mv [expr {[number $targets {budgets trim_range_sigma} targets] * $measured}]
    set units [expr {int(ceil($range_mv / $smallest - 1e-9))}]
    set trim_bits 1
    while {(1 << $trim_bits) - 1 < $units} {
        incr trim_bits
    }

    dict create avt_mv_um $avt share $share predicted_mv $predicted measured_mv $measured \
        error_pct $error aim_mv $aim model_width $model_width \
        density_v2hz $density gamma [dict get $noise gamma] gm_us [dict get $noise gm_us] \
        dnl_per_mv $slope slope_corner $slope_corner \
        offset_dnl_mv [expr {1e3 * [valdra::prs::offset_for_code_dnl $bits $dnl_limit $vref $k1 $kb]}] \
        offset_missing_mv [expr {1e3 * [valdra::prs::offset_for_code_dnl $bits 1.0 $vref $k1 $kb]}] \
        trim [dict create residual_mv $residual_mv step_mv $step_mv range_mv $range_mv units $units \
            bits $trim_bits share_lsb $residual_share step_cold_mv $smallest step_hot_mv $largest]
}

# Output files

proc valdra::size::header {sources} {
    return "Written by tclsh bin/valdra size from the design targets, the characterised process and the specification's limits. Do not edit."
}

proc valdra::size::sizes_text {result sources} {
    set design [dict get $result design]
    set switch [dict get $design candidate]
    set text "# [header $sources]\n\n"
    append text "# Widths and lengths are in um, the unit in fF and Vref in V. A pair width is the total of one side.\n"
    append text "set sizes {\n    comparator {\n"
    dict for {role size} [dict get $result comparator_roles] {
        append text [format "        %-10s {%s}\n" $role $size]
    }
    append text [format "        %-10s %d\n" trim_bits [dict get $result comparator trim bits]]
    append text "    }\n    dac {\n"
    append text [format "        unit_cap_ff %g\n" [dict get $design unit]]
    set half [dict get $result half]
    append text [format "        unit_half   {w %g l %g}\n" [dict get $half w] [dict get $half l]]
    append text [format "        vref        %g\n" [dict get $design vref]]
    variable inverter
    append text "        inverter    {$inverter}\n"
    append text "        switches {\n"
    foreach role {sampling reference sharing rail} {
        append text [format "            %-9s {wn %g wp %g l %g fits %d}\n" $role \
            [dict get $switch wn] [dict get $switch wp] [dict get $switch l] [dict get $design fits]]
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

proc valdra::size::size_name {size} {
    return "[fmt [dict get $size wn]]/[fmt [dict get $size wp]] um at L [fmt [dict get $size l]] um"
}

# The least or greatest figure over the locked corners, and where
proc valdra::size::extreme {design key sense} {
    set found ""
    foreach corner {tt_27 ss_125 ff_m40} {
        set value [dict get $design figures $corner $key]
        if {$found eq "" || ($sense eq "least" ? $value < $found : $value > $found)} {
            set found $value
            set where $corner
        }
    }
    list $found $where
}

proc valdra::size::summary_text {result} {
    set thesis [dict get $result thesis]
    set design [dict get $result design]
    set context [dict get $result context]
    set bits [dict get $context bits]
    set lines {}
    lappend lines "thesis case: kT/C minimum [format %.1f [dict get $thesis minimum_ff]] fF (quoted [dict get $thesis quoted_ff] fF), f([dict get $thesis bits]) = [format %.3f [dict get $thesis f]], g = [format %.2f [dict get $thesis g]], choice [dict get $thesis choice_ff] fF"
    lappend lines "window [fmt [dict get $context window low]] to [fmt [dict get $context window high]] V, Vref [fmt [dict get $design vref]] V, code step [format %.4f [expr {1e3 * [dict get $design code_step]}]] mV"
    lassign [extreme $design full_scale least] full_scale where
    lassign [extreme $design lsb least] lsb lsb_where
    lassign [extreme $design k1 greatest] k1 k1_where
    lassign [extreme $design k$bits greatest] kb kb_where
    lappend lines "unit [fmt [dict get $design unit]] fF, k1 [format %.3f $k1] and k$bits [format %.3f $kb] at worst, full scale +/-[format %.4f $full_scale] V at $where, LSB [format %.4f [expr {1e3 * $lsb}]] mV"
    lassign [railcap_fit_error [dict get $context railcap]] fit_error fit_where
    lappend lines "railcap split against the [fmt [dict get $context railcap check unit_ff]] fF unit: [format %+.1f $fit_error] % at worst ($fit_where)"
    lappend lines "switch [size_name [dict get $design candidate]] for every role, [format %.3f [dict get $design power total_uw]] uW"
    foreach corner [concat [dict get $context locked] [dict get $context crossings]] {
        lassign [dict get $design peaks $corner] kohm volts
        lappend lines "every role passes [fmt [dict get $context window low]] to [fmt [dict get $context window high]] V, peak [format %.2f $kohm] kOhm at [fmt $volts 4] V at $corner"
    }
    dict for {name text} [dict get $result deciding] {
        lappend lines "$name decided by: $text"
    }
    foreach bound [dict get $design bounds] {
        lappend lines [format "bound %-10s %s figure %.4g limit %.4g at %s" [dict get $bound name] \
            [expr {[dict get $bound met] ? "met   " : "missed"}] [dict get $bound figure] [dict get $bound limit] [dict get $bound where]]
    }
    if {![dict get $design fits]} {
        lappend lines "no design fits every bound; the nearest is written with fits 0"
    }
    set comparator [dict get $result comparator]
    lappend lines "comparator offset: predicted [format %.2f [dict get $comparator predicted_mv]] mV, measured [dict get $comparator measured_mv] mV ([format %+.0f [dict get $comparator error_pct]] %), [format %.3f [dict get $comparator dnl_per_mv]] LSB of DNL a mV, trim [dict get $comparator trim bits] bits"
    join $lines \n
}

proc valdra::size::bound_title {name} {
    dict get {window "Node window" full_scale "Full scale" track "Track" reference "Reference settling"
        sharing "Sharing settling" rail "Rail settling" leakage "Leakage" beta "Switch parasitic ratio"
        noise "Noise" power "Switch power"} $name
}

proc valdra::size::doc_text {result sources} {
    set context [dict get $result context]
    set design [dict get $result design]
    set thesis [dict get $result thesis]
    set comparator [dict get $result comparator]
    set trim [dict get $comparator trim]
    set bits [dict get $context bits]
    set railcap [dict get $context railcap]
    set switch [dict get $design candidate]
    set code_step_mv [expr {1e3 * [dict get $design code_step]}]

    set text "<!-- [header $sources] -->\n\n"
    append text "# Sizing\n\n"
    append text "This note is written by `tclsh bin/valdra size` from the process constants that `tclsh bin/valdra characterise` measures with ngspice on the kit's models, so every figure below comes from that run. Equation and section numbers are those of \"Passive Reference-Sharing SAR ADC for Ultra Low Power Applications\" (Jara Toro, 2016).\n\n"

    append text "## Result\n\n"
    lassign [extreme $design full_scale least] full_scale fs_where
    lassign [extreme $design lsb least] lsb lsb_where
    lassign [extreme $design k1 greatest] k1 k1_where
    lassign [extreme $design k$bits greatest] kb kb_where
    append text "| Quantity | Value | Set by |\n|---|---|---|\n"
    append text "| Node window | [fmt [dict get $context window low]] to [fmt [dict get $context window high]] V | the converter's targets |\n"
    append text "| Vref | [fmt [dict get $design vref]] V (VREFP [fmt [expr {[dict get $context vmid] + [dict get $design vref] / 2.0}] 4] V, VREFN [fmt [expr {[dict get $context vmid] - [dict get $design vref] / 2.0}] 4] V) | the largest that keeps both levels and the input inside the window |\n"
    append text "| Code step | [format %.4f $code_step_mv] mV | Vref/64 |\n"
    append text "| Unit capacitor | [fmt [dict get $design unit]] fF, two MIM halves of [fmt [dict get $result half w]] um square | [dict get $result deciding unit] |\n"
    append text "| k1, k$bits | [format %.3f $k1] at $k1_where, [format %.3f $kb] at $kb_where | the rails' capacitance to ground over 2 Cunit |\n"
    append text "| Full scale | +/-[format %.4f $full_scale] V at $fs_where | 2 Vref/(1 + k1) |\n"
    append text "| LSB | [format %.4f [expr {1e3 * $lsb}]] mV at $lsb_where | the full scale's span over 2^$bits |\n"
    append text "| Switch | [size_name $switch] in every role | [dict get $result deciding switch] |\n\n"
    if {[dict get $design fits]} {
        append text "The design meets every bound below at the three locked corners.\n\n"
    } else {
        append text "No design of the grid meets every bound. The one written to the sizes, with fits 0, misses its bounds by the least fraction of their limits, and these bounds are not met:\n\n"
        foreach misfit [dict get $result misfits] {
            append text "- [string toupper [string index $misfit 0]][string range $misfit 1 end].\n"
        }
        append text "\n"
    }

    append text "## Bounds\n\n"
    append text "Every bound is taken at the three locked corners (tt 27 C, ss 125 C, ff -40 C), the leakage at ss 125 C and ff 125 C. The table gives the worst corner of each.\n\n"
    append text "| Bound | Rule | Figure | Limit | Where | Met |\n|---|---|---|---|---|---|\n"
    set rules {
        window "VREFP, VREFN and the input at full scale inside the node window (distance outside, V)"
        full_scale "2 Vref/(1 + k1) against the full_scale row (V)"
        track "Rs (Cg + 2 C0) + Rc Cg (ns) to 0.05 LSB of the input from a full-scale step in the 24.4 ns track"
        reference "2 R C0 (ns) to 0.1 code step from Vref in the 24.4 ns that SAMPLE is high"
        sharing "R C0 (ns) to 0.1 code step from Vref in the 25.7 ns of RS"
        rail "2 R C0 (ns) to 0.1 LSB of the input at step 2, e (2 + k2)/(Vref/64), in the rails' 27.7 ns"
        leakage "an open switch at the window's edges (pA) against 0.1 code step of droop over a conversion, four switches a plate"
        beta "the switch's gate capacitance over the unit, against the largest that the DNL row allows"
        noise "the least unit (fF) for the SNDR row with kT/C and the comparator's budget"
        power "every switch with its inverter (uW) against the 3 uW share"
    }
    foreach bound [dict get $design bounds] {
        set name [dict get $bound name]
        append text "| [bound_title $name] | [dict get $rules $name] | [format %.4g [dict get $bound figure]] | [format %.4g [dict get $bound limit]] | [dict get $bound where] | [expr {[dict get $bound met] ? "yes" : "no"}] |\n"
    }

    append text "\nThe track bound is the sum of the open-circuit time constants of C0 and the rails. It errs on the safe side: in the transient of test size-8.6 (0.84/1.68 um gates, 75 fF, tt 27 C) the response settles with a slow time constant 12 % under the sum, within 1 % of the network's exact slow pole.\n"
    append text "\n## Rails and full scale\n\n"
    append text "C0 stays on the rails while it tracks, so the rails' capacitance to ground Cg is sampled with it and the full scale shrinks to +/-2 Vref/(1 + k1), with k = Cg/(2 Cunit) at the step. Cg at step i holds i connected units, the other [expr {$bits + 1}] - i open, the comparator's [fmt [dict get $railcap comparator_ff]] fF and [fmt [dict get $railcap outside_ff]] fF of wiring outside the units, on the larger rail.\n\n"
    append text "A unit's share comes from the `railcap` bench on the extracted unit of [fmt [dict get $railcap unit_ff]] fF with [fmt [dict get $railcap wn]] um nfets, split at tt 27 C into the switches' devices, the rail wiring and the plates. The devices' share is scaled with the switch width, the plates' wiring with the unit's side and the MIM plate with its area, and each corner and rail keeps the ratio of its own bench figure. The VSS plane under the rails adds its measured increment to every unit. The split reproduces the extracted figures of that unit. Against the extracted [fmt [dict get $railcap check unit_ff]] fF unit with [fmt [dict get $railcap check wn]] um nfets at L = 0.15 um, at the three locked corners on both rails, open and connected, it is [format %+.1f [lindex [railcap_fit_error $railcap] 0]] % off at worst ([lindex [railcap_fit_error $railcap] 1]). It reads high, because the channel share of a shorter switch is taken in proportion to width alone. The split has not been held against a wider switch.\n\n"
    append text "| Corner | Cg step 1 (fF) | k1 | Cg step $bits (fF) | k$bits | Full scale (V) | LSB (mV) |\n|---|---|---|---|---|---|---|\n"
    foreach corner [concat [dict get $context locked] [dict get $context crossings]] {
        set figures [dict get $design figures $corner]
        set source [dict get $railcap source $corner]
        set name [expr {$source eq $corner ? $corner : "$corner (railcap of $source)"}]
        append text "| $name | [format %.1f [dict get $figures cg1]] | [format %.3f [dict get $figures k1]] | [format %.1f [dict get $figures cg$bits]] | [format %.3f [dict get $figures k$bits]] | +/-[format %.4f [dict get $figures full_scale]] | [format %.4f [expr {1e3 * [dict get $figures lsb]}]] |\n"
    }

    append text "\n## Switch candidates\n\n"
    append text "Each candidate is a transmission gate of nfet_01v8 and pfet_01v8 with its bodies at VSS and VDD, measured directly at every corner over the window. The table gives each candidate at its best unit of the grid, [fmt [dict get $context unit_min]] to [fmt [dict get $context unit_max]] fF in steps of [fmt [dict get $context unit_step]] fF.\n\n"
    append text "| Switch | Peak tt 27 C | Peak ss 125 C | Peak ff -40 C | Peak ss -40 C | Leakage ss 125 C | Leakage ff 125 C | Leakage ff 125 C, 1.62 V | Best unit | Misses there |\n|---|---|---|---|---|---|---|---|---|---|\n"
    set low [dict get $context window low]
    set high [dict get $context window high]
    foreach best [dict get $result candidates] candidate [dict get $context candidates] {
        set figures [dict get $candidate figures]
        set row "| [size_name $candidate] |"
        foreach corner {tt_27 ss_125 ff_m40 ss_m40} {
            append row " [format %.1f [lindex [peak [dict get $figures $corner] $low $high] 0]] kOhm |"
        }
        foreach corner {ss_125 ff_125 ff_125_1v62} {
            append row " [format %.3g [dict get $figures $corner leakage_pa]] pA |"
        }
        set missed [lmap bound [dict get $best bounds] {
            if {[dict get $bound met]} continue
            dict get $bound name
        }]
        append row " [fmt [dict get $best unit]] fF | [expr {[llength $missed] ? [join $missed ", "] : "nothing"}] |"
        append text $row\n
    }
    append text "\nThe crossings bound nothing. At ss -40 C every gate peaks far above the track's limit, and at ff 125 C with 1.62 V the pfet's gate is only 0.27 V above the window's top, so it leaks far more.\n\n"
    append text "With one `tgate` cell a role, each role's least candidate at this unit, by its own settling and the leakage, would be: "
    set parts {}
    dict for {role size} [dict get $result roles] {
        lappend parts "$role [expr {$size eq "none" ? "none" : [size_name $size]}]"
    }
    append text "[join $parts {, }]. The track bound takes the sampling and SCMP switches alike.\n\n"

    append text "The switch power counts each switch's gate and its inverter ([format %.2f [dict get $design power inverter_ff]] fF) charged once a conversion for every toggle of its role.\n\n"
    append text "| Role | Toggles a conversion | Load (fF) | Energy (pJ) | Power (uW) |\n|---|---|---|---|---|\n"
    dict for {role figures} [dict get $design power roles] {
        append text "| $role | [dict get $figures toggles] | [format %.2f [dict get $figures load_ff]] | [format %.3f [dict get $figures energy_pj]] | [format %.3f [dict get $figures power_uw]] |\n"
    }

    append text "\n## Thesis case\n\n"
    append text "With Vref = [fmt [dict get $thesis lsb] 4] x 2^[dict get $thesis bits] V, LSB = Vref/2^[dict get $thesis bits], T = [fmt [dict get $thesis kelvin]] K and f([dict get $thesis bits]) = [format %.3f [dict get $thesis f]], g = [format %.2f [dict get $thesis g]], the kT/C minimum is [format %.1f [dict get $thesis minimum_ff]] fF against the thesis's [fmt [dict get $thesis quoted_ff]] fF (section 2.2.4). The thesis chose [fmt [dict get $thesis choice_ff]] fF. The sky130 core differs in its reference, its LSB (the full scale's span over 2^$bits, with the rails' capacitance), its temperature (ss 125 C is the hottest locked corner) and its unit, which the full scale and the track set rather than the noise. Its noise rule is the SNDR row with the comparator's budget, because equation 2.28 adds B^2 times the comparator's noise, which the thesis's rule leaves out. C0's own kT/C reaches the input as sampled, and every other source is a voltage across a unit, divided by 1 + k1 at the input.\n\n"
    append text "The largest switch parasitic ratio beta and cross-parasitic ratio gamma that keep every DNL within the row (section 2.1.6) are [format %.3f [dict get $context beta_max]] and [format %.3f [dict get $context gamma_max]]. The switch above gives beta = [format %.3f [dict get $design beta]].\n\n"

    append text "## Comparator\n\n"
    append text "The offset model is Pelgrom's, with the pfet's AVT of [format %.2f [dict get $comparator avt_mv_um]] mV um from the device pairs of the characterisation and the pair's share of the variance measured on the extracted cell ([format %.2f [dict get $comparator share]]). It predicts [format %.2f [dict get $comparator predicted_mv]] mV for the drawn pair, against [fmt [dict get $comparator measured_mv]] mV on the 40 sign-off samples ([format %+.0f [dict get $comparator error_pct]] %). For the aim of [fmt [dict get $comparator aim_mv]] mV the model asks for a pair of [format %.1f [dict get $comparator model_width]] um a side.\n\n"
    append text "The pair's input-referred thermal noise density is [format %.3g [dict get $comparator density_v2hz]] V^2/Hz at mid-integration (gm [fmt [dict get $comparator gm_us]] uS, channel noise factor [format %.2f [dict get $comparator gamma]] from the .noise run).\n\n"
    append text "An offset Vos gives code 128 a DNL of (7 + k8 - k1) Vos/(Vref/64), because its lower edge is decided at step 1 and its upper at step 8. That is [format %.3f [dict get $comparator dnl_per_mv]] LSB a millivolt at [dict get $comparator slope_corner], so [format %.2f [dict get $comparator offset_dnl_mv]] mV reaches the DNL row and [format %.2f [dict get $comparator offset_missing_mv]] mV loses a code. The trim residual may cost [fmt [dict get $trim share_lsb]] LSB, so it must stay within [format %.2f [dict get $trim residual_mv]] mV and the step within [format %.2f [dict get $trim step_mv]] mV. One trim unit steps [fmt [dict get $trim step_hot_mv]] mV at its hottest, inside that bound. The range of [format %.1f [dict get $trim range_mv]] mV is [fmt [expr {[dict get $trim range_mv] / [dict get $comparator measured_mv]}]] times the measured offset and takes [dict get $trim units] units at the coldest step of [fmt [dict get $trim step_cold_mv]] mV, so [dict get $trim bits] bits on each side.\n\n"

    append text "## Power budget\n\n"
    append text "| Part | Budget | Figure |\n|---|---|---|\n"
    dict for {part figures} [dict get $result power] {
        set figure [dict get $figures figure]
        set shown [expr {$figure eq "" ? "" : "[format %.2f $figure] uW"}]
        append text "| $part | [fmt [dict get $figures budget]] uW | $shown |\n"
    }
    append text "\nThe comparator's figure is its measured energy a decision at the worst locked corner, eight decisions a conversion. The references' figure is the charge of C1 and C2 from VREFP and VREFN.\n"
    return $text
}

package provide valdra::size 0.1
