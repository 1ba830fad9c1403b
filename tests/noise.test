# Noise bench tests on a stand-in comparator with a known input noise

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::noise
set cases tests/cases
set work build/tests/noise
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

# Write the noisy stand-in with its parameters set
proc standin {name args} {
    global cases work
    set values [dict merge {standin_offset 0 standin_sigma 0.5m standin_hold 1n standin_delay 1n} $args]
    set line .param
    dict for {parameter value} $values {
        append line " $parameter=$value"
    }
    set text [tcltest::viewFile $cases/comparator_noisy.spice]
    if {![regsub -line {^\.param standin_offset=.*$} $text $line text]} {
        error "the stand-in has no parameter line"
    }
    file mkdir $work/$name
    set path $work/$name/comparator.spice
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Run the noise bench through signoff sim at tt 27 C and return the exit
# code and the figures of values.csv, by row
proc simulate {name netlist args} {
    global cases work
    set out $work/$name/out
    puts "  $name: noise on $netlist $args"
    set code 0
    if {[catch {exec taskset -c 6,7 signoff sim $cases/noise.toml noise --schematic --corner tt_27 \
            --samples 0 --out $out -D comparator=$netlist {*}$args >& $work/$name.txt} message details]} {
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

# Pieces of the bench

test noise-1.1 {SPICE numbers with and without a scale} -body {
    list [valdra::noise::spice_number 13n] [valdra::noise::spice_number 0.5N] \
        [valdra::noise::spice_number 2meg] [valdra::noise::spice_number 1e-3] \
        [fails {valdra::noise::spice_number 13x} "*not a SPICE number*"]
} -result {1.3e-8 5e-10 2000000.0 0.001 1}

test noise-1.2 {the deck's own comparator and .end are dropped} -body {
    set deck "title\nxdut a b comparator\n.subckt comparator a b\nm1 a b\n.ends\n.control\n.endc\n.end\n"
    valdra::noise::strip_cell $deck comparator
} -result "title\nxdut a b comparator\n.control\n.endc\n"

test noise-1.3 {cards go in before the cell's .ends, not another's} -body {
    set netlist ".subckt other a\nr1 a 0 1\n.ends\n.subckt comparator a b\nm1 a b\n.ends comparator"
    list [valdra::noise::insert_cards $netlist comparator {i1 i2}] \
        [fails {valdra::noise::insert_cards ".subckt other a\n.ends" comparator {i1}} "*no subcircuit comparator*"] \
        [fails {valdra::noise::insert_cards ".subckt comparator a\nm1 a b" comparator {i1}} "*no .ends*"]
} -result [list ".subckt other a\nr1 a 0 1\n.ends\n.subckt comparator a b\nm1 a b\ni1\ni2\n.ends comparator" 1 1]

test noise-1.4 {the levels step in turn from the second cycle} -body {
    set text [valdra::noise::level_source {-1e-3 0.0 1e-3} 4 10e-9]
    list [regexp {\.param cycles=4} $text] \
        [regexp {pwl\(0 0\n\+ 11\.000000n 0 11\.010000n -0\.001\n\+ 21\.000000n -0\.001 21\.010000n 0\n\+ 31\.000000n 0 31\.010000n 0\.001\n\+ 41\.000000n 0\.001 41\.010000n -0\.001\)} $text]
} -result {1 1}

# A table of linearized outputs: four cycles of 10 ns on a 1 ns grid, with
# the clock edge at 3 ns
proc table {decisions {reset 1.8}} {
    set times {}
    set plus {}
    set minus {}
    for {set point 0} {$point <= 10 * [llength $decisions]} {incr point} {
        set cycle [expr {$point / 10}]
        set phase [expr {$point % 10}]
        lappend times [expr {$point * 1e-9}]
        if {$phase == 0 && $cycle > 0} {
            set decision [lindex $decisions $cycle-1]
            lappend plus [expr {$decision > 0 ? 1.8 : ($decision < 0 ? 0.0 : 0.9)}]
            lappend minus [expr {$decision > 0 ? 0.0 : ($decision < 0 ? 1.8 : 0.9)}]
        } else {
            lappend plus $reset
            lappend minus 1.8
        }
    }
    dict create times $times outp $plus outm $minus supply 1.8
}

test noise-1.5 {counts by level, without the first cycle} -body {
    valdra::noise::count [table {1 -1 1 1}] {-1e-3 1e-3} 3 10e-9 3e-9 1e-9
} -result {{1 1} {2 1}}

test noise-1.6 {an undecided cycle and a cycle without reset fail} -body {
    list [fails {valdra::noise::count [table {1 -1 0 1}] {-1e-3 1e-3} 3 10e-9 3e-9 1e-9} "*did not decide in cycle 2*"] \
        [fails {valdra::noise::count [table {1 -1 1 1} 0.5] {-1e-3 1e-3} 3 10e-9 3e-9 1e-9} "*did not start from reset*"] \
        [fails {valdra::noise::count [table {1 -1}] {-1e-3 1e-3} 3 10e-9 3e-9 1e-9} "*before the decision of cycle 2*"]
} -result {1 1 1}

test noise-1.7 {a garbled or short decisions file fails} -body {
    set path $work/decisions.txt
    set channel [open $path w]
    puts $channel "time v(outp) v(outm)\n0 1.8 1.8\n1e-9 1.8 abc"
    close $channel
    set short $work/short.txt
    set channel [open $short w]
    puts $channel "time v(outp) v(outm)\n0 1.8"
    close $channel
    list [fails {valdra::noise::read_decisions $path} "*not a number*"] \
        [fails {valdra::noise::read_decisions $short} "*does not hold a time and two outputs*"] \
        [fails {valdra::noise::read_decisions $work/absent.txt} "*wrote no decisions*"]
} -result {1 1 1}

test noise-1.8 {a source across each pair and latch device, none across a silent latch device} -body {
    set devices [list \
        {name XMIP role pair_p drain xp source tail gm 1e-3} \
        {name x11 role latch_pn drain xp source lp gm 0.0} \
        {name XMT role tail drain tail source VSS gm 2e-3} \
        {name x41 role pair_m drain tail source xm gm 2e-3}]
    lassign [valdra::noise::device_sources $devices 1.2 300.0 80e-12] cards silent
    list [llength $cards] [lindex $cards 1] [lindex $silent 0 0] \
        [fails {valdra::noise::device_sources {{name x1 role pair_p drain a source b gm 0.0}} 1.2 300.0 80e-12} "*input pair device x1*"]
} -result [list 2 [format "inoise_x41 tail xm dc 0 trrandom(2 {tsnoise} 0 {noise*%.6e} 0)" \
    [valdra::noise_sources::device_sigma 2e-3 1.2 300.0 80e-12]] x11 1]

# Gamma of the run's corner for the sized sources. The model deck is
# missing, so each run stops once it has chosen gamma, before any ngspice run.

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc process_file {name corners noise} {
    global work
    set process [dict create kit sky130A corners $corners \
        noise [list nfet [list w 32.0 l 0.15 frequency 1e8 corners $noise]]]
    write $work/process_$name.tcl "set process [list $process]\n"
}

proc sized {name process corner} {
    global cases work
    lassign $corner kind temp vdd
    set header [write $work/$name/header.spice ".temp $temp\n"]
    set code [catch {exec env SIGNOFF_PROCESS=$kind SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd \
        [info nameofexecutable] bin/valdra noise --decisions 70 --netlist $cases/comparator_fingers.spice \
        --header $header --work $work/$name --process $process --model-deck $work/absent.sp 2>@1} output]
    set chosen none
    regexp -line {^channel noise factor (\S+) of corner (\S+) in } $output -> gamma chosen
    if {$chosen ne "none"} {
        set chosen [list $chosen $gamma]
    }
    list $code $chosen [string match "*no such bench deck*" $output]
}

set warm {tt_27 {process tt temp 27 vdd 1.8}}
set cold {ff_m40 {process ff temp -40 vdd 1.8}}
process_file forward [concat $warm $cold] {tt_27 {temp 27 gamma 3.1} ff_m40 {temp -40 gamma 4.4}}
process_file backward [concat $cold $warm] {ff_m40 {temp -40 gamma 4.4} tt_27 {temp 27 gamma 3.1}}

test noise-1.9 {the sized sources take the gamma of the run's own corner, in either order of the corners} -body {
    list [sized forward_warm $work/process_forward.tcl {tt 27 1.8}] \
        [sized forward_cold $work/process_forward.tcl {ff -40 1.8}] \
        [sized backward_warm $work/process_backward.tcl {tt 27 1.8}] \
        [sized backward_cold $work/process_backward.tcl {ff -40 1.8}]
} -result {{1 {tt_27 3.1} 1} {1 {ff_m40 4.4} 1} {1 {tt_27 3.1} 1} {1 {ff_m40 4.4} 1}}

test noise-1.10 {a run at an uncharacterised corner, or one without its noise figures, fails before any run} -body {
    process_file no_cold [concat $warm $cold] {tt_27 {temp 27 gamma 3.1}}
    set messages {}
    foreach {name process corner} [list unmatched $work/process_forward.tcl {ss 125 1.8} \
            no_cold $work/process_no_cold.tcl {ff -40 1.8}] {
        lassign $corner kind temp vdd
        set header [write $work/$name/header.spice ".temp $temp\n"]
        catch {exec env SIGNOFF_PROCESS=$kind SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd \
            [info nameofexecutable] bin/valdra noise --decisions 70 --netlist $cases/comparator_fingers.spice \
            --header $header --work $work/$name --process $process 2>@1} output
        lappend messages [regexp {(no characterised corner is ss at 125 C and 1.8 V|has no figures for corner ff_m40)} \
            $output] [file exists $work/$name/model]
    }
    return $messages
} -result {1 0 1 0}

# The stand-in's known input noise against the bench's figure

test noise-2.1 {a stand-in with 0.5 mV of noise reads it within twice the scatter} -body {
    set result [simulate half [standin half standin_offset 0.3m standin_sigma 0.5m]]
    set sigma [figure $result vn]
    set scatter [figure $result scatter]
    list [expr {abs($sigma - 0.5) <= 2.0 * $scatter}] [expr {abs([figure $result trip] - 0.3) < 0.01}] \
        [expr {$scatter > 0.01 && $scatter < 0.04}] [expr {[figure $result decisions] == 2100}]
} -result {1 1 1 1}

test noise-2.2 {the same run twice with one seed gives identical figures} -body {
    set netlist [standin repeat standin_offset -0.2m standin_sigma 0.7m]
    set first [simulate repeat $netlist -D expected=0.7]
    set again [simulate repeat_again $netlist -D expected=0.7]
    lassign $first code figures
    list [expr {$first eq $again}] [expr {abs([figure $first vn] - 0.7) <= 2.0 * [figure $first scatter]}]
} -result {1 1}

# The row is 1.0 mV. With 8400 decisions the scatter is about 2 % of sigma,
# so 1.1 mV and 0.9 mV lie about five scatters either side of it.
test noise-3.1 {noise just past the 1.0 mV row reads past it} -body {
    set result [simulate past [standin past standin_sigma 1.1m] -D expected=1.0 -D decisions=8400]
    list [expr {[figure $result vn] > 1.0}] [expr {[figure $result scatter] < 0.025}]
} -result {1 1}

test noise-3.2 {noise just inside the 1.0 mV row reads inside it} -body {
    set result [simulate inside [standin inside standin_sigma 0.9m] -D expected=1.0 -D decisions=8400]
    list [expr {[figure $result vn] < 1.0}] [expr {[figure $result scatter] < 0.025}]
} -result {1 1}

# Bad comparators and netlists

foreach {name netlist} [list \
        undecided $cases/comparator_undecided.spice \
        missing $cases/comparator_absent.spice \
        garbled $cases/comparator_garbled.spice] {
    test noise-4.$name "the noise bench of a $name comparator fails" -body {
        no_figure [simulate $name $netlist] vn
    } -result 1
}

test noise-4.decisions {a garbled decision count fails before any run} -body {
    set code [catch {exec [info nameofexecutable] bin/valdra noise --decisions 1e3 --netlist x \
        --header x --work $work/count 2>@1} message]
    list $code [string match "*--decisions '1e3' must be a count*" $message]
} -result {1 1}

cleanupTests
