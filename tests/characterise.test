# Process characterisation tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::characterise

set cases tests/cases
set work build/tests/characterise
file delete -force $work
file mkdir $work

# Run bin/valdra with its progress on our stdout, and return its exit code and standard error
proc valdra {args} {
    global work
    set errors [file join $work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] bin/valdra {*}$args >@ stdout 2> $errors} output options]} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : -1}]
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $code $message]
}

# Evaluate a script with some environment variables changed, an empty value removing one
proc with_environment {changes script} {
    set saved [array get ::env]
    try {
        foreach {name value} $changes {
            if {$value eq ""} {
                unset -nocomplain ::env($name)
            } else {
                set ::env($name) $value
            }
        }
        uplevel 1 $script
    } finally {
        foreach {name value} $changes {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc read_variable {path name} {
    set interpreter [interp create -safe]
    try {
        $interpreter eval [slurp $path]
        return [$interpreter eval [list set $name]]
    } finally {
        interp delete $interpreter
    }
}

# Say how far a figure lies from its reference, and whether that is within the tolerance
proc compare {what value reference tolerance} {
    set offset [expr {($value - $reference) / $reference}]
    puts [format "    %s: %.4g against %.4g, %+.1f %%" $what $value $reference [expr {100 * $offset}]]
    expr {abs($offset) <= $tolerance ? "within" : "$what $value is [format %+.1f [expr {100 * $offset}]] % off $reference"}
}

set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
set library [file join $kit sky130.lib.spice]

# The lines of a kit subcircuit, from its .subckt card to its .ends
proc subcircuit {path name} {
    set text [slurp $path]
    set first [string first ".subckt  $name " $text]
    set last [string first ".ends $name\n" $text $first]
    if {$first < 0 || $last < 0} {
        error "$path: no subcircuit $name"
    }
    string range $text $first $last
}

proc kit_parameter {path name} {
    set pattern {\m}
    append pattern $name {\s*=\s*\{?(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    if {![regexp $pattern [slurp $path] -> value]} {
        error "$path: no parameter $name"
    }
    return $value
}

# Characterise the real targets twice

puts "characterise: running the command on design/targets.tcl"
set start [clock milliseconds]
set first [valdra characterise --targets design/targets.tcl --out $work/process.tcl --work $work/runs]
puts "characterise: first run took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
puts "characterise: running it again for the comparison"
set second [valdra characterise --targets design/targets.tcl --out $work/again.tcl --work $work/runs]

set targets [read_variable design/targets.tcl targets]

test characterise-1.1 {the command succeeds on the real targets and writes a file that parses} -body {
    set process [read_variable $work/process.tcl process]
    list [lindex $first 0] [dict get $process kit]
} -result {0 sky130A}

test characterise-1.2 {the file names its command, targets and kit in its first line} -body {
    lindex [split [slurp $work/process.tcl] \n] 0
} -result {# Written by tclsh bin/valdra characterise from design/targets.tcl and the sky130A models. Do not edit.}

test characterise-1.3 {a second run writes a byte-identical file} -body {
    list [lindex $second 0] [expr {[slurp $work/again.tcl] eq [slurp $work/process.tcl]}]
} -result {0 1}

test characterise-1.4 {the corners are those of the targets, in order} -body {
    set process [read_variable $work/process.tcl process]
    set wanted {}
    dict for {name corner} [dict get $targets corners] {
        lappend wanted $name [list {*}$corner]
    }
    expr {[dict get $process corners] eq $wanted ? "same" : [dict get $process corners]}
} -result same

test characterise-1.5 {every key is present and every figure is a finite number} -body {
    set process [read_variable $work/process.tcl process]
    set wanted {
        {mismatch pfet} {w l samples seed avt_mv_um abeta_pct_um}
        {mismatch nfet} {w l samples seed avt_mv_um abeta_pct_um}
        {capacitance nfet} {l cox_ff_um2 gate_ff_um overlap_ff_um junction_ff_um}
        {capacitance pfet} {l cox_ff_um2 gate_ff_um overlap_ff_um junction_ff_um}
        mim {area_ff_um2 perimeter_ff_um}
        {noise nfet} {w l vs vg vd frequency}
    }
    foreach name [dict keys [dict get $targets corners]] {
        lappend wanted [list noise nfet corners $name] {temp id_ua gm_us density_a2hz gamma}
    }
    set faults {}
    foreach {path keys} $wanted {
        foreach key $keys {
            if {![dict exists $process {*}$path $key]} {
                lappend faults "no $path $key"
            } elseif {![string is double -strict [dict get $process {*}$path $key]]} {
                lappend faults "$path $key is [dict get $process {*}$path $key]"
            }
        }
    }
    return $faults
} -result {}

test characterise-1.6 {every switch candidate has volts over the node window, kohm and leakage at every corner} -body {
    set process [read_variable $work/process.tcl process]
    set switches [dict get $targets switches]
    set window [dict get $targets converter window]
    set faults {}
    set count 0
    foreach width [dict get $switches nfet_widths] {
        foreach length [dict get $switches lengths] {
            set size [list wn $width wp [format %.4g [expr {[dict get $switches pfet_ratio] * $width}]] l $length]
            if {![dict exists $process switches $size]} {
                lappend faults "no candidate $size"
                continue
            }
            incr count
            dict for {name corner} [dict get $targets corners] {
                if {![dict exists $process switches $size $name]} {
                    lappend faults "no $name for $size"
                    continue
                }
                set figures [dict get $process switches $size $name]
                set volts [dict get $figures volts]
                set kohm [dict get $figures kohm]
                if {[lindex $volts 0] != [dict get $window low] || [lindex $volts end] != [dict get $window high]
                        || [llength $kohm] != [llength $volts]} {
                    lappend faults "$size $name sweeps [llength $volts] points from [lindex $volts 0] to [lindex $volts end] V"
                }

                # Steps of the sweep, of which only the last may be short
                foreach previous [lrange $volts 0 end-1] next [lrange $volts 1 end] {
                    if {$next <= $previous || $next - $previous > [dict get $switches step] + 1e-6} {
                        lappend faults "$size $name steps from $previous to $next V"
                    }
                }
                foreach value [list {*}$kohm [dict get $figures leakage_pa]] {
                    if {![string is double -strict $value] || $value <= 0} {
                        lappend faults "$size $name has $value"
                    }
                }
            }
        }
    }
    list $count [dict size [dict get $process switches]] $faults
} -result {12 12 {}}

test characterise-1.7 {every sampler width and boost has a curve over the node window at every corner, and leakage at the hot ones} -body {
    set process [read_variable $work/process.tcl process]
    set sampler [dict get $targets sampler]
    set window [dict get $targets converter window]
    set hot {ss_125 ff_125 ff_125_1v62}
    set faults {}
    set count 0
    foreach width [dict get $sampler widths] {
        foreach boost [dict get $sampler boosts] {
            set size [list w $width l [dict get $sampler l] boost $boost]
            if {![dict exists $process sampler $size]} {
                lappend faults "no sampler $size"
                continue
            }
            incr count
            dict for {name corner} [dict get $targets corners] {
                if {![dict exists $process sampler $size $name]} {
                    lappend faults "no $name for sampler $size"
                    continue
                }
                set figures [dict get $process sampler $size $name]
                set volts [dict get $figures volts]
                set kohm [dict get $figures kohm]
                if {[lindex $volts 0] != [dict get $window low] || [lindex $volts end] != [dict get $window high]
                        || [llength $kohm] != [llength $volts]} {
                    lappend faults "sampler $size $name sweeps [llength $volts] points from [lindex $volts 0] to [lindex $volts end] V"
                }
                foreach previous [lrange $volts 0 end-1] next [lrange $volts 1 end] {
                    if {$next <= $previous || $next - $previous > [dict get $sampler step] + 1e-6} {
                        lappend faults "sampler $size $name steps from $previous to $next V"
                    }
                }
                set values $kohm
                if {$name in $hot} {
                    lappend values [dict get $figures leakage_pa]
                } elseif {[dict exists $figures leakage_pa]} {
                    lappend faults "sampler $size has leakage at $name"
                }
                foreach value $values {
                    if {![string is double -strict $value] || $value <= 0} {
                        lappend faults "sampler $size $name has $value"
                    }
                }
            }
        }
    }
    set expected [expr {[llength [dict get $sampler widths]] * [llength [dict get $sampler boosts]]}]
    puts "    $count of $expected sampler curves, [dict size [dict get $process sampler]] in the process file"
    list [expr {$count == $expected}] [expr {[dict size [dict get $process sampler]] == $expected}] $faults
} -result {1 1 {}}

test characterise-1.8 {every corner has its own noise figures, at its own temperature and in the targets' order} -body {
    set process [read_variable $work/process.tcl process]
    set corners [dict get $process noise nfet corners]
    set faults {}
    dict for {name corner} [dict get $targets corners] {
        set figures [dict get $corners $name]
        if {[dict get $figures temp] != [dict get $corner temp]} {
            lappend faults "$name at [dict get $figures temp] C"
        }
        set kelvin [expr {[dict get $corner temp] + 273.15}]
        set gamma [expr {[dict get $figures density_a2hz] / (4 * 1.380649e-23 * $kelvin * 1e-6 * [dict get $figures gm_us])}]
        if {abs($gamma / [dict get $figures gamma] - 1) > 1e-3} {
            lappend faults "$name gamma [dict get $figures gamma] against $gamma from its density"
        }
    }
    set gammas [lmap {name figures} $corners {format "%s %.3g" $name [dict get $figures gamma]}]
    puts "    gamma by corner: [join $gammas {, }]"
    list [expr {[dict keys $corners] eq [dict keys [dict get $targets corners]]}] $faults
} -result {1 {}}

# Hand checks

test characterise-2.1 {Cox lies within 15 % of 3.9 eps0 / toxe of the model cards} -body {
    set process [read_variable $work/process.tcl process]
    set verdicts {}
    foreach kind {nfet pfet} {
        # toxe of the sky130_fd_pr__*_01v8 subcircuit in models_fet.spice, which must be one value over all bins
        set block [subcircuit $kit/continuous/models_fet.spice sky130_fd_pr__${kind}_01v8]
        set values [lsort -unique -real [lmap {- value} [regexp -all -inline {toxe = (\S+)} $block] {set value}]]
        if {[llength $values] != 1} {
            lappend verdicts "$kind toxe takes [llength $values] values"
            continue
        }
        set cox [expr {3.9 * 8.8541878128e-12 / [lindex $values 0] * 1e3}]
        lappend verdicts [compare "$kind cox_ff_um2" [dict get $process capacitance $kind cox_ff_um2] $cox 0.15]
    }
    return $verdicts
} -result {within within}

test characterise-2.2 {AVT lies within 20 % of the kit's mismatch parameter with its geometry factor} -body {
    set process [read_variable $work/process.tcl process]
    # mismatch_factor as the tt_mm section of the library sets it
    set text [slurp $library]
    if {![regexp {\n\.lib tt_mm\n(.*?)\n\.endl tt_mm} $text -> section]
            || ![regexp -line {^\.param mismatch_factor\s*=\s*(\S+)$} $section -> mismatch_factor]} {
        return "no mismatch_factor in the tt_mm section of $library"
    }
    set verdicts {}

    # pfet: delvto adds sw_mm_vth0 / sqrt(l w mult) with no other geometry factor
    set block [subcircuit $kit/continuous/models_fet.spice sky130_fd_pr__pfet_01v8]
    set term {sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
    if {![regexp -line {^\+ delvto = (.*)$} $block -> delvto] || [string first $term $delvto] < 0} {
        lappend verdicts "pfet delvto does not hold $term"
    } else {
        set parameter [kit_parameter $kit/continuous/models_global.spice sw_mm_vth0_sky130_fd_pr__pfet_01v8]
        lappend verdicts [compare "pfet avt_mv_um" [dict get $process mismatch pfet avt_mv_um] \
            [expr {$parameter * $mismatch_factor * 1e3}] 0.20]
    }

    # nfet: the mismatch term sits in swx_vth, which delvto scales by a factor of W and L
    set block [subcircuit $kit/continuous/models_fet.spice sky130_fd_pr__nfet_01v8]
    set term {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
    if {[string first $term $block] < 0 || ![regexp -line {^\+ delvto = \{swx_vth\*([()0-9.*/+wl]+)\}$} $block -> factor]} {
        lappend verdicts "nfet swx_vth or delvto is not in the expected form"
    } else {
        set w [dict get $targets mismatch nfet w]
        set l [dict get $targets mismatch nfet l]
        set factor [expr [string map [list w $w l $l] $factor]]
        set parameter [kit_parameter $kit/continuous/models_global.spice sw_mm_vth0_sky130_fd_pr__nfet_01v8]
        lappend verdicts [compare "nfet avt_mv_um" [dict get $process mismatch nfet avt_mv_um] \
            [expr {$parameter * $mismatch_factor * $factor * 1e3}] 0.20]
    }
    return $verdicts
} -result {within within}

test characterise-2.3 {the MIM area capacitance lies within 5 % of sw_cap_mim_ca} -body {
    set process [read_variable $work/process.tcl process]
    set area [kit_parameter $kit/continuous/parameters_cap_nom.spice sw_cap_mim_ca]
    compare "area_ff_um2" [dict get $process mim area_ff_um2] [expr {$area * 1e15}] 0.05
} -result within

# Drain and source of a device with 0.29 um of contacted diffusion at each end
proc drawn {width} {
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Charge 1 pF through the switch by a 2 mV step about the sweep point, and take R from the 63 % time
test characterise-2.4 {the on-resistance matches the RC time constant of a transient within 10 %} -body {
    set process [read_variable $work/process.tcl process]
    set corner [dict get $targets corners tt_27]
    set vdd [dict get $corner vdd]
    set size {wn 0.42 wp 0.84 l 0.15}
    set figures [dict get $process switches $size tt_27]
    set point 0.9
    set index [lsearch -real [dict get $figures volts] $point]
    if {$index < 0} {
        return "no sweep point at $point V in [dict get $figures volts]"
    }
    set resistance [expr {[lindex [dict get $figures kohm] $index] * 1e3}]

    set capacitance 1e-12
    set low [expr {$point - 1e-3}]
    set high [expr {$point + 1e-3}]
    set level [expr {$low + ($high - $low) * (1 - exp(-1))}]
    set folder $work/transient
    file mkdir $folder
    set channel [open $folder/.spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $channel
    set channel [open $folder/deck.sp w]
    puts $channel [join [list \
        "* Transmission gate charging a capacitor" \
        ".lib \"$library\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vdd vdd 0 $vdd" \
        "vgp gate_p 0 0" \
        "vin a 0 pwl(0 $low 1n $low 1.001n $high)" \
        "xn a vdd b 0 sky130_fd_pr__nfet_01v8 w=[dict get $size wn] l=[dict get $size l] [drawn [dict get $size wn]]" \
        "xp a gate_p b vdd sky130_fd_pr__pfet_01v8 w=[dict get $size wp] l=[dict get $size l] [drawn [dict get $size wp]]" \
        "cload b 0 $capacitance" \
        ".control" \
        "tran 0.01n [expr {1e-9 + 10 * $resistance * $capacitance}] 0 0.01n" \
        "meas tran crossing when v(b)=$level rise=1" \
        "print crossing" \
        ".endc" \
        ".end"] \n]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^crossing = (\S+)$} $log -> crossing]} {
        return "the transient printed no crossing:\n$log"
    }
    set measured [expr {($crossing - 1.0005e-9) / $capacitance}]
    compare "on-resistance at $point V from the transient" $measured $resistance 0.10
} -result within

# Discharge 1 pF from 0.91 V into the input at 0.9 V through the sampler, its
# gate stepping with the input, and take R from the 1/e time
test characterise-2.6 {the sampler's on-resistance matches the RC time constant of a transient within 10 %} -body {
    set process [read_variable $work/process.tcl process]
    set corner [dict get $targets corners tt_27]
    set size {w 1.0 l 0.15 boost 1.4}
    set boost [dict get $size boost]
    set figures [dict get $process sampler $size tt_27]
    set point 0.9
    set index [lsearch -real [dict get $figures volts] $point]
    if {$index < 0} {
        return "no sweep point at $point V in [dict get $figures volts]"
    }
    set resistance [expr {[lindex [dict get $figures kohm] $index] * 1e3}]

    set capacitance 1e-12
    set high [expr {$point + 10e-3}]
    set level [expr {$point + ($high - $point) * exp(-1)}]
    set folder $work/sampler_transient
    file mkdir $folder
    set channel [open $folder/.spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $channel
    set channel [open $folder/deck.sp w]
    puts $channel [join [list \
        "* Sampler switch discharging a capacitor" \
        ".lib \"$library\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vin a 0 pwl(0 $high 1n $high 1.001n $point)" \
        "vgate gate 0 pwl(0 [expr {$high + $boost}] 1n [expr {$high + $boost}] 1.001n [expr {$point + $boost}])" \
        "xs a gate b 0 sky130_fd_pr__nfet_01v8 w=[dict get $size w] l=[dict get $size l] [drawn [dict get $size w]]" \
        "cload b 0 $capacitance" \
        ".control" \
        "tran 1p [expr {1e-9 + 10 * $resistance * $capacitance}] 0 1p" \
        "meas tran crossing when v(b)=$level fall=1" \
        "print crossing" \
        ".endc" \
        ".end"] \n]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^crossing = (\S+)$} $log -> crossing]} {
        return "the transient printed no crossing:\n$log"
    }
    set measured [expr {($crossing - 1.0005e-9) / $capacitance}]
    compare "sampler on-resistance at $point V from the transient" $measured $resistance 0.10
} -result within

# Hold an open gate's terminals at the window's edges both ways, then at the rails
test characterise-2.5 {the leakage matches a deck of its own within 20 %, and lies 100x below the current with the rails across} -body {
    set process [read_variable $work/process.tcl process]
    set corner [dict get $targets corners ff_125]
    set vdd [dict get $corner vdd]
    set window [dict get $targets converter window]
    set low [dict get $window low]
    set high [dict get $window high]
    set size {wn 0.84 wp 1.68 l 0.15}
    set figure [expr {[dict get $process switches $size ff_125 leakage_pa] * 1e-12}]

    # Write the deck
    set folder $work/leakage
    file mkdir $folder
    set channel [open $folder/.spiceinit w]
    puts $channel "set ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    set states [list window $high $low reverse $low $high rail $vdd 0]

    # Lower gmin to 1e-15 S as the characterise deck does, because the default adds about 1 pA a junction
    set lines [list \
        "* Open transmission gate at [dict get $corner process] [dict get $corner temp] C" \
        ".lib \"$library\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".option gmin=1e-15" \
        "vdd vdd 0 $vdd" \
        "vgn gate_n 0 0" \
        "vgp gate_p 0 $vdd" \
        "va a 0 0" \
        "vb b 0 0" \
        "xn a gate_n b 0 sky130_fd_pr__nfet_01v8 w=[dict get $size wn] l=[dict get $size l] [drawn [dict get $size wn]]" \
        "xp a gate_p b vdd sky130_fd_pr__pfet_01v8 w=[dict get $size wp] l=[dict get $size l] [drawn [dict get $size wp]]" \
        ".control" \
        "set num_threads=1"]
    foreach {state a b} $states {
        lappend lines "alter va dc = $a" "alter vb dc = $b" "op" \
            "let ${state}_a = i(va)" "let ${state}_b = i(vb)" "print ${state}_a" "print ${state}_b"
    }
    lappend lines ".endc" ".end"
    set channel [open $folder/deck.sp w]
    puts $channel [join $lines \n]
    close $channel

    # Run it
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp 2>@1} log]
    } finally {
        cd $here
    }
    if {$status} {
        return "ngspice did not run the leakage deck:\n$log"
    }

    # Take the larger terminal current of each pair of states
    set currents [dict create]
    foreach {state a b} $states {
        foreach terminal {a b} {
            if {![regexp -line "^${state}_$terminal = (\\S+)\$" $log -> value]
                    || ![string is double -strict $value]} {
                return "the leakage deck printed no ${state}_$terminal:\n$log"
            }
            dict lappend currents $state [expr {abs($value)}]
        }
    }
    set leakage [tcl::mathfunc::max {*}[dict get $currents window] {*}[dict get $currents reverse]]
    set rail [tcl::mathfunc::max {*}[dict get $currents rail]]
    puts [format "    %s at ff_125: window %.4g pA, rails %.4g pA, ratio %.0f" $size \
        [expr {$leakage * 1e12}] [expr {$rail * 1e12}] [expr {$rail / $leakage}]]
    list [compare "leakage_pa of $size at ff_125" [expr {$figure * 1e12}] [expr {$leakage * 1e12}] 0.20] \
        [expr {$rail >= 100 * max($leakage, $figure) ? "below" : "rail current $rail A is not 100x the window's [expr {max($leakage, $figure)}] A"}]
} -result {within below}

# Bad inputs, which must fail with a message and write nothing

proc leaves_nothing {out} {
    expr {![file exists $out] && ![file exists $out.partial]}
}

set narrow [list --targets $cases/targets_narrow_window.tcl --work $work/narrow]

test characterise-3.1 {a kit that is not under PDK_ROOT fails} -body {
    lassign [valdra characterise {*}$narrow --kit nokit --out $work/nokit.tcl] code message
    list $code [string match "*kit nokit: no folder*" $message] [leaves_nothing $work/nokit.tcl]
} -result {1 1 1}

test characterise-3.2 {an unknown option fails} -body {
    lassign [valdra characterise {*}$narrow --colour red --out $work/option.tcl] code message
    list $code [string match "*unknown option --colour*" $message] [leaves_nothing $work/option.tcl]
} -result {1 1 1}

test characterise-3.3 {a missing targets file fails} -body {
    lassign [valdra characterise --targets $cases/targets_absent.tcl --out $work/absent.tcl] code message
    list $code [string match "*targets_absent.tcl: no such targets file*" $message] \
        [leaves_nothing $work/absent.tcl]
} -result {1 1 1}

test characterise-3.4 {a targets file that does not parse fails} -body {
    lassign [valdra characterise --targets $cases/targets_garbled.tcl --out $work/garbled.tcl] code message
    list $code [string match "*targets_garbled.tcl: does not parse as Tcl*" $message] \
        [leaves_nothing $work/garbled.tcl]
} -result {1 1 1}

test characterise-3.5 {a targets file without the switches key fails} -body {
    lassign [valdra characterise --targets $cases/targets_no_switches.tcl --out $work/keys.tcl] code message
    list $code [string match "*targets has no key switches*" $message] [leaves_nothing $work/keys.tcl]
} -result {1 1 1}

test characterise-3.11 {a noise bias of a device kind other than nfet or pfet fails} -body {
    lassign [valdra characterise --targets $cases/targets_noise_kind.tcl --out $work/noise_kind.tcl] code message
    list $code [string match "*noise_bias kind is 'mosfet', not nfet or pfet*" $message] \
        [leaves_nothing $work/noise_kind.tcl]
} -result {1 1 1}

test characterise-3.6 {an ngspice that exits non-zero fails the command} -body {
    with_environment [list PATH [file normalize $cases/ngspice_fails]:$env(PATH)] {
        lassign [valdra characterise {*}$narrow --out $work/fails.tcl] code message
    }
    list $code [string match "*ngspice run mismatch exited with status 1*failing as the test asks*" $message] \
        [leaves_nothing $work/fails.tcl]
} -result {1 1 1}

test characterise-3.7 {an ngspice that prints nothing fails the command} -body {
    with_environment [list PATH [file normalize $cases/ngspice_silent]:$env(PATH)] {
        lassign [valdra characterise {*}$narrow --out $work/silent.tcl] code message
    }
    list $code [string match "*ngspice run mismatch printed no figure*" $message] \
        [leaves_nothing $work/silent.tcl]
} -result {1 1 1}

test characterise-3.8 {an ngspice that reports a singular matrix but exits 0 fails the command} -body {
    with_environment [list PATH [file normalize $cases/ngspice_singular]:$env(PATH)] {
        lassign [valdra characterise {*}$narrow --out $work/singular.tcl] code message
    }
    list $code [string match "*ngspice run mismatch did not converge: Warning: singular matrix*" $message] \
        [leaves_nothing $work/singular.tcl]
} -result {1 1 1}

test characterise-3.9 {a PATH without ngspice fails} -body {
    file mkdir $work/empty
    with_environment [list PATH [file normalize $work/empty]] {
        lassign [valdra characterise {*}$narrow --out $work/path.tcl] code message
    }
    list $code [string match "*ngspice is not on PATH*" $message] [leaves_nothing $work/path.tcl]
} -result {1 1 1}

test characterise-3.10 {an unset PDK_ROOT fails} -body {
    with_environment {PDK_ROOT {}} {
        lassign [valdra characterise {*}$narrow --out $work/root.tcl] code message
    }
    list $code [string match "*PDK_ROOT is not set*" $message] [leaves_nothing $work/root.tcl]
} -result {1 1 1}

# Reading of ngspice's printed figures

proc figure_error {text name} {
    set run [dict create name probe log probe.log figures [valdra::characterise::parse $text]]
    if {[catch {valdra::characterise::series $run $name} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

test characterise-4.1 {a scalar and a vector over several lines are read} -body {
    list [figure_error "x = 1.5e-03\n" x] \
        [figure_error "v = (  1.0e+00\t2.0e+00\n\t3.0e+00\t)\n" v]
} -result {{ok 1.5e-03} {ok {1.0e+00 2.0e+00 3.0e+00}}}

test characterise-4.2 {a figure that is not a finite number fails} -body {
    lindex [figure_error "x = nan\n" x] 0
} -result VALDRA

test characterise-4.3 {a vector without its closing parenthesis fails} -body {
    lindex [figure_error "v = (  1.0e+00\t2.0e+00\n" v] 0
} -result VALDRA

test characterise-4.4 {a missing figure fails} -body {
    figure_error "x = 1.0\n" y
} -result {VALDRA {ngspice run probe printed no figure y (log in probe.log)}}

# Leakage is the larger of the two directions, whichever is printed first
proc leakage {first second} {
    set targets {
        corners {hot {name hot process tt temp 27 vdd 1.8}}
        switches {step 0.05 low 0.45 high 0.55 candidates {{w 0.42 l 0.15 wp 0.84}}}
    }
    set figures [dict create volts {0.45 0.5 0.55} ron_0 {1e3 2e3 3e3} leak_high_a_0 $first leak_high_b_0 $second]
    set printed [dict create hot [dict create name hot log probe.log figures $figures]]
    set switches [valdra::characterise::switch_figures $printed $targets]
    dict get $switches {wn 0.42 wp 0.84 l 0.15} hot
}

test characterise-4.5 {the leakage is the larger direction in either order, and R is read in kOhm} -body {
    list [format %.4g [dict get [leakage 2e-12 5e-12] leakage_pa]] \
        [format %.4g [dict get [leakage 5e-12 2e-12] leakage_pa]] [dict get [leakage 5e-12 2e-12] kohm] \
        [dict get [leakage 5e-12 2e-12] volts]
} -result {5 5 {1.0 2.0 3.0} {0.45 0.5 0.55}}

test characterise-4.6 {a sweep with a point missing fails} -body {
    set targets {
        corners {hot {name hot process tt temp 27 vdd 1.8}}
        switches {step 0.05 low 0.45 high 0.55 candidates {{w 0.42 l 0.15 wp 0.84}}}
    }
    set figures [dict create volts {0.45 0.5} ron_0 {1e3 2e3} leak_high_a_0 1e-12 leak_high_b_0 1e-12]
    set printed [dict create hot [dict create name hot log probe.log figures $figures]]
    list [catch {valdra::characterise::switch_figures $printed $targets} message] $message
} -result {1 {ngspice run hot swept 2 points, not 3}}

test characterise-4.7 {a step that does not divide the window ends the sweep on its top} -body {
    set targets {
        corners {hot {name hot process tt temp 27 vdd 1.8}}
        switches {step 0.05 low 0.45 high 0.57 candidates {{w 0.42 l 0.15 wp 0.84}}}
    }
    set figures [dict create volts {0.45 0.5 0.55 0.57} ron_0 {1e3 2e3 3e3 4e3} leak_high_a_0 1e-12 leak_high_b_0 1e-12]
    set printed [dict create hot [dict create name hot log probe.log figures $figures]]
    set switches [valdra::characterise::switch_figures $printed $targets]
    dict get $switches {wn 0.42 wp 0.84 l 0.15} hot volts
} -result {0.45 0.5 0.55 0.57}

test characterise-4.8 {the deck opens the gates with the window's edges on the terminals, both ways} -body {
    set corner {name hot process tt temp 27 vdd 1.8}
    set switches {step 0.05 low 0.45 high 1.35 candidates {{w 0.42 l 0.15 wp 0.84}}}
    lassign [valdra::characterise::switch_parts $corner $switches] netlist control
    set opens {}
    foreach {- a b} [regexp -all -inline {alter va0 dc = (\S+)\nalter vb0 dc = (\S+)\nop\n} $control] {
        lappend opens [format %.3f $a] [format %.3f $b]
    }
    list [regexp {bcommon common 0 v = min\(0.45 \+ v\(index\)\*0.05, 1.35\)} $netlist] \
        [regexp {alter vindex dc = 0\nalter vgn dc = 0\nalter vgp dc = 1.8\n} $control] $opens
} -result {1 1 {0.900 0.000 0.000 -0.900}}

# Sampler figures from printed runs, one width and boost at a hot and a cold corner
proc sampler_printed {hot cold} {
    set runs [dict create]
    foreach {name figures} [list hot $hot cold $cold] {
        dict set runs sampler-$name [dict create name sampler-$name log probe.log figures $figures]
    }
    return $runs
}

set sampler_targets {
    corners {hot {name hot process ff temp 125 vdd 1.8} cold {name cold process ss temp -40 vdd 1.8}}
    sampler {step 0.05 low 0.45 high 0.55 l 0.15 widths {1.0} boosts {1.4} hot hot}
}

proc sampler_leakage {first second} {
    global sampler_targets
    set sweep {sampler_volts {0.45 0.5 0.55} sampler_ron_0 {1e3 2e3 3e3}}
    set printed [sampler_printed \
        [dict create {*}$sweep sampler_leak_high_a_0 $first sampler_leak_high_b_0 $second] $sweep]
    valdra::characterise::sampler_figures $printed $sampler_targets
}

test characterise-4.9 {the sampler's leakage is the larger direction in either order, at the hot corner only} -body {
    set one [sampler_leakage 2e-12 5e-12]
    set other [sampler_leakage 5e-12 2e-12]
    set size {w 1.0 l 0.15 boost 1.4}
    list [format %.4g [dict get $one $size hot leakage_pa]] [format %.4g [dict get $other $size hot leakage_pa]] \
        [dict get $other $size hot kohm] [dict keys [dict get $other $size cold]]
} -result {5 5 {1.0 2.0 3.0} {volts kohm}}

test characterise-4.10 {a sampler sweep with a point missing, a garbled resistance or no leakage fails} -body {
    set leakage {sampler_leak_high_a_0 1e-12 sampler_leak_high_b_0 1e-12}
    set sweep {sampler_volts {0.45 0.5 0.55} sampler_ron_0 {1e3 2e3 3e3}}
    set messages {}
    foreach {hot cold} [list \
        [dict create {*}$sweep {*}$leakage] {sampler_volts {0.45 0.5} sampler_ron_0 {1e3 2e3}} \
        [dict create {*}$sweep {*}$leakage] {sampler_volts {0.45 0.5 0.55} sampler_ron_0 {1e3 nan 3e3}} \
        [dict create {*}$sweep sampler_leak_high_a_0 1e-12] $sweep] {
        catch {valdra::characterise::sampler_figures [sampler_printed $hot $cold] $sampler_targets} message
        lappend messages $message
    }
    join $messages \n
} -result {ngspice run sampler-cold swept 2 points, not 3
ngspice run sampler-cold printed sampler_ron_0 = nan, not a finite number (log in probe.log)
ngspice run sampler-hot printed no figure sampler_leak_high_b_0 (log in probe.log)}

test characterise-4.11 {the sampler deck holds each gate at the input plus its boost, and opens it both ways at a hot corner} -body {
    set sampler {step 0.05 low 0.45 high 1.35 l 0.15 widths {0.5 1.0} boosts {1.2 1.4} hot hot}
    lassign [valdra::characterise::sampler_parts 1 $sampler] netlist control
    lassign [valdra::characterise::sampler_parts 0 $sampler] cold_netlist cold_control
    set opens {}
    foreach {- a b} [regexp -all -inline {alter vsla1 dc = (\S+)\nalter vslb1 dc = (\S+)\n} $control] {
        lappend opens $a $b
    }
    list [regexp -all {bsampler_gate\d sampler_gate\d 0 v = v\(sampler_input\) \+ 1\.[24]\n} $netlist] \
        [regexp {xs3 sa3 sampler_gate1 sb3 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 } $netlist] \
        [regexp {xsl1 sla1 0 slb1 0 sky130_fd_pr__nfet_01v8 w=1.0 } $netlist] $opens \
        [regexp {xsl|alter} $cold_netlist$cold_control]
} -result {2 1 1 {1.35 0.45 0.45 1.35} 0}

test characterise-4.12 {the hot corners are those at the highest temperature, in either order} -body {
    list [valdra::characterise::hot_corners {a {temp 125} b {temp 27} c {temp 125}}] \
        [valdra::characterise::hot_corners {a {temp 27} b {temp 125}}] \
        [valdra::characterise::hot_corners {a {temp -40}}]
} -result {{a c} b a}

test characterise-4.13 {every corner's deck holds the noise device, and only the reference's the capacitance testbenches} -body {
    set parsed [valdra::characterise::read_targets design/targets.tcl]
    set decks {}
    foreach name {tt_27 ss_125 ff_m40} {
        set deck [valdra::characterise::corner_deck /kit.lib [dict get $parsed corners $name] $parsed]
        lappend decks $name [regexp -line {^xnoise noise_drain noise_gate noise_source 0 sky130_fd_pr__nfet_01v8 } $deck] \
            [regexp -line {^noise v\(noise_out\) vnoise_gate lin 1 1e8 1e8$} $deck] [regexp -line {^xmim1 } $deck] \
            [regexp -line "^\\.temp [dict get $parsed corners $name temp]\$" $deck]
    }
    return $decks
} -result {tt_27 1 1 1 1 ss_125 1 1 0 1 ff_m40 1 1 0 1}

# Noise figures of one corner from printed figures: 4 k T gm x 1.5 at 125 C
test characterise-4.14 {gamma is taken against 4kT gm at the corner's own temperature} -body {
    set gm 2e-3
    set figures [dict create onoise_spectrum [expr {sqrt(4 * 1.380649e-23 * 398.15 * $gm * 1.5)}] \
        [valdra::characterise::inner xnoise nfet id] 3e-4 [valdra::characterise::inner xnoise nfet gm] $gm]
    set run [dict create name hot log probe.log figures $figures]
    set result [valdra::characterise::noise_figures $run {name hot process ss temp 125 vdd 1.8} nfet]
    list [dict get $result temp] [format %.6f [dict get $result gamma]] [format %.4g [dict get $result id_ua]] \
        [format %.4g [dict get $result gm_us]]
} -result {125 1.500000 300 2000}

test characterise-4.15 {a corner whose noise run printed no gm fails, naming the run} -body {
    set run [dict create name cold log probe.log figures [dict create onoise_spectrum 1e-11 \
        [valdra::characterise::inner xnoise nfet id] 3e-4]]
    list [catch {valdra::characterise::noise_figures $run {name cold process ff temp -40 vdd 1.8} nfet} message] $message
} -result {1 {ngspice run cold printed no figure @m.xnoise.msky130_fd_pr__nfet_01v8[gm] (log in probe.log)}}

# Node window

# Read a targets file, and return ok and the switches or the error code and message
proc window_error {name} {
    global cases
    if {[catch {valdra::characterise::read_targets $cases/$name.tcl} result options]} {
        return [list [lindex [dict get $options -errorcode] 0] $result]
    }
    return [list ok [dict remove [dict get $result switches] candidates]]
}

test characterise-5.1 {a window whose top reaches a corner's vdd fails the command, naming the window and the corner} -body {
    lassign [valdra characterise --targets $cases/targets_window_at_vdd.tcl --out $work/at_vdd.tcl \
        --work $work/at_vdd] code message
    list $code [string match "*converter window reaches 1.62 V, not below the vdd of corner ff_125_1v62" $message] \
        [leaves_nothing $work/at_vdd.tcl]
} -result {1 1 1}

test characterise-5.2 {a window 1 mV below the lowest vdd is read} -body {
    window_error targets_window_inside
} -result {ok {step 0.05 low 0.45 high 1.619}}

test characterise-5.3 {a window with its top at or below its bottom fails} -body {
    list [window_error targets_window_inverted] [window_error targets_window_closed]
} -result {{VALDRA {tests/cases/targets_window_inverted.tcl: converter window 1.35 to 0.45 V is not a band above 0 V}} {VALDRA {tests/cases/targets_window_closed.tcl: converter window 0.9 to 0.9 V is not a band above 0 V}}}

test characterise-5.4 {a window below ground fails} -body {
    window_error targets_window_negative
} -result {VALDRA {tests/cases/targets_window_negative.tcl: converter window -0.1 to 1.35 V is not a band above 0 V}}

test characterise-5.5 {a step equal to the window's span fails} -body {
    window_error targets_window_step
} -result {VALDRA {tests/cases/targets_window_step.tcl: switches step 0.9 is not below the window's span}}

test characterise-5.6 {a window without its top edge fails} -body {
    window_error targets_window_no_high
} -result {VALDRA {tests/cases/targets_window_no_high.tcl: converter window has no key high}}

test characterise-5.7 {a window edge that is not a number fails} -body {
    window_error targets_window_garbled
} -result {VALDRA {tests/cases/targets_window_garbled.tcl: converter window high is '1.35V', not a finite number}}

test characterise-5.8 {a targets file without the window fails the command} -body {
    lassign [valdra characterise --targets $cases/targets_narrow.tcl --out $work/window.tcl \
        --work $work/window] code message
    list $code [string match "*targets_narrow.tcl: targets has no key converter" $message] \
        [leaves_nothing $work/window.tcl]
} -result {1 1 1}

# Sampler block

test characterise-6.1 {a sampler block at the kit's minimum width and 1 mV under the lowest vdd is read} -body {
    set sampler [dict get [valdra::characterise::read_targets $cases/targets_sampler_inside.tcl] sampler]
    list [dict get $sampler widths] [dict get $sampler boosts] [dict get $sampler hot]
} -result {0.42 1.619 ff_125_1v62}

test characterise-6.2 {a sampler block past a limit fails, naming the key} -body {
    lmap name {targets_sampler_narrow targets_sampler_short targets_sampler_at_vdd targets_sampler_step} {
        window_error $name
    }
} -result {{VALDRA {tests/cases/targets_sampler_narrow.tcl: sampler widths holds 0.41, below the kit's 0.42 um}} {VALDRA {tests/cases/targets_sampler_short.tcl: sampler l is 0.149, below the kit's 0.15 um}} {VALDRA {tests/cases/targets_sampler_at_vdd.tcl: sampler boosts holds 1.62 V, not below the vdd of corner ff_125_1v62}} {VALDRA {tests/cases/targets_sampler_step.tcl: sampler step is 0, not above zero}}}

test characterise-6.3 {a garbled sampler block fails the command, naming the key} -body {
    lassign [valdra characterise --targets $cases/targets_sampler_garbled.tcl --out $work/sampler_garbled.tcl \
        --work $work/sampler_garbled] code message
    list $code [string match "*targets_sampler_garbled.tcl: sampler boosts is '1.4V', not a finite number" $message] \
        [leaves_nothing $work/sampler_garbled.tcl]
} -result {1 1 1}

test characterise-6.4 {a targets file without the sampler block fails the command} -body {
    lassign [valdra characterise --targets $cases/targets_no_sampler.tcl --out $work/no_sampler.tcl \
        --work $work/no_sampler] code message
    list $code [string match "*targets_no_sampler.tcl: targets has no key sampler" $message] \
        [leaves_nothing $work/no_sampler.tcl]
} -result {1 1 1}

cleanupTests
