# Sampler track, pedestal and hold benches and the pedestal fit

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::pedestal
set cases tests/cases
set work build/tests/sampler_benches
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
        standin_ohm 1k standin_bump 0 standin_at 0.9 standin_width 0.02 standin_boost_p 1.5 standin_boost_m 1.5
        standin_charge 0 standin_charge_square 0 standin_kick_at 507n standin_leak_ohm 1e18
        standin_vss_ohm 1e18 standin_vdd_ohm 1e18
    } $args]
    set line .param
    dict for {parameter value} $values {
        append line " $parameter=$value"
    }
    set text [slurp $cases/sampler_rc_standin.spice]
    if {![regsub -line {^\.param standin_ohm=.*$} $text $line text]} {
        error "the stand-in has no parameter line"
    }
    file mkdir $work/$name
    set path $work/$name/sampler.spice
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run benches through signoff sim at tt 27 C and return the exit code, the
# figures of values.csv by row, and the output folder
proc simulate {name netlist benches args} {
    global cases work
    set out $work/$name/out
    puts "  $name: [join $benches {, }] on $netlist"
    set code 0
    if {[catch {exec signoff sim $cases/sampler_benches.toml {*}$benches --schematic --corner tt_27 \
            --samples 0 --out $out -D sampler=$netlist {*}$args >& $work/$name.txt} message details]} {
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

proc run_log {result bench} {
    lassign $result code figures out
    slurp $out/spec/$bench/tt_27/run.log
}

# Pairs of the first two captures of every line of a bench's log that matches
proc logged {result bench pattern} {
    set pairs {}
    foreach {line key value} [regexp -all -inline -line $pattern [run_log $result $bench]] {
        dict set pairs $key $value
    }
    return $pairs
}

proc largest {pairs} {
    set worst ""
    dict for {key value} $pairs {
        if {$worst eq "" || $value > [dict get $pairs $worst]} {
            set worst $key
        }
    }
    return $worst
}

# The stand-in's C0 and the capacitance that it adds to each rail
set unit 65e-15
set plate 2e-18

# The committed rails' capacitance, which every deck prints
regexp -line {^\.param .* cgnd=(\S+)f$} [slurp benches/track.sp] -> committed_ff
set ground [expr {$committed_ff * 1e-15 + $plate}]
set loop [expr {$ground + 2 * $unit}]

# SAMPLE rises from 479.9 ns over 0.2 ns and the stand-in's switch is fully
# on at 5 % of the edge, so it conducts from 479.905 ns on average. The
# error is read at 504.3 ns, as SAMPLE starts to fall.
set on 24.395e-9

proc track_mv {resistance input} {
    global loop on
    expr {1e3 * abs($input) * exp(-$on / ($resistance * $loop))}
}

# Resistance that leaves an error at the largest input of 0.8 V
proc track_ohm {error_mv} {
    global loop on
    expr {$on / log(800.0 / $error_mv) / $loop}
}

# Track: one pole R (Cg + 2 C0) from 0 V differential

test sampler_benches-1.1 {track error and time constant of a 10 kOhm stand-in against R (Cg + 2 C0)} -body {
    set result [simulate track [standin track standin_ohm 10k] track]
    list [near [figure $result error] [track_mv 10e3 0.8] 0.01] \
        [near [figure $result tau] [expr {1e9 * 10e3 * $loop}] 0.005] \
        [near [figure $result boost] 1.5 1e-6] [figure $result cgnd_track] \
        [regexp -line {^largest error at input 0.8 V,} [run_log $result track]]
} -result [list 1 1 1 $committed_ff 1]

test sampler_benches-1.2 {a track error just past 0.3125 mV} -body {
    set result [simulate track_past [standin track_past standin_ohm [track_ohm 0.319]] track]
    set error [figure $result error]
    list [expr {$error > 0.3125}] [near $error 0.319 0.01]
} -result {1 1}

test sampler_benches-1.3 {a track error just inside 0.3125 mV} -body {
    set result [simulate track_inside [standin track_inside standin_ohm [track_ohm 0.306]] track]
    set error [figure $result error]
    list [expr {$error < 0.3125}] [near $error 0.306 0.01]
} -result {1 1}

# Half p slower at one level of VIP makes the input that puts VIP there the
# worst, first in the deck's order (+0.1 V) or last (-0.8 V)

foreach {case level input} {first 0.95 0.1 last 0.5 -0.8} {
    test sampler_benches-1.4.$case "the worst track error at input $input V, the $case that the deck runs" -body {
        set result [simulate worst_$case [standin worst_$case standin_ohm 5k standin_bump 1 standin_at $level] track]
        set errors [logged $result track {^input (\S+) V: error (\S+) mV$}]
        set taus [logged $result track {^input (\S+) V: time constant (\S+) ns$}]
        set worst [largest $errors]
        set others [dict remove $errors $worst]
        list [dict size $errors] $worst [near [figure $result error] [dict get $errors $worst] 1e-5] \
            [expr {[dict get $errors $worst] > 10 * [dict get $others [largest $others]]}] \
            [regexp -line "^largest error at input $input V, longest time constant at input $input V," \
                [run_log $result track]] \
            [largest $taus] [near [figure $result tau] [dict get $taus $input] 1e-5]
    } -result [list 6 $input 1 1 1 $input 1]
}

# Boost

test sampler_benches-1.5 {a sampler with the first track's boost after reset fails the run} -body {
    set result [simulate no_boost [standin no_boost standin_boost_p 0.19 standin_boost_m 0.19] track]
    list [no_figure $result error] [no_figure $result boost] \
        [regexp {Error: the boost is 0.19 V} [run_log $result track]]
} -result {1 1 1}

test sampler_benches-1.6 {a boost just under 1.0 V fails the run} -body {
    set result [simulate boost_under [standin boost_under standin_boost_m 0.99] track]
    list [no_figure $result error] [no_figure $result tau]
} -result {1 1}

test sampler_benches-1.7 {a boost just over 1.0 V passes} -body {
    set result [simulate boost_over [standin boost_over standin_boost_p 1.01] track]
    near [figure $result boost] 1.01 1e-6
} -result 1

foreach {case weaker stronger} {p standin_boost_p standin_boost_m m standin_boost_m standin_boost_p} {
    test sampler_benches-1.8.$case "the weaker half $case sets the boost" -body {
        set result [simulate boost_$case [standin boost_$case $weaker 1.2 $stronger 1.4] track]
        set boosts [logged $result track "^input (\\S+) V: mswitch_$case boost (\\S+) V\$"]
        list [near [figure $result boost] 1.2 1e-6] [dict size $boosts] \
            [lsort -unique [lmap {input boost} $boosts {near $boost 1.2 1e-6}]]
    } -result {1 6 1}
}

# Pedestal: charge put on each rail after SAMPLE falls, a (VIN - 0.9 V) on
# both and b (VIP - 0.9 V)^2 more on VCP, leaves a (vin) + b vin^2 / 4 over
# Cg + 2 C0 across C0. The endpoint line has the slope a / (Cg + 2 C0) and
# the offset b FS^2 / 4 / (Cg + 2 C0), and the bend is that offset, at 0 V.

set charge 1e-15
set square 4e-16

test sampler_benches-2.1 {five pedestals, bend, gain and offset of a known charge} -body {
    set result [simulate pedestal [standin pedestal standin_charge $charge standin_charge_square $square] pedestal]
    set full_scale [figure $result full_scale]
    set pedestals [logged $result pedestal {^input (\S+) V: pedestal (\S+) mV$}]
    set tolerance [expr {0.005 * 1e3 * $charge * $full_scale / $loop}]
    set matched [lmap {input value} $pedestals {
        expr {abs($value - 1e3 * ($charge * $input + $square * $input * $input / 4) / $loop) <= $tolerance}
    }]
    set offset [expr {1e3 * $square * $full_scale * $full_scale / 4 / $loop}]
    list [near $full_scale [expr {1.8 / (1 + $committed_ff / 150.0)}] 1e-5] $matched \
        [near [figure $result bend] $offset 0.005] \
        [near [figure $result gain] [expr {100 * $charge / $loop}] 0.005] \
        [near [figure $result offset] $offset 0.005]
} -result {1 {1 1 1 1 1} 1 1 1}

test sampler_benches-2.2 {the deck leaves its five inputs and pedestals in the run folder} -body {
    lassign $result code figures out
    set points [valdra::pedestal::read_points $out/spec/pedestal/tt_27/pedestal.txt]
    list [llength $points] [near [lindex $points 0 0] [expr {-[figure $result full_scale]}] 1e-5]
} -result {5 1}

# Hold: leakage of each rail to its input, with 0.9 V across each, moves C0
# as one pole R (Cg + 2 C0) toward the inputs' -0.9 V, from +0.9 V

proc hold_lsb {resistance} {
    global loop
    expr {1.8 * (1 - exp(-480e-9 / ($resistance * $loop))) / 14.0625e-3}
}

test sampler_benches-3.1 {droop through a 4 GOhm leak of each rail to its input} -body {
    set result [simulate hold [standin hold standin_leak_ohm 4e9] hold]
    list [near [figure $result droop] [hold_lsb 4e9] 0.01] \
        [near [figure $result droop_mv] [expr {14.0625 * [hold_lsb 4e9]}] 0.01] [figure $result lsb]
} -result {1 1 14.0625}

test sampler_benches-3.2 {a droop just past 0.1 code step} -body {
    set resistance [expr {480e-9 / -log(1 - 0.101 * 14.0625e-3 / 1.8) / $loop}]
    set result [simulate hold_past [standin hold_past standin_leak_ohm $resistance] hold]
    set droop [figure $result droop]
    list [expr {$droop > 0.1}] [near $droop 0.101 0.01]
} -result {1 1}

# VCP alone leaking to VSS droops most with VCP high, the first run, and to
# VDD with VCP low, the second. With only VCP leaking, VCP decays as one pole
# R Cg (Cg + 2 C0) / (Cg + C0), and C0 sees Cg / (Cg + C0) of its change.

proc one_rail_lsb {resistance across} {
    global ground unit
    set pole [expr {$resistance * $ground * ($ground + 2 * $unit) / ($ground + $unit)}]
    expr {$across * (1 - exp(-480e-9 / $pole)) * $ground / ($ground + $unit) / 14.0625e-3}
}

foreach {case resistor rail across} {vss standin_vss_ohm 1.35 1.35 vdd standin_vdd_ohm 0.45 1.35} {
    test sampler_benches-3.3.$case "VCP leaking to [string toupper $case] droops most with VCP at $rail V" -body {
        set result [simulate hold_$case [standin hold_$case $resistor 2e9] hold]
        set droops [logged $result hold {^VCP at (\S+) V, VIP at \S+ V: droop (\S+) mV$}]
        set worst [largest $droops]
        list [dict size $droops] [near $worst $rail 1e-3] \
            [near [figure $result droop_mv] [dict get $droops $worst] 1e-5] \
            [near [figure $result droop] [one_rail_lsb 2e9 $across] 0.01]
    } -result {2 1 1 1}
}

# Bad netlists fail every bench

foreach {name sampler dac_unit} [list \
        missing $cases/sampler_absent.spice $cases/dac_unit_standin.spice \
        garbled $cases/sampler_garbled.spice $cases/dac_unit_standin.spice \
        unit_missing [standin unit_missing] $cases/dac_unit_absent.spice \
        unit_garbled [standin unit_garbled] $cases/dac_unit_garbled.spice] {
    test sampler_benches-4.$name "every bench fails with a $name netlist" -body {
        set result [simulate $name $sampler {track pedestal hold} -D dac_unit=$dac_unit]
        lmap row {error tau boost bend gain offset droop} {no_figure $result $row}
    } -result {1 1 1 1 1 1 1}
}

# The pedestal fit, on hand-made sets of five pedestals

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "passed"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "VALDRA"} {
        return "crashed: $message"
    }
    string match $pattern $message
}

proc fitted {fit} {
    lmap key {bend_mv gain_pct offset_mv worst_v} {format %.9g [dict get $fit $key]}
}

test sampler_benches-5.1 {a known bend of 0.2 mV at 0.4 V on a line of 0.05 % and 0.1 mV} -body {
    fitted [valdra::pedestal::fit [valdra::pedestal::read_points $cases/pedestal_bend.txt] 0.8]
} -result {0.2 0.05 0.1 0.4}

# Deviations of 0.15 mV at -0.4 V and 0.25 mV at 0.4 V, and the other way
foreach {case points worst} {
    right {{-0.8 0} {-0.4 0.00015} {0 0} {0.4 -0.00025} {0.8 0}} 0.4
    left {{-0.8 0} {-0.4 -0.00025} {0 0} {0.4 0.00015} {0.8 0}} -0.4
} {
    test sampler_benches-5.2.$case "unequal deviations in both orders, the larger at $worst V" -body {
        list [fitted [valdra::pedestal::fit $points 0.8]] [fitted [valdra::pedestal::fit [lreverse $points] 0.8]]
    } -result [list [list 0.25 0 0 $worst] [list 0.25 0 0 $worst]]
}

test sampler_benches-5.3 {a straight line has no bend} -body {
    set points [lmap input {-1 -0.5 0 0.5 1} {list $input [expr {$input / 1024.0 + 1 / 4096.0}]}]
    set fit [valdra::pedestal::fit $points 1.0]
    list [dict get $fit bend_mv] [expr {[dict get $fit gain_pct] == 100 / 1024.0}] \
        [expr {[dict get $fit offset_mv] == 1e3 / 4096.0}]
} -result {0.0 1 1}

test sampler_benches-5.4 {a missing pedestal file fails} -body {
    fails {valdra::pedestal::read_points $cases/pedestal_absent.txt} "*no such pedestal file*"
} -result 1

test sampler_benches-5.5 {a garbled pedestal file fails and names its line} -body {
    fails {valdra::pedestal::read_points $cases/pedestal_garbled.txt} "*pedestal_garbled.txt:4: not an input and a pedestal*"
} -result 1

test sampler_benches-5.6 {four pedestals fail} -body {
    fails {valdra::pedestal::fit [valdra::pedestal::read_points $cases/pedestal_four.txt] 0.8} "4 pedestals, not 5"
} -result 1

test sampler_benches-5.7 {six pedestals fail} -body {
    fails {valdra::pedestal::fit {{-0.8 0} {-0.4 0} {-0.2 0} {0 0} {0.4 0} {0.8 0}} 0.8} "6 pedestals, not 5"
} -result 1

test sampler_benches-5.8 {inputs that stop short of +/-FS fail} -body {
    fails {valdra::pedestal::fit [valdra::pedestal::read_points $cases/pedestal_unspanned.txt] 0.8} \
        "*not from -FS to +FS*"
} -result 1

test sampler_benches-5.9 {inputs past +/-FS fail} -body {
    fails {valdra::pedestal::fit {{-0.81 0} {-0.4 0} {0 0} {0.4 0} {0.81 0}} 0.8} "*not from -FS to +FS*"
} -result 1

test sampler_benches-5.10 {a repeated input fails} -body {
    fails {valdra::pedestal::fit {{-0.8 0} {0 0} {0 0} {0.4 0} {0.8 0}} 0.8} "*repeat*"
} -result 1

test sampler_benches-5.11 {a pedestal that is not a number fails} -body {
    fails {valdra::pedestal::fit {{-0.8 0} {-0.4 nan} {0 0} {0.4 0} {0.8 0}} 0.8} "*not an input and a pedestal*"
} -result 1

# The command, as signoff runs it after the deck

proc valdra {args} {
    global work
    set errors [file join $work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] bin/valdra {*}$args 2> $errors} output options]} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : -1}]
    }
    return [list $code $output [string trim [slurp $errors]]]
}

test sampler_benches-6.1 {the command prints the fit of a file that spans the sizes' full scale} -body {
    set full_scale [valdra::pedestal::full_scale $cases/sizes_stress.tcl]
    set path $work/spanned.txt
    set channel [open $path w]
    puts $channel "* Deliberate test stand-in: the bend file on the full scale of sizes_stress.tcl"
    foreach fraction {-1 -0.5 0 0.5 1} deviation {0 0 -0.0002 0 0} {
        set input [expr {$fraction * $full_scale}]
        puts $channel "$input [expr {0.0005 * $input + 0.0001 + $deviation}]"
    }
    close $channel
    lassign [valdra pedestal --file $path --sizes $cases/sizes_stress.tcl] code output message
    list $code [near $full_scale [expr {1.8 / (1 + 184 / 150.0)}] 1e-12] \
        [regexp -line {^bend_mv = 0.2$} $output] [regexp -line {^gain_pct = 0.05$} $output] \
        [regexp -line {^offset_mv = 0.1$} $output]
} -result {0 1 1 1 1}

test sampler_benches-6.2 {the command fails on a missing file} -body {
    lassign [valdra pedestal --file $cases/pedestal_absent.txt --sizes $cases/sizes_stress.tcl] code output message
    list $code [string match "*no such pedestal file*" $message] [regexp {bend_mv =} $output]
} -result {1 1 0}

test sampler_benches-6.3 {the command fails on sizes without the rails' capacitance} -body {
    lassign [valdra pedestal --file $cases/pedestal_bend.txt --sizes $cases/sizes_reference.tcl] code output message
    list $code [string match "*dac has no*" $message]
} -result {1 1}

cleanupTests
