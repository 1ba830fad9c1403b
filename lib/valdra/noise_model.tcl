# Comparator noise at a static bias

package require Tcl 8.6
package require valdra::options
package require valdra::subcircuit
package require valdra::characterise
package require valdra::comparator

namespace eval valdra::noise_model {
    # Decision transient, times in s. The small differential input makes a
    # symmetric schematic decide, and barely moves the common mode.
    variable common 0.9
    variable step 1e-3
    variable tclock 2e-9
    variable tedge 0.2e-9
    variable window 30e-9
    variable tstep 5e-12
    variable cload 5e-15

    # Largest distance of the static pair current from the transient's, in %
    variable gap_limit 10.0

    variable kelvin 273.15
    variable probed comparator_probed

    # Devices whose gm the static bias reports, in this order
    variable roles {pair_p pair_m latch_pp latch_mp latch_pn latch_mn}
    variable columns {time supply clock xp xm outp outm current}
}

proc valdra::noise_model::fail {message} {
    valdra::fail $message
}

# Read a command's options, taking the netlist, header and run folder from
# signoff's environment where they are not given
proc valdra::noise_model::signoff_options {defaults arguments} {
    set variables {--netlist SIGNOFF_NETLIST --header SIGNOFF_HEADER --work SIGNOFF_DIR}
    foreach {option name} $variables {
        dict set defaults $option [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    }
    set options [valdra::options $defaults $arguments]
    foreach {option name} $variables {
        if {[dict get $options $option] eq ""} {
            fail "no $option given, and $name is not set"
        }
    }
    return $options
}

proc valdra::noise_model::main {arguments} {
    set options [signoff_options [dict create --deck benches/noise_model.sp --cell comparator \
        --process design/process.tcl] $arguments]

    # Pick the corner's gamma before any run
    set gamma [run_gamma [dict get $options --process]]

    set result [measure [dict get $options --deck] [dict get $options --netlist] [dict get $options --cell] \
        [dict get $options --header] [dict get $options --work]]
    dict set result static coefficient [coefficient $gamma]
    report $result
}

# Model's density at 1 S and 1 K (V^2 S / Hz K), which the run scales by T / gm
proc valdra::noise_model::coefficient {gamma} {
    valdra::comparator::noise_density 1.0 $gamma 1.0
}

# gamma of the corner that signoff gives the run, printed with its corner
proc valdra::noise_model::run_gamma {path} {
    set characterised [corner_gamma $path [signoff_corner]]
    puts [format "channel noise factor %.4g of corner %s in %s" [dict get $characterised gamma] \
        [dict get $characterised name] $path]
    flush stdout
    return [dict get $characterised gamma]
}

# Process, temperature and supply of the run, as signoff sets them
proc valdra::noise_model::signoff_corner {} {
    set corner [dict create]
    foreach {key name} {process SIGNOFF_PROCESS temp SIGNOFF_TEMP vdd SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set, so the corner's channel noise factor cannot be chosen"
        }
        dict set corner $key $::env($name)
    }
    valdra::comparator::real SIGNOFF_TEMP [dict get $corner temp] any
    valdra::comparator::real SIGNOFF_VDD [dict get $corner vdd]
    return $corner
}

# Name and gamma of the characterised corner with the run's process,
# temperature and supply. A run moved off its corner by signoff's at keeps
# the corner's name, so the name is not matched.
proc valdra::noise_model::corner_gamma {path corner} {
    set process [valdra::read_variable $path process "process file"]
    if {![valdra::is_dict $process] || ![dict exists $process corners]
            || ![valdra::is_dict [dict get $process corners]]} {
        fail "$path: process has no corners"
    }

    # Find the corner
    set match ""
    set known {}
    dict for {name record} [dict get $process corners] {
        foreach key {process temp vdd} {
            if {![valdra::is_dict $record] || ![dict exists $record $key]} {
                fail "$path: corner $name has no $key"
            }
        }
        foreach key {temp vdd} {
            if {![string is double -strict [dict get $record $key]]} {
                fail "$path: corner $name $key is '[dict get $record $key]', not a number"
            }
        }
        lappend known [format "%s (%s %g C %g V)" $name [dict get $record process] \
            [dict get $record temp] [dict get $record vdd]]
        if {$match eq "" && [dict get $record process] eq [dict get $corner process]
                && abs([dict get $record temp] - [dict get $corner temp]) < 1e-6
                && abs([dict get $record vdd] - [dict get $corner vdd]) < 1e-6} {
            set match $name
        }
    }
    if {$match eq ""} {
        fail [format "%s: no characterised corner is %s at %g C and %g V, so it has no channel noise factor\
            (corners: %s)" $path [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
            [join $known {, }]]
    }

    # Read its gamma
    if {![dict exists $process noise nfet corners]} {
        fail "$path: noise nfet has no corners, so it predates the noise runs at every corner"
    }
    set figures [dict get $process noise nfet corners]
    if {![valdra::is_dict $figures] || ![dict exists $figures $match]} {
        fail "$path: noise nfet has no figures for corner $match, which the run's corner matches"
    }
    set record [dict get $figures $match]
    if {![valdra::is_dict $record] || ![dict exists $record gamma]} {
        fail "$path: noise nfet corners $match is '$record', with no gamma"
    }
    set gamma [dict get $record gamma]
    if {![string is double -strict $gamma] || [string match -nocase *n* $gamma] || $gamma <= 0} {
        fail "$path: noise nfet corners $match gamma is '$gamma', not a positive number"
    }
    dict create name $match gamma $gamma
}

# Read the temperature that the header sets, in C
proc valdra::noise_model::header_temperature {header} {
    if {![file isfile $header]} {
        fail "$header: no such header"
    }
    set channel [open $header r]
    set text [read $channel]
    close $channel
    set temperatures [regexp -all -inline -line -nocase {^\s*\.temp\s+(\S+)\s*$} $text]
    if {![llength $temperatures]} {
        fail "$header: sets no .temp"
    }
    set temperature [lindex $temperatures end]
    if {![string is double -strict $temperature]} {
        fail "$header: .temp $temperature is not a number"
    }
    return $temperature
}

# Decks

# Decision transient of the probed comparator from reset, with ideal rails
proc valdra::noise_model::transient_deck {header probed} {
    variable common
    variable step
    variable tclock
    variable tedge
    variable window
    variable tstep
    variable cload
    set stop [expr {$tclock + $window}]
    set high [expr {$common + $step / 2}]
    set low [expr {$common - $step / 2}]
    return "* Comparator decision transient for the mid-integration bias
.include \"$header\"
$probed
.csparam supply={vdd}
vsupply vdd 0 {vdd}
vip vip 0 $high
vim vim 0 $low
vclock clkc 0 pulse(0 {vdd} $tclock $tedge $tedge 1 2)
xdut vdd 0 vip vim clkc outp outm [trims $probed] xp xm [probed_name $probed]
cloadp outp 0 $cload
cloadm outm 0 $cload

.control
set wr_singlescale
set wr_vecnames
let vstop = 0.2 * supply
stop when v(outp) < \$&vstop
stop when v(outm) < \$&vstop
tran $tstep $stop

* Rerun without the stop conditions a transient that ended before the
* clock edge, because ngspice has ended some on their first point
let reached = vecmax(time)
if reached le [expr {$tclock + $tedge / 2}]
  echo \"transient ended at \$&reached s, before the clock edge: run again without stopping\"
  destroy all
  delete all
  tran $tstep $stop
end
let pair_current = i(v.xdut.vtail_sense)
wrdata transient.txt v(vdd) v(clkc) v(xp) v(xm) v(outp) v(outm) pair_current
.endc
.end
"
}

# Name of a probed subcircuit's text
proc valdra::noise_model::probed_name {probed} {
    lindex [regexp -inline -nocase {^\.subckt\s+(\S+)} $probed] 1
}

# Zeros for the trim ports, which lie between the outputs and xp
proc valdra::noise_model::trims {probed} {
    set ports [lrange [regexp -all -inline {\S+} [lindex [split $probed \n] 0]] 2 end]
    join [lrepeat [expr {[llength $ports] - 9}] 0]
}

# Static bench deck with the integration nets held at xbias, which also
# prints the gm and drain current of each device of the pair and the latch
proc valdra::noise_model::static_deck {header probed bench xbias roles} {
    set text "* Comparator noise at a static bias\n.include \"$header\"\n$probed.param xbias=$xbias\n"
    append text $bench \n
    append text ".control\n"
    set index 0
    foreach role $::valdra::noise_model::roles {
        if {![dict exists $roles $role]} {
            continue
        }
        foreach device [dict get $roles $role] {
            incr index
            append text "let device_gm_$index = [valdra::subcircuit::inner xdut $device gm]\n"
            append text "let device_id_$index = [valdra::subcircuit::inner xdut $device id]\n"
            append text "print device_gm_$index device_id_$index\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Waveforms

# Read a wrdata table with one time column and a header line, refusing nan and inf
proc valdra::noise_model::read_table {path} {
    variable columns
    if {![file isfile $path]} {
        fail "$path: the transient wrote no table"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows [lrange $lines 1 end]
    if {[llength $rows] < 2} {
        fail "$path: the transient table holds [llength $rows] rows"
    }
    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    foreach row $rows {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $columns]} {
            fail "$path: row '$row' holds [llength $values] values, not [llength $columns]"
        }
        foreach name $columns value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                fail "$path: '$value' in column $name is not a finite number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# First time from index start on at which a column crosses level in the
# given direction (rise or fall), interpolated, with the index after it
proc valdra::noise_model::crossing {table name level direction {start 0}} {
    set times [dict get $table time]
    set values [dict get $table $name]
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    for {set index [expr {max($start, 1)}]} {$index < [llength $values]} {incr index} {
        set before [expr {$sign * ([lindex $values $index-1] - $level)}]
        set after [expr {$sign * ([lindex $values $index] - $level)}]
        if {$before < 0 && $after >= 0} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            return [list [expr {$t0 + ($t1 - $t0) * -$before / ($after - $before)}] $index]
        }
    }
    return {}
}

# A column's value at time t, linear between samples
proc valdra::noise_model::at {table name t} {
    set times [dict get $table time]
    set values [dict get $table $name]
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $t} {
            set t0 [lindex $times $index-1]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    fail "time $t lies beyond the transient"
}

# Mid-integration: the integration ends when the first output falls through
# half supply, and its midpoint is the time at which the mean of xp and xm,
# which start at VDD and fall, has fallen half of the way from its value at
# the clock edge to its value at that decision. Returns the clock edge, the
# decision and the midpoint (s), and xp, xm, their mean and the pair
# current there.
proc valdra::noise_model::mid_integration {table} {
    set half [expr {[lindex [dict get $table supply] 0] / 2.0}]
    if {$half <= 0} {
        fail "the transient's supply is [expr {2 * $half}] V"
    }

    # Find the clock edge
    set edge [crossing $table clock $half rise]
    if {![llength $edge]} {
        fail "the clock never rises through half supply in the transient"
    }
    lassign $edge edge start
    foreach output {outp outm} {
        if {[at $table $output $edge] < $half} {
            fail "$output is below half supply at the clock edge, so the comparator was not reset"
        }
    }

    # Find the first output to fall
    set decision {}
    foreach output {outp outm} {
        set fall [crossing $table $output $half fall $start]
        if {[llength $fall] && (![llength $decision] || [lindex $fall 0] < $decision)} {
            set decision [lindex $fall 0]
        }
    }
    if {![llength $decision]} {
        fail "no output fell through half supply, so the comparator did not decide in the transient"
    }

    # Find half the common-mode fall of the integration nets
    set means {}
    foreach xp [dict get $table xp] xm [dict get $table xm] {
        lappend means [expr {($xp + $xm) / 2.0}]
    }
    dict set table mean $means
    set end [at $table mean $decision]
    set begin [at $table mean $edge]
    if {$end >= $begin} {
        fail "the integration nets did not fall between the clock edge and the decision"
    }
    set level [expr {$begin - ($begin - $end) / 2.0}]
    set middle [crossing $table mean $level fall $start]
    if {![llength $middle] || [lindex $middle 0] > $decision} {
        fail "the integration nets never fall half their swing before the decision"
    }
    set time [lindex $middle 0]
    dict create edge $edge decision $decision time $time \
        xp [at $table xp $time] xm [at $table xm $time] mean $level current [at $table current $time]
}

# Measurement

# Run the transient and the static bench on the comparator cell of a
# netlist. Returns the bias, the static figures and the devices of the pair
# and the latch with their gm and drain current at the static bias.
proc valdra::noise_model::measure {deck netlist cell header work} {
    variable probed
    if {![file isfile $deck]} {
        fail "$deck: no such bench deck"
    }
    set channel [open $deck r]
    set bench [read $channel]
    close $channel
    set temperature [header_temperature $header]
    set header [file normalize $header]

    set subcircuit [valdra::subcircuit::read $netlist $cell]
    set text [valdra::subcircuit::probed $subcircuit $probed]
    set roles [valdra::subcircuit::comparator_roles $subcircuit tail]

    # Find mid-integration in the decision transient
    file mkdir $work
    set runs [valdra::characterise::simulate ngspice $work [dict create transient [transient_deck $header $text]] 1]
    set bias [mid_integration [read_table [file join $work transient transient.txt]]]
    puts [format "mid-integration %.3f ns after the clock edge, xp %.4f V and xm %.4f V" \
        [expr {1e9 * ([dict get $bias time] - [dict get $bias edge])}] [dict get $bias xp] [dict get $bias xm]]
    flush stdout

    # Hold both integration nets at their mean there
    set xbias [format %.6g [dict get $bias mean]]
    set runs [valdra::characterise::simulate ngspice $work \
        [dict create static [static_deck $header $text $bench $xbias $roles]] 1]
    set run [dict get $runs static]
    set figures [dict create temperature $temperature xbias $xbias]
    foreach name {pair_current transfer density} {
        dict set figures $name [valdra::characterise::scalar $run $name]
    }
    set devices {}
    set index 0
    foreach role $::valdra::noise_model::roles {
        if {![dict exists $roles $role]} {
            continue
        }
        foreach device [dict get $roles $role] {
            incr index
            dict set device role $role
            dict set device gm [valdra::characterise::scalar $run device_gm_$index]
            dict set device id [valdra::characterise::scalar $run device_id_$index]
            lappend devices $device
        }
    }
    dict create bias $bias static $figures devices $devices
}

# Figures of a measurement as a name and value list
proc valdra::noise_model::figures {result} {
    variable kelvin
    set bias [dict get $result bias]
    set static [dict get $result static]

    set transient [dict get $bias current]
    set current [dict get $static pair_current]
    if {$transient <= 0 || $current <= 0} {
        fail "the pair current is $transient A in the transient and $current A at the static bias, not above zero"
    }
    set gap [expr {100.0 * ($current - $transient) / $transient}]

    set gm [dict get $static transfer]
    set density [dict get $static density]
    set coefficient [dict get $static coefficient]
    foreach {name value} [list transconductance $gm density $density coefficient $coefficient] {
        if {$value <= 0} {
            fail "the static bench gives a $name of $value, not above zero"
        }
    }
    set model [expr {$coefficient * ([dict get $static temperature] + $kelvin) / $gm}]
    set error [expr {100.0 * ($model - $density) / $density}]

    set figures [list \
        xbias_v [dict get $static xbias] \
        mid_ns [expr {1e9 * ([dict get $bias time] - [dict get $bias edge])}] \
        decision_ns [expr {1e9 * ([dict get $bias decision] - [dict get $bias edge])}] \
        pair_current_transient_ua [expr {1e6 * $transient}] \
        pair_current_static_ua [expr {1e6 * $current}] \
        current_gap_pct $gap \
        gm_ms [expr {1e3 * $gm}] \
        noise_nv2hz [expr {1e18 * $density}] \
        model_nv2hz [expr {1e18 * $model}] \
        error_signed_pct $error \
        error_pct [expr {abs($error)}]]

    # Add the mean of the two sides' device gm, which the transfer should
    # equal, where the pair is made of kit transistors
    set sides {}
    foreach device [dict get $result devices] {
        set role [dict get $device role]
        if {$role in {pair_p pair_m}} {
            set sum [expr {[dict exists $sides $role] ? [dict get $sides $role] : 0.0}]
            dict set sides $role [expr {$sum + [dict get $device gm]}]
        }
    }
    if {[dict size $sides] == 2} {
        lappend figures gm_devices_ms [expr {1e3 * ([dict get $sides pair_p] + [dict get $sides pair_m]) / 2.0}]
    }
    return $figures
}

# Print the figures, then refuse a static bias that is not the transient's
proc valdra::noise_model::report {result} {
    variable gap_limit
    set figures [figures $result]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    if {[llength [dict get $result devices]]} {
        puts "device      role      gm (mS)   id (uA)"
    }
    foreach device [dict get $result devices] {
        puts [format "%-11s %-9s %8.4f %9.3f" [dict get $device name] [dict get $device role] \
            [expr {1e3 * [dict get $device gm]}] [expr {1e6 * abs([dict get $device id])}]]
    }
    flush stdout
    set gap [dict get $figures current_gap_pct]
    if {abs($gap) > $gap_limit} {
        fail [format "the static pair current is %.1f %% from the transient's, more than %g %%" $gap $gap_limit]
    }
}

package provide valdra::noise_model 0.1
