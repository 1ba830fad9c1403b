# Sampler stress bench and its writer

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::sampler
package require valdra::options
set cases tests/cases
set work build/tests/stress
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a stand-in sampler with its parameters set
proc standin {name args} {
    global cases work
    set values [dict merge {
        standin_boost_p 1.5 standin_boost_m 1.5 standin_droop 0 standin_vcp_drop 0
        standin_middle_p 1.3 standin_middle_m 1.3 standin_sag_p 0 standin_dip 0 standin_rail_ohm 0.01 standin_rail_float 0
    } $args]
    set line .param
    dict for {parameter value} $values {
        append line " $parameter=$value"
    }
    set text [slurp $cases/sampler_standin.spice]
    if {![regsub -line {^\.param standin_boost_p=.*$} $text $line text]} {
        error "the stand-in has no parameter line"
    }
    file mkdir $work/$name
    set path $work/$name/sampler.spice
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the stress bench through signoff sim at tt 27 C and return the exit
# code, the figures of values.csv by row, and the bench's log
proc simulate {name netlist} {
    global cases work
    set out $work/$name/out
    puts "  $name: stress on $netlist"
    set code 0
    if {[catch {exec signoff sim $cases/stress.toml stress --schematic --corner tt_27 \
            --samples 0 --out $out -D sampler=$netlist >& $work/$name.txt} message details]} {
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
    set log ""
    if {[file exists $out/spec/stress/tt_27/run.log]} {
        set log [slurp $out/spec/stress/tt_27/run.log]
    }
    puts "  $name: exit $code, $figures"
    return [list $code $figures $log]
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

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-4}
}

# Device, quantity and time of the largest stress, as the deck names them
proc worst_stress {result} {
    lassign $result code figures log
    if {![regexp -line {^largest stress: (\S+) of (\S+), \S+ V at (\S+) ns} $log -> quantity device time]} {
        error "no largest stress in the log"
    }
    list [string tolower $device] $quantity $time
}

proc worst_body {result} {
    lassign $result code figures log
    if {![regexp -line {^least body margin: (\S+), VBS (\S+) V at (\S+) ns} $log -> device vbs time]} {
        error "no least body margin in the log"
    }
    list [string tolower $device] $vbs $time
}

# Within the second conversion's track, edges included
proc in_track {time} {
    expr {$time >= 479.9 && $time <= 504.5}
}

# Every device of the stand-in at its base levels stays at or under VDD

test stress-1.1 {the base stand-in sits inside every limit} -body {
    set result [simulate base [standin base]]
    regexp -line {^\.param .* cgnd=(\S+)f$} [slurp benches/stress.sp] -> committed
    list [near [figure $result stress] 1.8] [near [figure $result body_margin] 0.1] \
        [near [figure $result gate_body] 2.85] [near [figure $result boost] 1.5] \
        [figure $result cunit] [near [figure $result cgnd] $committed]
} -result {1 1 1 1 75.0 1}

# The cascode of half p holds its drain at VIP + 1.5 V while SAMPLE is high,
# so its source level sets VDS at the window's top. Half p's joining pfet
# has its well on the top plate, so a top plate below the gate pulls its VBS
# under the pfet's -0.1 V.

test stress-1.2 {1.96 V across a drain and source and a VBS 10 mV outside its range read past the limits} -body {
    set result [simulate past [standin past standin_middle_p 0.89 standin_sag_p 0.11]]
    lassign [worst_stress $result] device quantity time
    lassign [worst_body $result] body vbs body_time
    list [near [figure $result stress] 1.96] [expr {[figure $result stress] > 1.95}] $device $quantity \
        [in_track $time] [near [figure $result body_margin] -0.01] $body [near $vbs -0.11] [in_track $body_time]
} -result {1 1 mcascode_p vds 1 1 mjoin_p 1 1}

test stress-1.3 {1.94 V across a drain and source and a VBS 10 mV inside its range read inside the limits} -body {
    set result [simulate inside [standin inside standin_middle_p 0.91 standin_sag_p 0.09]]
    lassign [worst_stress $result] device quantity
    list [near [figure $result stress] 1.94] [expr {[figure $result stress] < 1.95}] $device $quantity \
        [near [figure $result body_margin] 0.01] [lindex [worst_body $result] 0]
} -result {1 1 mcascode_p vds 1 mjoin_p}

# The table's first transistor, the switch of half p, against the last that
# the stand-in can single out. Later devices share their gate and drain, or
# their drain and source, with another device, so no voltage makes one of
# them the only worst.

test stress-2.1 {the larger stress on the first device is named} -body {
    set result [simulate first [standin first standin_vcp_drop 0.4 standin_middle_m 1.85]]
    list [near [figure $result stress] 1.9] {*}[lrange [worst_stress $result] 0 1]
} -result {1 mswitch_p vgs}

test stress-2.2 {the larger stress on the last device is named} -body {
    set result [simulate last [standin last standin_vcp_drop 0.35 standin_middle_m 1.9]]
    list [near [figure $result stress] 1.9] [lindex [worst_stress $result] 0]
} -result {1 mrelease_m}

# The switch of half p sees VBS = VCP's drop less VIP, and the late release
# nfet sees the dip of its drain below VSS

test stress-3.1 {the least body margin on the first device is named} -body {
    set result [simulate body_first [standin body_first standin_vcp_drop 0.73 standin_dip 0.25]]
    lassign [worst_body $result] device vbs
    list [near [figure $result body_margin] 0.02] $device [near $vbs 0.28]
} -result {1 mswitch_p 1}

test stress-3.2 {the least body margin on the last device is named} -body {
    set result [simulate body_last [standin body_last standin_vcp_drop 0.7 standin_dip 0.28]]
    lassign [worst_body $result] device vbs
    list [near [figure $result body_margin] 0.02] $device [near $vbs 0.28]
} -result {1 mrelease_late_n 1}

# Boost

test stress-4.1 {a sampler with the first track's boost after reset fails the run} -body {
    set result [simulate reset [standin reset standin_boost_p 0.19 standin_boost_m 0.19]]
    lassign $result code figures log
    list [no_figure $result stress] [no_figure $result boost] [regexp {Error: the boost is 0.19 V} $log]
} -result {1 1 1}

test stress-4.2 {a boost just under 1.0 V fails the run} -body {
    set result [simulate boost_under [standin boost_under standin_boost_p 0.99]]
    list [no_figure $result stress] [no_figure $result body_margin]
} -result {1 1}

test stress-4.3 {a boost just over 1.0 V passes} -body {
    set result [simulate boost_over [standin boost_over standin_boost_m 1.01]]
    near [figure $result boost] 1.01
} -result 1

# A boost that falls with the input leaves the least at the window's top on
# the weaker half p, and one that rises leaves it at the bottom on half m.
# The gate's highest point is then on the other half.

test stress-4.4 {the weaker half p at the window's top sets the boost} -body {
    set result [simulate droop_p [standin droop_p standin_droop 0.1 standin_boost_p 1.4]]
    lmap {row expected} {boost_high 1.355 boost_low 1.445 boost 1.355 gate_body 2.805} {
        near [figure $result $row] $expected
    }
} -result {1 1 1 1}

test stress-4.5 {the weaker half m at the window's bottom sets the boost} -body {
    set result [simulate droop_m [standin droop_m standin_droop -0.1 standin_boost_m 1.4]]
    lmap {row expected} {boost_high 1.445 boost_low 1.355 boost 1.355 gate_body 2.895} {
        near [figure $result $row] $expected
    }
} -result {1 1 1 1}

# Rail presets. With floating rails and 2 kOhm behind each, a rail preset to the edge
# opposite to its input lags the gate, which rises at once to the input plus
# the boost, so the switch of the high input sees its largest VGS there.

proc run_of {result kind} {
    lassign $result code figures log
    set pattern [expr {$kind eq "stress" ? "^largest stress: .*" : "^least body margin: .*"}]
    if {![regexp -line "${pattern}inputs swapped (\\d), rails opposite (\\d)\$" $log -> swapped opposite]} {
        error "no run named for the $kind"
    }
    list $swapped $opposite
}

# Both halves of the stand-in lag alike, so either switch may carry the worst
test stress-4.6 {a rail left at the opposite edge sets the switch's VGS in that run} -body {
    set result [simulate lagging [standin lagging standin_rail_ohm 2000 standin_rail_float 1]]
    lassign [worst_stress $result] device quantity time
    list [expr {[figure $result stress] > 2.0}] [expr {$device in {mswitch_p mswitch_m}}] $quantity \
        [expr {$time >= 479.9 && $time <= 482}] [lindex [run_of $result stress] 1]
} -result {1 1 vgs 1 1}

test stress-4.7 {each polarity runs with both rail presets} -body {
    lassign $result code figures log
    lsort -unique [regexp -all -inline -line {inputs swapped [01], rails opposite [01](?=: mswitch_p)} $log]
} -result {{inputs swapped 0, rails opposite 0} {inputs swapped 0, rails opposite 1} {inputs swapped 1, rails opposite 0} {inputs swapped 1, rails opposite 1}}

# Bad netlists

test stress-5.1 {a missing sampler netlist fails} -body {
    no_figure [simulate missing $cases/sampler_absent.spice] stress
} -result 1

test stress-5.2 {a garbled sampler netlist fails} -body {
    no_figure [simulate garbled $cases/sampler_garbled.spice] stress
} -result 1

test stress-5.3 {a sampler without a net that the bench probes fails} -body {
    set path [standin no_release]
    set text [slurp $path]
    regsub -line {^brelease_late .*$} $text {} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    no_figure [simulate no_release $path] stress
} -result 1

# The stand-in holds every net that the committed deck probes

test stress-5.4 {the stand-in drives every probed net} -body {
    set probed [lsort -unique [regexp -all -inline {v\(xdut\.[a-z0-9_]+\)} [slurp benches/stress.sp]]]
    set driven [slurp $cases/sampler_standin.spice]
    set missing {}
    foreach probe $probed {
        regexp {xdut\.([a-z0-9_]+)} $probe -> net
        if {![regexp -line "^b$net $net VSS " $driven]} {
            lappend missing $net
        }
    }
    list [expr {[llength $probed] > 10}] $missing
} -result {1 {}}

# The writer

proc valdra {args} {
    global work
    set errors [file join $work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] bin/valdra {*}$args 2> $errors} output options]} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : -1}]
    }
    return [list $code [string trim [slurp $errors]]]
}

# Write a sizes file from the test sizes with one substitution
proc sizes_variant {name pattern replacement} {
    global cases work
    set text [slurp $cases/sizes_stress.tcl]
    if {![regsub -line $pattern $text $replacement text]} {
        error "the sizes have no line $pattern"
    }
    set path $work/sizes_$name.tcl
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy the written symbols into a folder of their own
proc symbols {name} {
    global work
    file mkdir $work/$name
    foreach file [glob $work/writer/*.sym] {
        file copy -force $file $work/$name
    }
}

puts "  writing the stress testbench of $cases/sizes_stress.tcl"
valdra schematic --sizes $cases/sizes_stress.tcl --out $work/writer
valdra bench --sizes $cases/sizes_stress.tcl --out $work/writer --decks $work/writer_decks
valdra netlist --schematic $work/writer/tb_stress.sch --out $work/writer_decks

# Transistors of a sizes file's table, lower case as the deck names them
proc transistors {path} {
    set sizes [valdra::read_variable $path sizes sizes]
    set names {}
    foreach entry [valdra::sampler::devices [dict get $sizes sampler]] {
        if {[dict get $entry kind] ne "mim"} {
            lappend names [string tolower [dict get $entry name]]
        }
    }
    return $names
}

# Transistors that the deck measures, from its loop
proc measured {deck} {
    if {![regexp -line {^  foreach device (mswitch.*)$} [slurp $deck] -> names]} {
        error "$deck has no transistor loop"
    }
    return $names
}

test stress-6.1 {the deck measures every transistor of the table, C0 and the rails' load} -body {
    set deck $work/writer_decks/stress.sp
    set text [slurp $deck]
    list [expr {[measured $deck] eq [transistors $cases/sizes_stress.tcl]}] \
        [regexp -line {^xdut vdd 0 vip vim vcp vcm sample sampler$} $text] \
        [regexp -line {^\.param vhigh=1.35 vlow=0.45 swap=0 cunit=75f cgnd=184f$} $text] \
        [regexp -line {^  let inputmswitch_m = v\(vim\)$} $text] \
        [regexp -line {^  let bodymjoin_p = v\(xdut.top_p\)$} $text]
} -result {1 1 1 1 1}

test stress-6.2 {longer delay chain reaches the deck with no other edit} -body {
    set sizes [sizes_variant longer {^(\s+delay_stages\s+)\d+$} "\\16"]
    valdra schematic --sizes $sizes --out $work/longer
    valdra bench --sizes $sizes --out $work/longer --decks $work/longer_decks
    valdra netlist --schematic $work/longer/tb_stress.sch --out $work/longer_decks
    set measured [measured $work/longer_decks/stress.sp]
    list [expr {$measured eq [transistors $sizes]}] [expr {"mdelay6_n" in $measured}] \
        [regexp -line {^  let gatemdelay6_p = v\(xdut.delay_5\)$} [slurp $work/longer_decks/stress.sp]]
} -result {1 1 1}

test stress-6.3 {sizes without the rails' capacitance to ground fail and write nothing} -body {
    set sizes [sizes_variant no_rail {^\s+rail_ground_ff\s+\S+$} {}]
    symbols no_rail
    lassign [valdra bench --sizes $sizes --out $work/no_rail --decks $work/no_rail_decks] code message
    list $code [string match "*dac has no rail_ground_ff*" $message] \
        [llength [glob -nocomplain $work/no_rail/tb_*.sch]] [file exists $work/no_rail_decks]
} -result {1 1 0 0}

test stress-6.4 {a garbled rail capacitance fails} -body {
    set sizes [sizes_variant rail_garbled {^(\s+rail_ground_ff\s+)\S+$} {\1many}]
    symbols rail_garbled
    lassign [valdra bench --sizes $sizes --out $work/rail_garbled --decks $work/rail_garbled_decks] code message
    list $code [string match "*rail_ground_ff is many, not a positive number*" $message]
} -result {1 1}

test stress-6.5 {sizes without a sampler fail} -body {
    set sizes [valdra::read_variable $cases/sizes_stress.tcl sizes sizes]
    dict unset sizes sampler
    set path $work/sizes_no_sampler.tcl
    set channel [open $path w]
    puts $channel [list set sizes $sizes]
    close $channel
    lassign [valdra bench --sizes $path --out $work/writer --decks $work/no_sampler] code message
    list $code [string match "*sizes has no key sampler*" $message] [file exists $work/no_sampler]
} -result {1 1 0}

test stress-6.6 {a sampler symbol without SAMPLE fails} -body {
    symbols no_pin
    set text [slurp $work/no_pin/sampler.sym]
    regsub -line {^B 5 .*name=SAMPLE .*$} $text {} text
    set channel [open $work/no_pin/sampler.sym w]
    puts -nonewline $channel $text
    close $channel
    lassign [valdra bench --sizes $cases/sizes_stress.tcl --out $work/no_pin --decks $work/no_pin_decks] code message
    list $code [string match "*sampler.sym has pins*" $message]
} -result {1 1}

test stress-6.7 {each rail is preset to the middle or to the edge opposite to its input} -body {
    set text [slurp $work/writer_decks/stress.sp]
    list [regexp -line {^vrailp railp 0 \{vmid\+opposite\*\(vlow\+\(vhigh-vlow\)\*swap-vmid\)\}$} $text] \
        [regexp -line {^vrailm railm 0 \{vmid\+opposite\*\(vhigh-\(vhigh-vlow\)\*swap-vmid\)\}$} $text] \
        [regexp -line {^spresetp vcp railp preset 0 preset$} $text] \
        [regexp -line {^if measured ne 4 \* [0-9]+$} $text]
} -result {1 1 1 1}

cleanupTests
