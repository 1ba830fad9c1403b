# FSM bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::fsm

set cases tests/cases
set work build/tests/fsm
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write the sequence stand-in with its decisions and delay set
proc standin {name decisions {delay 2n}} {
    global cases work
    set text [slurp $cases/comparator_sequence.spice]
    set line ".param standin_decisions=$decisions standin_delay=$delay"
    if {[regsub -all -line {^\.param standin_decisions=.*$} $text $line text] != 1} {
        error "the sequence stand-in has no single parameter line"
    }
    write_text $work/$name/comparator.spice $text
}

# Write a copy of the FSM with one model delay changed, headed by the reason
proc planted {name model parameter value reason} {
    global work
    set text [valdra::fsm::subcircuit]
    set pattern [format {^(\.model %s .*%s=)[0-9.]+n} $model $parameter]
    if {[regsub -all -line $pattern $text "\\1${value}n" text] != 1} {
        error "no single $parameter on model $model"
    }
    set header "* Deliberate test bug: $reason\n* The fsm bench must fail on this copy.\n"
    write_text $work/$name/prs_fsm.sp $header$text
}

# Run the fsm bench through signoff sim at tt 27 C and return the exit code,
# the figures of values.csv by row, and what signoff printed
proc simulate {name args} {
    global cases work
    set out $work/$name/out
    set log $work/$name.txt
    puts "  $name: fsm bench with $args"
    set code 0
    if {[catch {exec signoff sim $cases/fsm.toml fsm --schematic --corner tt_27 --samples 0 \
            --out $out {*}$args >& $log} message details]} {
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
    set printed [slurp $log]
    if {[dict size $figures]} {
        puts "  $name: exit $code, $figures"
    } else {
        puts "  $name: exit $code, [lindex [split $printed \n] 0]"
    }
    return [list $code $figures $printed]
}

proc figure {result name} {
    lassign $result code figures
    if {$code != 0 || ![dict exists $figures $name]} {
        error "no $name (exit $code, figures $figures)"
    }
    return [dict get $figures $name]
}

# A run fails with no figures, and signoff passes on the bench's message
proc failed {result pattern} {
    lassign $result code figures printed
    list [expr {$code != 0}] [dict size $figures] [regexp -- $pattern $printed]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc code_of {decisions} {
    scan $decisions %b code
    return $code
}

# Expected gaps from the stated delays, with the master clock's 30 ns half period
set timing [valdra::fsm::timing]
dict with timing {
    set flop_ns [expr {$flop_clock_ns + $flop_output_ns}]
    set sample_gap_ns [expr {$clkc_rise_ns - $low_fall_ns - $sample_fall_ns}]
    set share_gap_ns [expr {30.0 + $low_rise_ns + $flop_ns - $low_fall_ns - $share_fall_ns}]
    set track_gap_ns [expr {$sample_rise_ns - $flop_ns}]
}
set gap_tolerance_ns 0.02

# The generated subcircuit

test fsm-1.1 {the committed prs_fsm.sp is the generator's text} -body {
    set text [slurp benches/prs_fsm.sp]
    list [expr {$text eq [valdra::fsm::subcircuit]}] \
        [lindex [split $text \n] 0]
} -result {1 {* Written by tclsh bin/valdra bench. Do not edit.}}

test fsm-1.2 {ports of prs_fsm, and only XSPICE digital primitives and bridges} -body {
    set ports {}
    set kinds {}
    set others {}
    foreach line [split [valdra::fsm::subcircuit] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {set ports [lrange $words 2 end]}
            .model {lappend kinds [lindex $words 2]}
            a* - .ends - {} - {[*]*} {}
            v* {
                if {[lindex $words 3] ne "0"} {
                    lappend others $line
                }
            }
            default {lappend others $line}
        }
    }
    list [join $ports { }] [lsort -unique $kinds] $others
} -result [list \
    "CLK OUTP OUTM SAMPLE SCMP SAD\[6\] SAD\[5\] SAD\[4\] SAD\[3\] SAD\[2\] SAD\[1\] SAD\[0\]\
 SAC\[6\] SAC\[5\] SAC\[4\] SAC\[3\] SAC\[2\] SAC\[1\] SAC\[0\] RS\[5\] RS\[4\] RS\[3\] RS\[2\] RS\[1\] RS\[0\]\
 CLKC B\[7\] B\[6\] B\[5\] B\[4\] B\[3\] B\[2\] B\[1\] B\[0\]" \
    {adc_bridge d_and d_buffer d_dff d_inverter d_nor d_or d_pullup d_xor dac_bridge} {}]

test fsm-1.3 {the nominal gaps that the delays give} -body {
    list [expr {$sample_gap_ns >= 1.0}] [expr {$share_gap_ns >= 1.0}] [expr {$track_gap_ns >= 1.0}]
} -result {1 1 1}

# Two decision sequences. Neither is the other's reverse or complement, so a
# bit-reversed FSM with an inverted comparator sense cannot pass both.

set first 11010000
set second 01100111

test fsm-2.0 {the two sequences are unrelated by reversal and complement} -body {
    set reversed [string reverse $first]
    set complement [string map {0 1 1 0} $first]
    list [expr {$second ne $reversed}] [expr {$second ne $complement}] \
        [expr {$second ne [string map {0 1 1 0} $reversed]}]
} -result {1 1 1}

foreach {case decisions} [list 1 $first 2 $second] {
    test fsm-2.$case "sequence $decisions gives its own code, with the gaps of the delays" -body {
        set result [simulate sequence$case -D comparator=[standin sequence$case $decisions]]
        set sample_gap [figure $result gap_sample]
        set share_gap [figure $result gap_rs]
        set track_gap [figure $result gap_track]
        list [expr {int([figure $result code])}] \
            [expr {$sample_gap >= 1.0}] [near $sample_gap $sample_gap_ns $gap_tolerance_ns] \
            [expr {$share_gap >= 1.0}] [near $share_gap $share_gap_ns $gap_tolerance_ns] \
            [expr {$track_gap >= 1.0}] [near $track_gap $track_gap_ns $gap_tolerance_ns] \
            [expr {[figure $result violations] == 0}] [expr {[figure $result mismatches] == 0}]
    } -result [list [code_of $decisions] 1 1 1 1 1 1 1 1]
}

test fsm-2.3 {a decision 29.5 ns into the 30 ns evaluate phase is stored} -body {
    set result [simulate late -D comparator=[standin late $second 29.5n]]
    list [expr {int([figure $result code])}] [expr {[figure $result mismatches] == 0}]
} -result [list [code_of $second] 1]

# Planted faults, each just past its limit

test fsm-3.1 {SAMPLE falling 0.9 ns before CLKC rises fails} -body {
    set value [expr {$sample_fall_ns + $sample_gap_ns - 0.9}]
    set fsm [planted sample_gap sample_gate fall_delay $value \
        "SAMPLE falls late, only 0.9 ns before CLKC rises for the MSB decision."]
    failed [simulate sample_gap -D fsm=$fsm -D comparator=[standin sample_gap $first]] \
        {Error: SAMPLE falls 0\.9 ns before CLKC rises}
} -result {1 0 1}

test fsm-3.2 {an RS pair opening 0.9 ns before its unit connects fails} -body {
    set value [expr {$share_fall_ns + $share_gap_ns - 0.9}]
    set fsm [planted share_gap share_gate fall_delay $value \
        "RS opens late, only 0.9 ns before the rail switch of the same unit closes."]
    failed [simulate share_gap -D fsm=$fsm -D comparator=[standin share_gap $first]] \
        {Error: an RS pair opens 0\.9 ns before}
} -result {1 0 1}

test fsm-3.4 {SAMPLE rising 0.9 ns after the rail connections open fails} -body {
    set value [expr {$flop_ns + 0.9}]
    set fsm [planted track_gap sample_gate rise_delay $value \
        "SAMPLE rises early, only 0.9 ns after the rail connections of S7 open."]
    failed [simulate track_gap -D fsm=$fsm -D comparator=[standin track_gap $first]] \
        {Error: SAMPLE rises 0\.9 ns after a rail connection opens}
} -result {1 0 1}

test fsm-3.3 {SAD changing while CLKC is high fails} -body {
    set value [expr {$clkc_fall_ns - $flop_ns - 0.1}]
    set fsm [planted clkc_overlap low_inverter rise_delay $value \
        "the low-phase clock rises early, so SAD, SAC and SCMP change 0.1 ns before CLKC falls."]
    set result [simulate clkc_overlap -D fsm=$fsm -D comparator=[standin clkc_overlap $first]]
    list {*}[failed $result {Error: \d+ changes of SAMPLE, SCMP, SAD or SAC while CLKC is high}] \
        [regexp {sad\d changes at [0-9.]+ ns while CLKC is high} [slurp $work/clkc_overlap/out/spec/fsm/tt_27/run.log]]
} -result {1 0 1 1}

# Bad comparators and netlists

test fsm-4.1 {a comparator that never decides fails, and the FSM holds S0} -body {
    failed [simulate undecided -D comparator=$cases/comparator_undecided.spice] \
        {Error: the comparator did not decide in step 0, and the FSM held S0}
} -result {1 0 1}

test fsm-4.2 {a missing FSM netlist fails} -body {
    failed [simulate missing -D fsm=$cases/prs_fsm_absent.sp] {no file tests/cases/prs_fsm_absent\.sp}
} -result {1 0 1}

test fsm-4.3 {a garbled FSM netlist fails} -body {
    failed [simulate garbled -D fsm=$cases/prs_fsm_garbled.sp] {ngspice: ERROR}
} -result {1 0 1}

cleanupTests
