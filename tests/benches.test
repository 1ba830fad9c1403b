# Offset, decision and kickback benches

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases
set work build/tests/benches
file delete -force $work
file mkdir $work

# Write a stand-in comparator with its parameters set
proc standin {name args} {
    global cases work
    set values [dict merge {
        standin_offset 0 standin_delay_pos 2n standin_delay_neg 2n
        standin_kick_high 0 standin_kick_low 0 standin_charge 0 standin_window 30n
        standin_start 1
    } $args]
    set line .param
    dict for {parameter value} $values {
        append line " $parameter=$value"
    }
    set channel [open $cases/comparator_standin.spice]
    set text [read $channel]
    close $channel
    if {![regsub -line {^\.param standin_offset=.*$} $text $line text]} {
        error "the stand-in has no parameter line"
    }
    file mkdir $work/$name
    set path $work/$name/comparator.spice
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run benches through signoff sim at tt 27 C and return the exit code and
# the figures of values.csv, by row
proc simulate {name netlist benches args} {
    global cases work
    set out $work/$name/out
    if {"--samples" ni $args} {
        lappend args --samples 0
    }
    puts "  $name: [join $benches {, }] on $netlist $args"
    set code 0
    if {[catch {exec signoff sim $cases/benches.toml {*}$benches --schematic --corner tt_27 \
            --out $out -D comparator=$netlist {*}$args >& $work/$name.txt} message details]} {
        set reason [dict get $details -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "signoff sim did not run: $message"
        }
        set code [lindex $reason 2]
    }
    set figures {}
    set values $out/spec/values.csv
    if {[file exists $values]} {
        set channel [open $values]
        gets $channel
        while {[gets $channel line] >= 0} {
            lassign [split $line ,] row where value
            dict lappend figures $row $value
        }
        close $channel
    }
    puts "  $name: exit $code, $figures"
    return [list $code $figures]
}

proc figure {result name} {
    lassign $result code figures
    if {$code != 0 || ![dict exists $figures $name]} {
        error "no $name (exit $code, figures $figures)"
    }
    return [lindex [dict get $figures $name] 0]
}

proc no_figure {result name} {
    lassign $result code figures
    expr {$code != 0 && ![dict exists $figures $name]}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The bisection's last bracket is 60 mV / 4096 wide, and its midpoint is printed.
set resolution_mv 0.0075
set delay_tolerance_ns 0.02

# Charge q left half on each rail with opposite signs gives q / (cgnd + 2 cdiff)
# between them, which counts eight times at step 8 (cdiff eight units), in
# LSB of 6.25 mV.
set channel [open design/sizes.tcl]
eval [read $channel]
close $channel
set unit [expr {1e-15 * [dict get $sizes dac unit_cap_ff]}]
proc referred_lsb {charge} {
    global unit
    expr {8.0 * abs($charge) / (25e-15 + 2 * 8 * $unit) / 6.25e-3}
}

# Charge that leaves 1 % more than the 0.1 LSB limit
set limit_charge [expr {1.01 * 0.1 * 6.25e-3 * (25e-15 + 2 * 8 * $unit) / 8.0}]

test benches-1.1 {offset and decision of a stand-in, high decision slower} -body {
    set result [simulate slow_high [standin slow_high standin_offset 2.5m standin_delay_pos 3n \
        standin_delay_neg 2n] {offset decision}]
    list [near [figure $result vos] 2.5 $resolution_mv] \
        [near [figure $result trip] 2.5 $resolution_mv] \
        [near [figure $result tdec_pos] 3.0 $delay_tolerance_ns] \
        [near [figure $result tdec_neg] 2.0 $delay_tolerance_ns] \
        [near [figure $result tdec] 3.0 $delay_tolerance_ns]
} -result {1 1 1 1 1}

test benches-1.2 {negative offset of a stand-in, low decision slower} -body {
    set result [simulate slow_low [standin slow_low standin_offset -1.7m standin_delay_pos 2n \
        standin_delay_neg 3n] {offset decision}]
    list [near [figure $result vos] -1.7 $resolution_mv] \
        [near [figure $result tdec_pos] 2.0 $delay_tolerance_ns] \
        [near [figure $result tdec_neg] 3.0 $delay_tolerance_ns] \
        [near [figure $result tdec] 3.0 $delay_tolerance_ns]
} -result {1 1 1 1}

test benches-1.3 {offset and decision just past their limits} -body {
    set result [simulate past_limits [standin past_limits standin_offset 4.05m standin_delay_pos 10.1n \
        standin_delay_neg 3n] {offset decision}]
    list [expr {[figure $result vos] > 4.0}] [expr {[figure $result tdec] > 10.0}]
} -result {1 1}

# ngspice has ended a transient on its first point, before the clock edge,
# with the stop condition met. A stand-in whose outputs start at 0 V meets it
# there on every run, and each bench must run again without the stop and
# read the same figures as benches-1.3.

proc reruns {name bench} {
    global work
    set log [glob -nocomplain $work/$name/out/spec/$bench/tt_27/run.log]
    if {![llength $log]} {
        return 0
    }
    set channel [open [lindex $log 0]]
    set text [read $channel]
    close $channel
    regexp -all {run again without stopping} $text
}

test benches-1.4 {outputs low at the first time point: rerun without the stop} -body {
    set result [simulate start_low [standin start_low standin_offset 4.05m standin_delay_pos 10.1n \
        standin_delay_neg 3n standin_start 0 standin_kick_high 1f standin_kick_low -1f] \
        {offset decision kickback}]
    list [near [figure $result vos] 4.05 $resolution_mv] \
        [near [figure $result tdec] 10.1 $delay_tolerance_ns] \
        [near [figure $result residue] [referred_lsb 1e-15] 1e-4] \
        [expr {[reruns start_low offset] == 12}] [expr {[reruns start_low decision] == 14}] \
        [expr {[reruns start_low kickback] == 8}]
} -result {1 1 1 1 1 1}

# A decision near the trip point may take the converter's whole 30 ns
# evaluate phase, and is still timed

test benches-2.1 {a decision that takes most of the evaluate phase} -body {
    set result [simulate slow [standin slow standin_offset 1.3m standin_delay_pos 29n \
        standin_delay_neg 27n] {offset decision}]
    list [near [figure $result vos] 1.3 $resolution_mv] \
        [near [figure $result tdec_pos] 29.0 $delay_tolerance_ns] \
        [near [figure $result tdec] 29.0 $delay_tolerance_ns]
} -result {1 1 1}

test benches-2.2 {a decision later than the evaluate phase gives no figure} -body {
    set result [simulate too_slow [standin too_slow standin_delay_pos 31n standin_delay_neg 31n] \
        {offset decision kickback}]
    list [no_figure $result vos] [no_figure $result tdec] [no_figure $result residue]
} -result {1 1 1}

# Bad comparators and netlists

foreach {name netlist} [list \
        undecided $cases/comparator_undecided.spice \
        missing $cases/comparator_absent.spice \
        garbled $cases/comparator_garbled.spice] {
    test benches-3.$name "every bench of a $name comparator fails" -body {
        set result [simulate $name $netlist {offset decision kickback energy}]
        list [no_figure $result vos] [no_figure $result tdec] [no_figure $result residue] \
            [no_figure $result energy]
    } -result {1 1 1 1}
}

# Kickback

test benches-4.1 {kickback of a high decision larger} -body {
    set result [simulate kick_high [standin kick_high standin_offset 0.4m \
        standin_kick_high 2f standin_kick_low -1f] kickback]
    list [near [figure $result residue] [referred_lsb 2e-15] 1e-4] [figure $result cgnd]
} -result {1 25.0}

test benches-4.2 {kickback of a low decision larger} -body {
    set result [simulate kick_low [standin kick_low standin_offset -0.4m \
        standin_kick_high 1f standin_kick_low -2f] kickback]
    near [figure $result residue] [referred_lsb 2e-15] 1e-4
} -result 1

test benches-4.3 {kickback just past the limit} -body {
    set result [simulate kick_limit [standin kick_limit standin_kick_high $limit_charge \
        standin_kick_low $limit_charge] kickback]
    set residue [figure $result residue]
    expr {$residue > 0.1 && $residue < 0.102}
} -result 1

# Energy a decision, the supply times the charge of one evaluate and reset

test benches-4.4 {energy of a stand-in that draws a known charge} -body {
    set result [simulate energy [standin energy standin_offset 0.3m standin_charge 0.3p] energy]
    near [figure $result energy] [expr {1.8 * 0.3}] 1e-4
} -result 1

test benches-4.5 {energy just past the comparator's 0.48 pJ share} -body {
    set result [simulate energy_limit [standin energy_limit standin_charge 0.2672p] energy]
    expr {[figure $result energy] > 0.48}
} -result 1

# The schematic netlist of the transistor comparator

set comparator build/netlist/comparator.spice

test benches-5.1 {offset repeats under one seed and moves with another} -body {
    set first [simulate seed7 $comparator offset --samples 2 --seed 7]
    set again [simulate seed7_again $comparator offset --samples 2 --seed 7]
    set other [simulate seed8 $comparator offset --samples 2 --seed 8]
    set draws [lmap result [list $first $again $other] {
        lassign $result code figures
        dict get $figures vos_mismatch
    }]
    lassign $draws first again other
    list [llength $first] [expr {$first eq $again}] [expr {$first ne $other}]
} -result {2 1 1}

test benches-5.2 {decision, kickback and energy of the transistor comparator at tt} -body {
    set result [simulate transistor $comparator {decision kickback energy}]
    list [expr {[figure $result tdec] > 0 && [figure $result tdec] < 10}] \
        [expr {[figure $result residue] >= 0 && [figure $result residue] < 0.1}] \
        [expr {[figure $result energy] > 0.1 && [figure $result energy] < 2}]
} -result {1 1 1}

cleanupTests
