# DAC unit switch, sharing, step and leakage benches

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases
set work build/tests/switches
file delete -force $work
file mkdir $work

# Write a stand-in DAC unit with its parameters set
proc standin {name args} {
    global cases work
    set values [dict merge {
        standin_cunit 65f standin_cplate 1a standin_cvcp 1a standin_cvcm 1a standin_cneighbour 1a
        standin_cclosed 1a standin_r_ld 50k standin_r_sad 50k standin_r_sac 50k standin_r_rs 50k
        standin_roff 1e15 standin_bump 0 standin_at 0.9 standin_width 0.02 standin_skew 0
        standin_skew_at 0 standin_rvss_a 1e18 standin_rvdd_a 1e18 standin_rvss_b 1e18
        standin_rvdd_b 1e18 standin_cg_ld 1a standin_cg_sad 1a standin_cg_sac 1a standin_cg_rs 1a
    } $args]
    set line .param
    dict for {parameter value} $values {
        append line " $parameter=$value"
    }
    set channel [open $cases/dac_unit_standin.spice]
    set text [read $channel]
    close $channel
    if {![regsub -line {^\.param standin_cunit=.*$} $text $line text]} {
        error "the stand-in has no parameter line"
    }
    file mkdir $work/$name
    set path $work/$name/dac_unit.spice
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run benches through signoff sim at tt 27 C and return the exit code, the
# figures of values.csv by row, and the output folder
proc simulate {name netlist benches} {
    global cases work
    set out $work/$name/out
    puts "  $name: [join $benches {, }] on $netlist"
    set code 0
    if {[catch {exec signoff sim $cases/switches.toml {*}$benches --schematic --corner tt_27 \
            --samples 0 --out $out -D dac_unit=$netlist >& $work/$name.txt} message details]} {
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
    return [list $code $figures $out]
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

# Within a fraction of the expected value
proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# Lines of a bench's log that match a pattern, with the number they hold
proc logged {result bench pattern} {
    lassign $result code figures out
    set channel [open $out/spec/$bench/tt_27/run.log]
    set text [read $channel]
    close $channel
    regexp -all -inline -line $pattern $text
}

set supply 1.8
set window 0.9
set edge 1.35
set lsb 14.0625e-3
set input_lsb 6.25e-3
set cunit 65e-15
set rail [expr {25e-15 + 33e-15}]

# The switches close over a 0.2 ns edge with a conductance that follows the
# control, so each is on for 0.1 ns less than the 30 ns low phase.
set on 29.9e-9
set long 299.9e-9

# On-resistance and leakage, against the stand-in's resistors

test switches-1.1 {each role's on-resistance, SAC the larger rail switch} -body {
    set result [simulate roles [standin roles standin_r_ld 40k standin_r_sad 30k standin_r_sac 55k \
        standin_r_rs 70k] switch]
    list [near [figure $result ron_sampling] 40 0.001] [near [figure $result ron_reference] 40 0.001] \
        [near [figure $result ron_sharing] 70 0.001] [near [figure $result ron_rail] 55 0.001]
} -result {1 1 1 1}

test switches-1.2 {SAD the larger rail switch} -body {
    set result [simulate sad [standin sad standin_r_sad 60k standin_r_sac 35k] switch]
    near [figure $result ron_rail] 60 0.001
} -result 1

test switches-1.3 {a peak at 0.2 V, below the node window, counts for no role} -body {
    set result [simulate low_peak [standin low_peak standin_r_ld 40k standin_bump 1 standin_at 0.2] switch]
    list [near [figure $result ron_sampling] 40 0.001] [near [figure $result ron_reference] 40 0.001] \
        [near [figure $result ron_sharing] 50 0.001] [near [figure $result ron_rail] 50 0.001]
} -result {1 1 1 1}

test switches-1.5 {a peak at 1.3 V, inside the node window, counts for every role} -body {
    set result [simulate high_peak [standin high_peak standin_bump 1 standin_at 1.3] switch]
    lmap role {sampling reference sharing rail} {near [figure $result ron_$role] 100 0.001}
} -result {1 1 1 1}

test switches-1.4 {a peak at 1.1 V counts for every role} -body {
    set result [simulate mid_peak [standin mid_peak standin_bump 1 standin_at 1.1] switch]
    lmap role {sampling reference sharing rail} {near [figure $result ron_$role] 100 0.001}
} -result {1 1 1 1}

# Four switches of 36 GOhm each with the supply across them draw 200 pA
# from a plate, and the junction of one plate adds 20 pA

foreach {case junction} {high_a standin_rvss_a low_a standin_rvdd_a high_b standin_rvss_b low_b standin_rvdd_b} {
    test switches-1.5.$case "the leakiest plate and level, junction $junction" -body {
        set result [simulate leak_$case [standin leak_$case standin_roff 36e9 $junction 90e9] switch]
        near [figure $result leak] 220 0.002
    } -result 1
}

# Gate energy: the stand-in draws C VDD^2 from a control for each cycle of
# its two switches

test switches-1.6 {each role's gate energy, SAC the larger rail control} -body {
    set result [simulate energy [standin energy standin_cg_ld 10f standin_cg_sad 20f standin_cg_sac 30f \
        standin_cg_rs 40f] switch]
    set cycle [expr {1e12 * $supply * $supply * 1e-15}]
    list [near [figure $result e_sampling] [expr {10 * $cycle}] 0.002] \
        [near [figure $result e_reference] [expr {80 * $cycle}] 0.002] \
        [near [figure $result e_sharing] [expr {240 * $cycle}] 0.002] \
        [near [figure $result e_rail] [expr {210 * $cycle}] 0.002] \
        [near [figure $result e_switches] [expr {540 * $cycle}] 0.002]
} -result {1 1 1 1 1}

test switches-1.7 {SAD the larger rail control} -body {
    set result [simulate energy_sad [standin energy_sad standin_cg_sad 30f standin_cg_sac 20f] switch]
    near [figure $result e_rail] [expr {210e-3 * $supply * $supply}] 0.002
} -result 1

# Rail capacitance: open, each rail has the unit's own; connected, plate A
# joins VCP and plate B joins VCM

test switches-2.1 {rail capacitance of an open and a connected unit} -body {
    set result [simulate railcap [standin railcap standin_cvcp 3f standin_cvcm 5f standin_cplate 7f] railcap]
    lmap {row expected} {vcp_off 3 vcm_off 5 vcp_on 10 vcm_on 12 vcp_step1 34 vcm_step1 52
            vcp_step8 83 vcm_step8 101} {
        near [figure $result $row] $expected 0.01
    }
} -result {1 1 1 1 1 1 1 1}

# Sharing: each plate of a unit is one node, twice the unit and its plate
# capacitance, and the two units' charge balance sets the final voltage

proc sharing_mv {resistance own other} {
    global on long
    set final [expr {0.45 * $own / ($own + $other)}]
    set tau [expr {$resistance * $own * $other / ($own + $other)}]
    set decay [expr {exp(-$on / $tau) - exp(-$long / $tau)}]
    list [expr {1e3 * (0.45 - $final) * $decay}] [expr {1e3 * $final * $decay}]
}

test switches-4.1 {sharing onto a heavier unit B, unit A the worse} -body {
    set result [simulate sharing_a [standin sharing_a standin_r_rs 150k standin_cplate 4f \
        standin_cneighbour 30f] sharing]
    lassign [sharing_mv 150e3 134e-15 164e-15] first second
    list [expr {$first > $second}] [near [figure $result sharing] $first 0.02]
} -result {1 1}

test switches-4.2 {sharing from a heavier unit A, unit B the worse} -body {
    set result [simulate sharing_b [standin sharing_b standin_r_rs 150k standin_cplate 4f \
        standin_cclosed 60f] sharing]
    lassign [sharing_mv 150e3 194e-15 134e-15] first second
    list [expr {$second > $first}] [near [figure $result sharing] $second 0.02]
} -result {1 1}

test switches-4.3 {sharing error just past 1.4 mV} -body {
    set tau [expr {$on / log(225.0 / 1.41)}]
    set resistance [expr {$tau / 67e-15}]
    set result [simulate sharing_limit [standin sharing_limit standin_r_rs $resistance standin_cplate 4f] sharing]
    set error [figure $result sharing]
    expr {$error > 1.4 && $error < 1.5}
} -result 1

# Step: with SAD at 100 Ohm, C0 and the rail load are one node each side,
# and C1's plate shares with it through SAC

proc step_lsb {resistance input} {
    global cunit rail on long input_lsb
    set rails [expr {2 * $cunit + 4e-15 + $rail + 2 * 2e-15}]
    set unit [expr {2 * $cunit + 4e-15}]
    set final [expr {($rails * $input + $unit * 0.9) / ($rails + $unit)}]
    set tau [expr {$resistance * $rails * $unit / ($rails + $unit)}]
    expr {2 * abs($final - $input) * (exp(-$on / $tau) - exp(-$long / $tau)) / $input_lsb}
}
set step [list standin_r_sad 100 standin_r_sac 60k standin_cplate 4f standin_cvcp 2f standin_cvcm 2f]

test switches-5.1 {step 2 error against the charge balance, -0.6 V the worst input} -body {
    set result [simulate step [standin step {*}$step] step]
    near [figure $result step] [step_lsb 60e3 -0.6] 0.02
} -result 1

# A slow SAD on C0 at -0.1 V only is no single time constant, so the figure
# is held to the worst input that the log lists
test switches-5.2 {step 2 error with C0's SAD slow at -0.1 V, the worst input} -body {
    set result [simulate step_skew [standin step_skew {*}$step standin_skew 2000 standin_skew_at -0.1] step]
    set errors {}
    foreach {line input error} [logged $result step {^input (\S+) V: .* step 2 error (\S+) LSB$}] {
        dict set errors $input $error
    }
    set worst [tcl::mathfunc::max {*}[dict values $errors]]
    list [dict size $errors] [expr {[dict get $errors -0.1] == $worst}] \
        [near [figure $result step] $worst 0.001] [expr {$worst > 2 * [step_lsb 60e3 -0.6]}]
} -result {4 1 1 1}

test switches-5.3 {step 2 error just past 0.1 LSB} -body {
    set rails [expr {2 * $cunit + 4e-15 + $rail + 4e-15}]
    set unit [expr {2 * $cunit + 4e-15}]
    set swing [expr {2 * $unit * 1.5 / ($rails + $unit)}]
    set tau [expr {$on / log($swing / (0.101 * $input_lsb))}]
    set resistance [expr {$tau * ($rails + $unit) / ($rails * $unit)}]
    set result [simulate step_limit [standin step_limit {*}$step standin_r_sac $resistance] step]
    set error [figure $result step]
    expr {$error > 0.1 && $error < 0.11}
} -result 1

# Leakage: six switches hold the node window, 0.9 V, and the droop of a floating unit
# is the two plates' current over twice the unit and one plate. Both plates
# must carry the same current, or their common mode runs away.

proc droop_lsb {current} {
    global cunit lsb
    expr {$current * 480e-9 / (2 * $cunit + 1e-18) / $lsb}
}

test switches-6.1 {droop through six open switches} -body {
    set result [simulate droop [standin droop standin_roff 20e9] leakage]
    list [near [figure $result droop] [droop_lsb [expr {6 * $window / 20e9}]] 0.01] \
        [near [figure $result droop_mv] [expr {1e3 * $lsb * [droop_lsb [expr {6 * $window / 20e9}]]}] 0.01]
} -result {1 1}

# A junction on each plate that draws when plate A is high, and then when it
# is low, adds 135 pA to both plates' current in one polarity only, because
# each holds 1.35 V from its plate to its rail
foreach {case junctions} {high {standin_rvss_a 10e9 standin_rvdd_b 10e9}
        low {standin_rvdd_a 10e9 standin_rvss_b 10e9}} {
    test switches-6.2.$case "droop with junctions that draw with plate A $case" -body {
        set result [simulate droop_$case [standin droop_$case standin_roff 20e9 {*}$junctions] leakage]
        near [figure $result droop] [droop_lsb [expr {6 * $window / 20e9 + 2 * $edge / 10e9}]] 0.01
    } -result 1
}

test switches-6.3 {droop just past 0.1 LSB} -body {
    set current [expr {0.101 * $lsb * 2 * $cunit / 480e-9}]
    set result [simulate droop_limit [standin droop_limit standin_roff [expr {6 * $window / $current}]] leakage]
    set droop [figure $result droop]
    expr {$droop > 0.1 && $droop < 0.105}
} -result 1

# Bad netlists

foreach {name netlist} [list missing $cases/dac_unit_absent.spice garbled $cases/dac_unit_garbled.spice] {
    test switches-7.$name "every bench of a $name DAC unit fails" -body {
        set result [simulate $name $netlist {switch railcap sharing step leakage}]
        lmap row {ron_sampling leak e_switches vcp_off sharing step droop} {no_figure $result $row}
    } -result {1 1 1 1 1 1 1}
}

# The schematic netlist of the transistor DAC unit

set unit build/netlist/dac_unit.spice

test switches-8.1 {RS's peak on-resistance against the time constant of a 1 pF load} -body {
    set result [simulate transistor $unit {switch switch_rc}]
    near [figure $result ron_sharing] [figure $result rc_peak] 0.05
} -result 1

cleanupTests
