# Comparator noise bench

package require Tcl 8.6
package require valdra::options
package require valdra::comparator
package require valdra::probit
package require valdra::noise_sources
package require valdra::characterise
package require valdra::noise_model

namespace eval valdra::noise {
    # Input levels about the trip point, in predicted sigmas, so that they
    # span +/-1.5 sigma, near where each decision tells most about sigma
    variable levels {-1.5 -1.0 -0.5 0.0 0.5 1.0 1.5}

    # Time from a cycle's start to its level step, in s
    variable tlevel 1e-9

    # Longest hold of the sources against the integration time
    variable step_share 0.1

    variable row_mv 1.0
    variable budget_mv 0.6
    variable agreement_pct 30.0
    variable kelvin 273.15
}

proc valdra::noise::fail {message} {
    valdra::fail $message
}

proc valdra::noise::main {arguments} {
    set defaults [dict create --deck benches/noise.sp --model-deck benches/noise_model.sp \
        --process design/process.tcl --cell comparator --sources sized --decisions "" --expected-mv ""]
    set options [valdra::noise_model::signoff_options $defaults $arguments]
    set decisions [dict get $options --decisions]
    if {![string is entier -strict $decisions] || $decisions < 70} {
        fail "--decisions '$decisions' must be a count of at least 70"
    }
    set sources [dict get $options --sources]
    if {$sources ni {sized none}} {
        fail "--sources '$sources' must be sized or none"
    }

    set result [measure $options]
    report $result
}

# Read a number with a SPICE scale suffix
proc valdra::noise::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        fail "'$text' is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    expr {$mantissa * $scale}
}

# Value of a parameter from the deck's .param lines
proc valdra::noise::parameter {deck name} {
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]
                && [regexp -nocase "(?:^|\\s)$name=(\\S+)" $line -> value]} {
            return [spice_number $value]
        }
    }
    fail "the deck sets no parameter $name"
}

# Drop the deck's own copy of a cell and its .end line
proc valdra::noise::strip_cell {deck cell} {
    set kept {}
    set inside 0
    set found 0
    foreach line [split $deck \n] {
        if {!$inside && [regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside} {
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set inside 0
            }
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend kept $line
    }
    if {$inside} {
        fail "the deck's copy of $cell has no .ends"
    }
    join $kept \n
}

# Put cards into a cell of a netlist, before its .ends
proc valdra::noise::insert_cards {netlist cell cards} {
    set lines [split $netlist \n]
    set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        fail "the netlist has no subcircuit $cell"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\s*\.ends}]
    if {$end < 0} {
        fail "the subcircuit $cell has no .ends"
    }
    join [linsert $lines $end {*}$cards] \n
}

# Source of the levels: the warm-up cycle at the trip point, then the
# levels in turn, each stepped while the rails track
proc valdra::noise::level_source {offsets decisions period} {
    variable tlevel
    set text "* Input levels of the noise bench, written by tclsh bin/valdra noise\n"
    append text ".param cycles=$decisions\n.csparam cycles={cycles}\n"
    append text "vlevel level 0 pwl(0 0"
    set previous 0.0
    set count [llength $offsets]
    for {set cycle 1} {$cycle <= $decisions} {incr cycle} {
        set value [lindex $offsets [expr {($cycle - 1) % $count}]]
        set start [expr {1e9 * ($cycle * $period + $tlevel)}]
        append text [format "\n+ %.6fn %.9g %.6fn %.9g" $start $previous [expr {$start + 0.01}] $value]
        set previous $value
    }
    append text ")\n"
}

# Noise current source across each device of the pair and the latch, from
# its gm at the integration-phase bias. Every device takes the input nfet's
# gamma at the run's corner, the only one characterised, which is rough for
# the latch pfets but matters little because the latch carries almost no
# current at that bias.
proc valdra::noise::device_sources {devices gamma temperature step} {
    set roles $valdra::noise_model::roles
    set cards {}
    set silent {}
    foreach device $devices {
        if {[dict get $device role] ni $roles} {
            continue
        }
        set name [dict get $device name]
        set gm [dict get $device gm]
        if {![string is double -strict $gm]} {
            fail "device $name has gm '$gm'"
        }

        # A device that carries no current at the static bias has no channel noise
        if {$gm <= 0} {
            if {[dict get $device role] in {pair_p pair_m}} {
                fail "input pair device $name has gm $gm at the static bias"
            }
            lappend silent [list $name [dict get $device role] $gm]
            continue
        }
        set sigma [valdra::noise_sources::device_sigma $gm $gamma $temperature $step]
        set label [string map {. _ / _ # _ : _} [string tolower $name]]
        lappend cards [format "inoise_%s %s %s dc 0 trrandom(2 {tsnoise} 0 {noise*%.6e} 0)" \
            $label [dict get $device drain] [dict get $device source] $sigma]
    }
    list $cards $silent
}

# Pair transconductance of one side, the sum over its fingers
proc valdra::noise::side_gm {devices role} {
    set sum 0.0
    foreach device $devices {
        if {[dict get $device role] eq $role} {
            set sum [expr {$sum + [dict get $device gm]}]
        }
    }
    return $sum
}

proc valdra::noise::measure {options} {
    variable levels
    variable step_share
    variable kelvin
    set work [dict get $options --work]
    set cell [dict get $options --cell]
    set header [file normalize [dict get $options --header]]
    set netlist [dict get $options --netlist]
    set decisions [dict get $options --decisions]
    set temperature [expr {[valdra::noise_model::header_temperature $header] + $kelvin}]

    set path [dict get $options --deck]
    if {![file isfile $path]} {
        fail "$path: no such deck"
    }
    set channel [open $path r]
    set deck [read $channel]
    close $channel
    set period [parameter $deck tperiod]
    set tclock [parameter $deck tclock]
    set grid [parameter $deck tgrid]
    set step [parameter $deck tsnoise]
    if {![file isfile $netlist]} {
        fail "$netlist: no such netlist"
    }
    set channel [open $netlist r]
    set cells [read $channel]
    close $channel
    file mkdir $work

    set result [dict create temperature $temperature decisions $decisions step $step]
    if {[dict get $options --sources] eq "sized"} {
        # Pick the corner's gamma before any run
        set gamma [valdra::noise_model::run_gamma [dict get $options --process]]

        # Bias of each device at mid-integration
        set model [valdra::noise_model::measure [dict get $options --model-deck] $netlist $cell $header \
            [file join $work model]]
        set bias [dict get $model bias]
        set devices [dict get $model devices]

        # The integration phase is taken as twice the time from the clock
        # edge to mid-integration, so that the static bias lies at its middle
        set integration [expr {2.0 * ([dict get $bias time] - [dict get $bias edge])}]
        if {$step > $step_share * $integration} {
            fail [format "the sources' hold of %.3g s is longer than a tenth of the %.3g s integration" \
                $step $integration]
        }
        lassign [device_sources $devices $gamma $temperature $step] cards silent
        foreach entry $silent {
            lassign $entry name role gm
            puts "no source across $name ($role), whose gm is $gm S at the static bias"
        }
        puts "[llength $cards] noise sources held for [format %.3g $step] s"
        set cells [insert_cards $cells $cell $cards]

        # Model of the pair's noise over the integration phase
        set gm [expr {([side_gm $devices pair_p] + [side_gm $devices pair_m]) / 2.0}]
        set density [valdra::comparator::noise_density $gm $gamma $temperature]
        set predicted [valdra::comparator::noise_rms $density $integration]
        dict set result model [dict create gm $gm gamma $gamma density $density integration $integration \
            rms $predicted sources [llength $cards]]
        set expected $predicted
    } else {
        set expected [expr {1e-3 * [valdra::comparator::real --expected-mv [dict get $options --expected-mv]]}]
    }

    # Assemble the deck
    set offsets [lmap level $levels {expr {$level * $expected}}]
    set body [strip_cell $deck $cell]
    set include [lsearch -regexp -nocase [split $body \n] {^\s*\.include\s+levels\.spice\s*$}]
    if {$include < 0} {
        fail "$path has no line .include levels.spice"
    }
    set body [join [lreplace [split $body \n] $include $include [level_source $offsets $decisions $period]] \n]
    set lines [split $body \n]
    set text [lindex $lines 0]\n
    append text ".include \"$header\"\n"
    set cellpath [file join $work cells_noise.spice]
    set channel [open $cellpath w]
    puts -nonewline $channel $cells
    close $channel
    append text ".include \"[file normalize $cellpath]\"\n"
    append text [join [lrange $lines 1 end] \n]
    append text "\n.end\n"

    # Trip search, then every decision with the sources on
    set started [clock milliseconds]
    set runs [valdra::characterise::simulate ngspice $work [dict create noise $text] 1]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set run [dict get $runs noise]
    set trip [expr {1e-6 * [valdra::characterise::scalar $run trip_uv]}]
    set table [read_decisions [file join $work noise decisions.txt]]

    # Judge the outputs against the corner's supply where signoff gives it
    if {[info exists ::env(SIGNOFF_VDD)]} {
        dict set table supply [valdra::comparator::real SIGNOFF_VDD $::env(SIGNOFF_VDD)]
    }
    lassign [count $table $offsets $decisions $period $tclock $grid] highs totals

    set fit [valdra::probit::fit $offsets $highs $totals]
    dict set result trip $trip
    dict set result offsets $offsets
    dict set result highs $highs
    dict set result totals $totals
    dict set result fit $fit
    dict set result seconds $seconds
    return $result
}

# Read the linearized outputs that the deck writes
proc valdra::noise::read_decisions {path} {
    if {![file isfile $path]} {
        fail "$path: the deck wrote no decisions"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set times {}
    set plus {}
    set minus {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path: line '$line' does not hold a time and two outputs"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path: line '$line' holds '$field', not a number"
            }
        }
        lassign $fields time outp outm
        lappend times $time
        lappend plus $outp
        lappend minus $outm
    }
    if {[llength $times] < 2} {
        fail "$path: holds no decisions"
    }
    set supply [expr {max([tcl::mathfunc::max {*}$plus], [tcl::mathfunc::max {*}$minus])}]
    dict create times $times outp $plus outm $minus supply $supply
}

# Count high decisions at each level. Every cycle must start from a full
# reset, with both outputs high before the clock edge, and end decided.
proc valdra::noise::count {table offsets decisions period tclock grid} {
    set times [dict get $table times]
    set plus [dict get $table outp]
    set minus [dict get $table outm]
    set supply [dict get $table supply]
    set levels [llength $offsets]
    set highs [lrepeat $levels 0]
    set totals [lrepeat $levels 0]
    set per_cycle [expr {round($period / $grid)}]
    if {abs($per_cycle * $grid - $period) > 1e-3 * $grid} {
        fail "the period $period s is no whole number of $grid s grid steps"
    }
    set before [expr {round(($tclock - 0.5e-9) / $grid)}]
    for {set cycle 0} {$cycle <= $decisions} {incr cycle} {
        set reset [expr {$cycle * $per_cycle + $before}]
        set decided [expr {($cycle + 1) * $per_cycle}]
        if {$decided >= [llength $times]} {
            fail "the run ended at [lindex $times end] s, before the decision of cycle $cycle"
        }
        if {abs([lindex $times $decided] - ($cycle + 1) * $period) > 1e-3 * $grid} {
            fail "the grid point [lindex $times $decided] s is not the end of cycle $cycle"
        }
        if {[lindex $plus $reset] < 0.9 * $supply || [lindex $minus $reset] < 0.9 * $supply} {
            fail "cycle $cycle did not start from reset: outputs [lindex $plus $reset] and [lindex $minus $reset] V"
        }
        set swing [expr {[lindex $plus $decided] - [lindex $minus $decided]}]
        if {abs($swing) < $supply / 2.0} {
            fail "the comparator did not decide in cycle $cycle (outputs differ by $swing V)"
        }

        # The first cycle is the trip search's own and is not counted
        if {$cycle == 0} {
            continue
        }
        set level [expr {($cycle - 1) % $levels}]
        lset totals $level [expr {[lindex $totals $level] + 1}]
        if {$swing > 0} {
            lset highs $level [expr {[lindex $highs $level] + 1}]
        }
    }
    list $highs $totals
}

proc valdra::noise::report {result} {
    variable row_mv
    variable budget_mv
    variable agreement_pct
    variable kelvin
    set fit [dict get $result fit]
    set sigma [expr {1e3 * [dict get $fit sigma]}]
    set scatter [expr {1e3 * [dict get $fit scatter]}]
    set decisions [dict get $result decisions]

    puts "level (mV)  high  decisions"
    foreach offset [dict get $result offsets] high [dict get $result highs] total [dict get $result totals] {
        puts [format "%10.4f  %4d  %9d" [expr {1e3 * ([dict get $result trip] + $offset)}] $high $total]
    }
    puts [format "%d decisions in %.1f s with the trip search, %.0f ms a decision" \
        $decisions [dict get $result seconds] [expr {1e3 * [dict get $result seconds] / $decisions}]]

    set figures [list vn_rms_mv $sigma vn_scatter_mv $scatter \
        trip_mv [expr {1e3 * [dict get $result trip]}] \
        mu_mv [expr {1e3 * ([dict get $result trip] + [dict get $fit mu])}] \
        decisions $decisions]
    if {[dict exists $result model]} {
        set model [dict get $result model]
        set predicted [expr {1e3 * [dict get $model rms]}]
        set gap [expr {100.0 * ($predicted - $sigma) / $sigma}]
        lappend figures model_mv $predicted model_error_pct [expr {abs($gap)}] \
            integration_ns [expr {1e9 * [dict get $model integration]}] \
            pair_gm_ms [expr {1e3 * [dict get $model gm]}]
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }

    # Notes beside the figures
    if {$sigma > $budget_mv && $sigma <= $row_mv} {
        puts [format "note: %.3f mV passes the %.1f mV row but is short of the %.1f mV budget of the SNDR row\
            (budgeted at ss 125 C, here at %.0f C)" $sigma $row_mv $budget_mv \
            [expr {[dict get $result temperature] - $kelvin}]]
    }
    if {[dict exists $result model] && abs($gap) > $agreement_pct} {
        puts [format "note: the model predicts %.4f mV and the bench reads %.4f mV, %+.0f %%,\
            outside the %.0f %% agreement" $predicted $sigma $gap $agreement_pct]
    }
    flush stdout
}

package provide valdra::noise 0.1
