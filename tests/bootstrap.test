# Bootstrapped switch study benches

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases
set work build/tests/bootstrap
file delete -force $work
file mkdir $work

# Write the stand-in switch with its resistance set
proc standin {name ohm ohm_per_volt} {
    global cases work
    set channel [open $cases/bootstrap_standin.spice]
    set text [read $channel]
    close $channel
    set line ".param standin_ohm=$ohm standin_ohm_per_volt=$ohm_per_volt"
    if {![regsub -line {^\.param standin_ohm=.*$} $text $line text]} {
        error "the stand-in has no parameter line"
    }
    file mkdir $work/$name
    set path $work/$name/bootstrap_switch.spice
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the resistance bench through signoff sim at tt 27 C and return the exit
# code and the figures of values.csv, by row
proc simulate {name netlist} {
    global cases work
    set out $work/$name/out
    puts "  $name: resistance on $netlist"
    set code 0
    if {[catch {exec taskset -c 0,1 signoff sim $cases/bootstrap.toml resistance --schematic --corner tt_27 \
            --samples 0 --out $out -D bootstrap=$netlist >& $work/$name.txt} message details]} {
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
            dict set figures $row $value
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
    return [dict get $figures $name]
}

proc no_figure {result name} {
    lassign $result code figures
    expr {$code != 0 && ![dict exists $figures $name]}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The bench senses with 0.5 mV above the level at A
set sense 0.5e-3

test bootstrap-1.1 {peak of each band at its top, for a resistance rising with the voltage} -body {
    set result [simulate rising [standin rising 2k 1k]]
    list [near [figure $result boot_sampling] [expr {2.0 + 1.8 + $sense}] 0.001] \
        [near [figure $result boot_reference] [expr {2.0 + 1.35 + $sense}] 0.001] \
        [near [figure $result boot_sharing] [expr {2.0 + 1.125 + $sense}] 0.001]
} -result {1 1 1}

test bootstrap-1.2 {peak of each band at its bottom, for a resistance falling with the voltage} -body {
    set result [simulate falling [standin falling 4k -1k]]
    list [near [figure $result boot_sampling] [expr {4.0 - $sense}] 0.001] \
        [near [figure $result boot_reference] [expr {4.0 - 0.45 - $sense}] 0.001] \
        [near [figure $result boot_sharing] [expr {4.0 - 0.675 - $sense}] 0.001]
} -result {1 1 1}

test bootstrap-1.3 {a switch that drives current backwards fails the run} -body {
    no_figure [simulate backwards [standin backwards -2k 0]] boot_sampling
} -result 1

# The time constant of a 10 mV step into 1 pF is a second measurement of the
# resistance at 0.9 V, so a factor of 2 or a swapped sense shows. The
# switch's own capacitance at B adds under 1 %.
test bootstrap-2.1 {on-resistance against the time constant of a transient} -body {
    set result [simulate drawn study/bootstrap_switch.spice]
    set from_tau [expr {[figure $result boot_tau] * 1e-9 / 1e-12 / 1e3}]
    puts "  resistance at 0.9 V [figure $result boot_settle] kOhm, from the time constant $from_tau kOhm"
    list [near $from_tau [figure $result boot_settle] 0.05] \
        [expr {[figure $result boot_sharing] <= [figure $result boot_reference]}] \
        [expr {[figure $result boot_reference] <= [figure $result boot_sampling]}] \
        [expr {[figure $result tgate_sharing] <= [figure $result tgate_sampling]}]
} -result {1 1 1 1}

test bootstrap-2.2 {a stand-in switch gives its own time constant} -body {
    set result [simulate steady [standin steady 3k 0]]
    near [figure $result boot_tau] 3.0 0.02
} -result 1

test bootstrap-3.1 {a missing or garbled netlist fails the run} -body {
    list [no_figure [simulate missing $cases/bootstrap_absent.spice] boot_sampling] \
        [no_figure [simulate garbled $cases/bootstrap_garbled.spice] boot_sampling]
} -result {1 1}

cleanupTests
