# Noise source sizing and the switch's kT/C

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::noise_sources
set cases tests/cases
set work build/tests/noise_sources
file delete -force $work
file mkdir $work

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "passed"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "VALDRA"} {
        return "crashed: $message"
    }
    string match $pattern $message
}

proc near {value expected relative} {
    expr {abs($value / $expected - 1.0) <= $relative}
}

# Run the kT/C deck through signoff sim and return the exit code and the
# figures of values.csv by row and corner
proc simulate {name config args} {
    global work
    set out $work/$name
    puts "  $name: $config $args"
    set code 0
    if {[catch {exec taskset -c 6,7 signoff sim $config ktc --schematic --samples 0 --out $out {*}$args \
            >& $work/$name.txt} message details]} {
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
            dict set figures $row $where $value
        }
        close $channel
    }
    puts "  $name: exit $code, $figures"
    return [list $code $figures]
}

# Hand calculations

test noise_sources-1.1 {switch source of 10 kOhm at 300 K held for 10 ps} -body {
    # 4kTR = 1.6568e-16 V^2/Hz, over 2 TS = 2e-11 s
    near [valdra::noise_sources::switch_sigma 10e3 300.0 10e-12] 2.878175e-3 1e-6
} -result 1

test noise_sources-1.2 {device source of 1 mS, gamma 1.2, at 300 K held for 10 ps} -body {
    # 4kT gamma gm = 1.9881e-23 A^2/Hz
    near [valdra::noise_sources::device_sigma 1e-3 1.2 300.0 10e-12] 9.970292e-7 1e-6
} -result 1

test noise_sources-1.3 {a doubled kT in the model moves the device source by root two} -body {
    set before [valdra::noise_sources::device_sigma 1e-3 1.2 300.0 10e-12]
    rename valdra::comparator::kt kt_saved
    proc valdra::comparator::kt {temperature} {
        expr {2.0 * 1.380649e-23 * $temperature}
    }
    set after [valdra::noise_sources::device_sigma 1e-3 1.2 300.0 10e-12]
    rename valdra::comparator::kt {}
    rename kt_saved valdra::comparator::kt
    near [expr {$after / $before}] [expr {sqrt(2.0)}] 1e-9
} -result 1

# The hold against RC

test noise_sources-2.1 {a hold of a tenth of RC passes, one just longer fails} -body {
    list [expr {[valdra::noise_sources::check_step 260e-12 26e3 100e-15] == 260e-12}] \
        [fails {valdra::noise_sources::check_step 260.3e-12 26e3 100e-15} "*longer than*"]
} -result {1 1}

test noise_sources-2.2 {garbled and missing values fail} -body {
    list [fails {valdra::noise_sources::switch_sigma 10k 300.0 10e-12} "*not a number*"] \
        [fails {valdra::noise_sources::switch_sigma 10e3 -5 10e-12} "*must be above zero*"] \
        [fails {valdra::noise_sources::sigma 1e-16 0} "*must be above zero*"] \
        [fails {valdra::noise_sources::check_step 1e-12 {} 1e-15} "*not a number*"] \
        [fails {valdra::noise_sources::device_sigma NaN 1.2 300.0 1e-12} "*not a number*"]
} -result {1 1 1 1 1}

# kT/C of a transmission gate, against kT/C by hand from the temperature
# that the run reports

set config $cases/switch_noise.toml
set boltzmann 1.380649e-23

test noise_sources-3.1 {a transmission gate leaves kT/C within 10 % at every corner} -body {
    lassign [simulate corners $config] code figures
    set checks {}
    foreach corner {tt_27 ss_125 ff_m40} {
        foreach name {r_kohm ts_ps sigma_mv vrms_mv temp_k count rc_ps} {
            set $name [dict get $figures $name $corner]
        }
        set resistance [expr {1e3 * $r_kohm}]
        set step [expr {1e-12 * $ts_ps}]
        set expected [expr {$boltzmann * $temp_k / 100e-15}]
        set ratio [expr {(1e-3 * $vrms_mv) ** 2 / $expected}]
        puts "  $corner: R $r_kohm kOhm, TS $ts_ps ps, source $sigma_mv mV, $vrms_mv mV rms against\
            [format %.4f [expr {1e3 * sqrt($expected)}]] mV, variance ratio [format %.4f $ratio]"
        lappend checks [expr {$code == 0}] [expr {$count == 4000}] \
            [near [expr {1e-3 * $sigma_mv}] [valdra::noise_sources::switch_sigma $resistance $temp_k $step] 1e-4] \
            [expr {[valdra::noise_sources::check_step $step $resistance 100e-15] == $step}] \
            [expr {abs($ratio - 1.0) < 0.1}]
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# A source with 25 % more density reads about 23 % above kT/C, which is ten
# times the estimate's scatter past the window
test noise_sources-3.2 {a source with a quarter more density fails the window} -body {
    lassign [simulate scaled $config --corner tt_27 --at density_scale=1.25] code figures
    set vrms_mv [lindex [dict values [dict get $figures vrms_mv]] 0]
    set temp_k [lindex [dict values [dict get $figures temp_k]] 0]
    set ratio [expr {(1e-3 * $vrms_mv) ** 2 / ($boltzmann * $temp_k / 100e-15)}]
    puts "  variance ratio [format %.4f $ratio]"
    expr {$ratio > 1.1}
} -result 1

test noise_sources-3.3 {a missing deck gives no figure} -body {
    set text [string map {tests/cases/switch_ktc.sp tests/cases/switch_absent.sp} \
        [tcltest::viewFile $config]]
    set broken $work/absent.toml
    set channel [open $broken w]
    puts $channel $text
    close $channel
    lassign [simulate absent $broken --corner tt_27] code figures
    list [expr {$code != 0}] [dict exists $figures ratio]
} -result {1 0}

test noise_sources-3.4 {a garbled deck gives no figure} -body {
    set text [string map {tests/cases/switch_ktc.sp tests/cases/switch_ktc_garbled.sp} \
        [tcltest::viewFile $config]]
    set broken $work/garbled.toml
    set channel [open $broken w]
    puts $channel $text
    close $channel
    lassign [simulate garbled $broken --corner tt_27] code figures
    list [expr {$code != 0}] [dict exists $figures ratio]
} -result {1 0}

cleanupTests
