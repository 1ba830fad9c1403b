# Sizing tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::size
set cases tests/cases
set work build/tests/size
file delete -force $work
file mkdir $work

proc valdra {args} {
    global work
    set errors [file join $work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] bin/valdra {*}$args 2> $errors} output options]} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : -1}]
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $code $output $message]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set process [valdra::size::read_dict $cases/process_small.tcl process]
set targets [valdra::size::read_dict design/targets.tcl targets]
set corners [dict get $process corners]
set locked {tt_27 ss_125 ff_m40}
set crossings {ss_m40 ff_125}
set lsb [expr {3.6 / 256}]

# Size one sampling role with the low phase and the conversion period that
# give the wanted resistance limit and leakage ceiling, with a 100 fF unit
proc size_sampling {limit_kohm ceiling_pa {candidates ""}} {
    global targets process corners locked crossings lsb
    set chosen $targets
    dict set chosen switches roles [dict create sampling {low 0.0 high 1.8}]
    set load [expr {2 * (100e-15 + 25e-15)}]
    set needed [expr {log(1.8 / 0.7e-3)}]
    set low_phase [expr {1e3 * $limit_kohm * $needed * $load}]
    set period [expr {0.1 * $lsb * 100e-15 / 4 / (1e-12 * $ceiling_pa)}]
    set sizing $process
    if {$candidates ne ""} {
        dict set sizing switches $candidates
    }
    valdra::size::size_switches $chosen $sizing $corners $locked $crossings 100 $lsb $period $low_phase
}

# Peak on-resistance

test size-1.1 {the peak is found at either end of the band} -body {
    list [valdra::size::peak {volts {0 0.5 1.0} kohm {5 1 3}} 0 1.0] \
        [valdra::size::peak {volts {0 0.5 1.0} kohm {3 1 5}} 0 1.0]
} -result {{5 0} {5 1.0}}

test size-1.2 {points outside the band do not count} -body {
    valdra::size::peak {volts {0 0.5 1.0 1.5} kohm {9 1 3 9}} 0.5 1.0
} -result {3 1.0}

test size-1.3 {a garbled resistance fails} -body {
    valdra::size::peak {volts {0 0.5} kohm {1 x}} 0 1.0
} -returnCodes error -match glob -result {*not a number*}

test size-1.4 {a band with no points fails} -body {
    valdra::size::peak {volts {0 0.5} kohm {1 2}} 0.6 0.9
} -returnCodes error -match glob -result {*no on-resistance between*}

# Switch roles between settling and leakage

test size-2.1 {the small gate is taken when it settles} -body {
    dict get [size_sampling 10.5 50] sampling wn
} -result 0.42

test size-2.2 {the wide gate is taken when only it settles} -body {
    dict get [size_sampling 9.5 50] sampling wn
} -result 1.68

test size-2.3 {the smallest gate wins whatever the candidates' order} -body {
    set reversed {}
    foreach {candidate figures} [lreverse [dict get $process switches]] {
        lappend reversed $figures $candidate
    }
    dict get [size_sampling 10.5 50 $reversed] sampling wn
} -result 0.42

test size-2.4 {a role whose settling needs more width than its leakage allows is refused} -body {
    set role [dict get [size_sampling 9.5 39] sampling]
    list [dict get $role fits] [string match {no switch size fits role sampling: settling needs at most 9.5 kOhm at every locked corner, but the lowest peak within the leakage ceiling of 39 pA is 10.0 kOhm at tt_27*} [dict get $role message]]
} -result {0 1}

test size-2.5 {a case just inside both limits is accepted} -body {
    set role [dict get [size_sampling 3.05 40.5] sampling]
    list [dict get $role wn] [dict get $role leakage_pa]
} -result {1.68 40}

test size-2.6 {every candidate over the leakage ceiling is refused} -body {
    set role [dict get [size_sampling 50 9] sampling]
    list [dict get $role fits] [string match {*every candidate leaks more than the ceiling of 9 pA, the least 10 pA at ss_125*} [dict get $role message]]
} -result {0 1}

test size-2.8 {a refused role keeps its nearest candidate with fits 0, and the MIM halves are written} -body {
    set result [dict create comparator_roles {pair {w 44.0 l 0.15}} comparator {trim {bits 5}} \
        unit {ff 100 half {w 4.9 l 4.9 ff 50.96}} \
        switches [dict create sampling [dict get [size_sampling 9.5 39] sampling] \
            rail [dict get [size_sampling 10.5 50] sampling]]]
    set text [valdra::size::sizes_text $result {}]
    list [regexp {sampling +\{wn [0-9.]+ wp [0-9.]+ l [0-9.]+ fits 0\}} $text] \
        [regexp {rail +\{wn 0.42 wp 0.84 l 0.3 fits 1\}} $text] \
        [regexp {unit_half +\{w 4.9 l 4.9\}} $text] [regexp {inverter +\{wn 0.42 wp 0.84 l 0.15\}} $text]
} -result {1 1 1 1}

test size-2.7 {a crossing that misses is reported and bounds nothing} -body {
    set role [dict get [size_sampling 10.5 50] sampling]
    list [dict get $role peaks ss_m40 kohm] [dict get $role peaks ss_m40 met] [dict get $role peaks tt_27 met]
} -result {40 0 1}

# Hand checks of the switch power and the full scale

test size-3.1 {the gate and inverter load of a switch, by hand} -body {
    set switches [dict create sampling [dict create cgg_n_ff [valdra::size::gate_ff [dict get $process capacitance] nfet 0.42 0.3] \
        cgg_p_ff [valdra::size::gate_ff [dict get $process capacitance] pfet 0.84 0.3]]]
    set saved $valdra::size::toggles
    set valdra::size::toggles {sampling 2}
    try {
        set energy [valdra::size::switch_energy $process $switches 1.8 480e-9]
    } finally {
        set valdra::size::toggles $saved
    }
    # gates 8 x 0.42 x 0.3 + 0.5 x 0.42 and 8 x 0.84 x 0.3 + 0.5 x 0.84, the
    # inverter's gates at 0.15 um and its junctions of 1 fF/um
    set load [expr {1.218 + 2.436 + 0.714 + 1.428 + 1.26}]
    list [near [dict get $energy roles sampling load_ff] $load 1e-9] \
        [near [dict get $energy total_uw] [expr {2 * $load * 1e-15 * 1.8 * 1.8 / 480e-9 * 1e6}] 1e-9]
} -result {1 1}

test size-3.2 {the rail capacitance and full scale, by hand} -body {
    set switches [dict create rail {wn 0.42 wp 0.84 l 0.3}]
    set rail [valdra::size::rail_capacitance $targets $process $switches]
    # fourteen junctions and half overlaps, and the 1.5 um MIM
    set expected [expr {25 + 14 * (0.42 + 0.84 + 0.5 * 0.5 * (0.42 + 0.84)) + 2.0 * 2.25 + 0.2 * 6}]
    near [dict get $rail total_ff] $expected 1e-9
} -result 1

# The command

test size-4.1 {valdra size writes the sizes and the note, and prints the thesis case} -body {
    lassign [valdra size --process $cases/process_small.tcl --sizes $work/sizes.tcl --doc $work/sizing.md] \
        code output message
    set sizes [valdra::size::read_dict $work/sizes.tcl sizes]
    list $code [regexp {kT/C minimum 60\.9 fF} $output] [dict exists $sizes comparator pair] \
        [dict exists $sizes dac unit_cap_ff] [string match "<!-- Written by tclsh bin/valdra size*" [slurp $work/sizing.md]]
} -result {0 1 1 1 1}

test size-4.2 {the sizes keep the comparator roles of the targets} -body {
    set sizes [valdra::size::read_dict $work/sizes.tcl sizes]
    dict get $sizes comparator pair
} -result {w 44.0 l 0.15 segments 4 fingers 2}

foreach {name arguments pattern} [list \
        missing [list --process $cases/process_absent.tcl] {*process_absent.tcl: no such file*} \
        garbled [list --process $cases/process_garbled.tcl] {*does not parse*} \
        limits [list --process $cases/process_small.tcl --limits $cases/limits_absent.toml] {*no such limits file*} \
        option [list --colour red] {*unknown option --colour*}] {
    test size-5.$name "valdra size fails on a $name input and writes nothing" -body {
        file delete -force $work/$name
        lassign [valdra size {*}$arguments --sizes $work/$name/sizes.tcl --doc $work/$name/sizing.md] \
            code output message
        list $code [string match $pattern $message] [file exists $work/$name]
    } -result {1 1 0}
}

# The offset model against the offset bench

test size-6.1 {the Pelgrom model with the characterised AVT is within 30 % of the measured offset} -body {
    set committed [valdra::size::read_dict design/process.tcl process]
    set limits [valdra::size::read_limits signoff/prs_core.limits.toml]
    set figures [valdra::size::comparator_figures $targets $committed $limits 8 3.6 0.9]
    puts "  predicted [format %.2f [dict get $figures predicted_mv]] mV, measured [dict get $figures measured_mv] mV"
    expr {abs([dict get $figures error_pct]) <= 30}
} -result 1

cleanupTests
