# Drawn sampler tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::size
set cases tests/cases
set work build/tests/sampler_layout
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run one bench through signoff sim on the extracted cells and read its figures
proc simulate {name bench corner} {
    global work
    set out $work/$name
    puts "  $name: $bench on the extraction at $corner"
    if {[catch {exec taskset -c 0,1 signoff sim signoff/prs_core.toml $bench --corner $corner --samples 0 \
            --out $out >& $work/$name.txt} message]} {
        error "signoff sim $bench failed: [string range [slurp $work/$name.txt] end-2000 end]"
    }
    set figures {}
    set channel [open $out/spec/values.csv]
    gets $channel
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] row where value
        dict set figures $row $value
    }
    close $channel
    return $figures
}

# Read a figure that a bench prints in its run log
proc printed {name figure} {
    global work
    foreach log [glob -nocomplain $work/$name/spec/*/run.log $work/$name/spec/*/*/run.log] {
        if {[regexp -line "$figure = (\\S+)" [slurp $log] -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "no $figure in the run logs of $name"
}

# Extract the drawn sampler through signoff
proc extracted {} {
    global work
    if {[catch {exec signoff extract signoff/prs_core.toml sampler >& $work/extract.txt}]} {
        error "signoff extract failed: [slurp $work/extract.txt]"
    }
    return build/extracted/sampler.spice
}

# Gate node capacitance beside the boost capacitor, from a small-signal run
# of a netlist of the sampler. SAMPLE is held high and the top plate is
# driven to the input plus the boost, so the join pfet ties the gate to it
# and the bottom plate sits on the input. The current into the top plate
# then charges Cb and everything on the gate side, all of it inside the
# device models or the extracted wiring.
proc gate_node {netlist half input boost corner} {
    global work
    set text [slurp $netlist]
    if {![regexp -line {^\.subckt sampler (.*)$} $text -> ports]} {
        error "$netlist: no subcircuit sampler"
    }
    foreach net [list top_$half bottom_$half gate_$half] {
        if {![regexp "\\m$net\\M" $text]} {
            error "$netlist: no net $net"
        }
    }
    set text [regsub -line {^\.subckt sampler .*$} $text ".subckt sampler $ports top_$half"]
    set folder $work/gate_node_${half}_$corner
    file mkdir $folder
    set channel [open $folder/sampler.spice w]
    puts $channel $text
    close $channel

    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    lassign [dict get {tt_27 {tt 27} ss_125 {ss 125} ff_m40 {ff -40}} $corner] process temperature
    set other [expr {$half eq "p" ? "vim" : "vip"}]
    set lines [list "* Gate node of the sampler, half $half" ".lib \"$library\" $process" ".temp $temperature" \
        ".include sampler.spice" "vdd vdd 0 1.8" "vsample sample 0 1.8" \
        "vin input 0 $input" "v$other far 0 0.9" \
        "vtop top 0 dc [expr {$input + $boost}] ac 1" \
        "vrail rail 0 $input" "vfar farrail 0 0.9"]
    if {$half eq "p"} {
        lappend lines "xdut vdd 0 input far rail farrail sample top sampler"
    } else {
        lappend lines "xdut vdd 0 far input farrail rail sample top sampler"
    }
    lappend lines ".control" "set num_threads=1" "op" "ac lin 1 1meg 1meg" \
        "let cap_ff = 1e15 * abs(imag(i(vtop))) / (2 * pi * 1e6)" "print cap_ff" ".endc" ".end"
    set channel [open $folder/deck.sp w]
    puts $channel [join $lines \n]
    close $channel
    set before [pwd]
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } on error message {
        error "ngspice failed on the gate node deck: $message"
    } finally {
        cd $before
    }
    if {![regexp -line {^cap_ff = (\S+)$} $log -> capacitance] || ![string is double -strict $capacitance]} {
        error "the gate node deck printed no capacitance:\n$log"
    }
    return $capacitance
}

# Boost capacitor of a netlist, from its MIM's w and l with the kit's
# area and perimeter terms
proc boost_cap {netlist half} {
    set process [valdra::size::read_dict design/process.tcl process]
    set area [dict get $process mim area_ff_um2]
    set perimeter [dict get $process mim perimeter_ff_um]
    if {![regexp -line "^\\S+ top_$half bottom_$half sky130_fd_pr__cap_mim_m3_1 (.*)$" [slurp $netlist] -> values]} {
        error "$netlist: no boost capacitor on top_$half"
    }
    if {![regexp {\ml=(\S+)} $values -> length] || ![regexp {\mw=(\S+)} $values -> width]} {
        error "$netlist: the boost capacitor has no w and l"
    }
    expr {$area * $width * $length + 2.0 * $perimeter * ($width + $length)}
}

# Boost against VDD Cb/(Cb + Cp)

set netlist [extracted]

test sampler_layout-1.1 {the boost at both window edges against VDD Cb/(Cb + Cp), Cp from the extraction} -body {
    set figures [simulate stress stress tt_27]
    set cb [boost_cap $netlist p]
    set verdicts {}
    foreach {edge input figure} {high 1.35 stress.boost_high_v low 0.45 stress.boost_low_v} {
        set measured [printed stress boost_${edge}_v]
        set total [gate_node $netlist p $input $measured tt_27]
        set cp [expr {$total - $cb}]
        set predicted [expr {1.8 * $cb / $total}]
        set error [expr {100.0 * ($predicted - $measured) / $measured}]
        puts [format "    %s edge: Cb %.2f fF, Cp %.2f fF, VDD Cb/(Cb + Cp) %.4f V against %.4f V, %+.1f %%" \
            $edge $cb $cp $predicted $measured $error]
        lappend verdicts [expr {abs($error) <= 10}]
    }
    return $verdicts
} -result {1 1}

test sampler_layout-1.2 {the gate node of a netlist without the gate net fails} -body {
    set text [string map {gate_p gone_p} [slurp $netlist]]
    set channel [open $work/no_gate.spice w]
    puts $channel $text
    close $channel
    gate_node $work/no_gate.spice p 0.45 1.2 tt_27
} -returnCodes error -match glob -result {*no net gate_p*}

test sampler_layout-1.3 {a missing netlist fails} -body {
    gate_node $work/absent.spice p 0.45 1.2 tt_27
} -returnCodes error -match glob -result {*absent.spice*}

# Track time constant against Rs (Cg + 2 C0)

# On-resistance of the sizing's switch at a voltage and a boost, taken
# linearly between the characterised boosts
proc resistance {process width corner volts boost} {
    set points {}
    dict for {size curves} [dict get $process sampler] {
        if {abs([dict get $size w] - $width) > 1e-9} continue
        set curve [dict get $curves $corner]
        set kohm ""
        foreach v [dict get $curve volts] r [dict get $curve kohm] {
            if {abs($v - $volts) < 1e-6} {
                set kohm $r
            }
        }
        if {$kohm eq ""} {
            error "no point at $volts V for $size at $corner"
        }
        lappend points [list [dict get $size boost] $kohm]
    }
    set points [lsort -real -index 0 $points]
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower b0 r0
        lassign $upper b1 r1
        if {$boost >= $b0 && $boost <= $b1} {
            return [expr {$r0 + ($r1 - $r0) * ($boost - $b0) / ($b1 - $b0)}]
        }
    }
    error "boost $boost V lies outside the characterised boosts"
}

# The network's slow time constant: each rail to ground through Cg, C0
# between them, each driven through its own switch
proc slow_pole {rp rm cg c0} {
    set gp [expr {1.0 / $rp}]
    set gm [expr {1.0 / $rm}]
    set a [expr {$cg + $c0}]
    set determinant [expr {$a * $a - $c0 * $c0}]
    set m11 [expr {$a * $gp / $determinant}]
    set m12 [expr {$c0 * $gm / $determinant}]
    set m21 [expr {$c0 * $gp / $determinant}]
    set m22 [expr {$a * $gm / $determinant}]
    set trace [expr {$m11 + $m22}]
    set product [expr {$m11 * $m22 - $m12 * $m21}]
    set slowest [expr {($trace - sqrt($trace * $trace - 4.0 * $product)) / 2.0}]
    expr {1.0 / $slowest}
}

test sampler_layout-2.1 {the slow pole of one switch a side, by hand} -body {
    # equal switches: the differential mode has R (Cg + 2 C0)
    list [format %.6f [slow_pole 1e3 1e3 185e-15 75e-15]] [format %.6e [expr {1e3 * (185e-15 + 150e-15)}]]
} -result [list [format %.6f 3.35e-10] 3.350000e-10]

test sampler_layout-2.2 {the track time constant on the extraction against the network's slow pole} -body {
    set figures [simulate track track tt_27]
    set measured [printed track tau_ns]
    set boost [printed track boost_v]
    set process [valdra::size::read_dict design/process.tcl process]
    set sizes [valdra::size::read_dict design/sizes.tcl sizes]
    set targets [valdra::size::read_dict design/targets.tcl targets]
    set limits [valdra::size::read_limits signoff/prs_core.limits.toml]
    set context [valdra::size::context $targets $process $limits]
    set width [dict get $sizes sampler switch w]
    set unit [dict get $sizes dac unit_cap_ff]

    # The bench's rail load, C0's own strapped unit and the open sampler
    set railcap [dict get $context railcap]
    set own [valdra::size::unit_railcap $railcap tt_27 vcm connected $unit 0.84]
    set cg [expr {[dict get $sizes dac rail_ground_ff] + $own + [valdra::size::sampler_rail_ff $context $width]}]
    set rp [resistance $process $width tt_27 1.3 $boost]
    set rm [resistance $process $width tt_27 0.5 $boost]
    set tau [expr {1e9 * [slow_pole [expr {1e3 * $rp}] [expr {1e3 * $rm}] [expr {1e-15 * $cg}] [expr {1e-15 * $unit}]]}]
    puts [format "    track at tt 27 C: %.4f ns from the transient, %.4f ns from the slow pole (%.3f and %.3f kOhm at a %.3f V boost, Cg %.1f fF)" \
        $measured $tau $rp $rm $boost $cg]
    expr {abs($measured - $tau) <= 0.10 * $tau}
} -result 1

cleanupTests
