# Process constants from ngspice

package require Tcl 8.6
package require valdra::options

namespace eval valdra::characterise {
    variable models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    variable sections {tt ss ff sf fs}
    variable minimums {w 0.42 l 0.15}
    variable boltzmann 1.380649e-23

    # Capacitance testbenches, sizes in um and biases in V
    variable oxide_device {w 10.0 l 10.0}
    variable switch_device {w 1.0 l 0.15}
    variable diffusion_length 0.29
    variable junction_bias 0.9
    variable mim_sizes {{20.0 20.0} {5.0 80.0}}
    variable ac_frequency 1e6

    # Diode pairs run at the constant-current threshold of 0.1 uA a square, and
    # the current pairs 0.5 V above it
    variable diode_current 0.1e-6
    variable overdrive 0.5

    # Half the voltage across a switch under test, in V
    variable half_step 0.5e-3

    variable spiceinit {set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
}

    # Lines of an ngspice log that mean that a run cannot be trusted
    variable trouble {
        {^\s*Error} {reported an error}
        {[Ss]ingular matrix} {did not converge}
        {[Tt]imestep too small} {did not converge}
        {[Ii]teration limit} {did not converge}
        {[Ss]ource stepping failed} {did not converge}
        {[Nn]o convergence} {did not converge}
        {aborted} {did not converge}
    }

    # State of the runs in flight
    variable ngspice {}
    variable folders {}
    variable queue {}
    variable active 0
    variable started {}
    variable outputs {}
    variable failures {}
    variable finished 0
}

proc valdra::characterise::fail {message} {
    valdra::fail $message
}

proc valdra::characterise::main {arguments} {
    set options [valdra::options [dict create --targets design/targets.tcl --out design/process.tcl \
        --kit sky130A --work build/characterise --jobs 2] $arguments]
    set source [dict get $options --targets]
    set out [dict get $options --out]
    set kit [dict get $options --kit]
    set work [dict get $options --work]
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "--jobs $jobs is not a positive integer"
    }

    # Check inputs and tools before any run
    set targets [read_targets $source]
    set library [model_library $kit]
    set command [auto_execok ngspice]
    if {$command eq ""} {
        fail "ngspice is not on PATH"
    }

    # Write one deck a run, the longest first
    set decks [dict create mismatch [mismatch_deck $library $targets]]
    dict for {name corner} [dict get $targets corners] {
        dict set decks $name [corner_deck $library $corner $targets]
    }
    dict for {name corner} [dict get $targets corners] {
        dict set decks sampler-$name [sampler_deck $library $corner $targets]
    }

    set printed [simulate $command $work $decks $jobs]

    # Reduce the printed figures to the process constants
    set process [dict create \
        mismatch [mismatch_figures [dict get $printed mismatch] $targets] \
        small_signal [small_signal_figures [dict get $printed [dict get $targets reference name]] $targets] \
        noise [noise_corners $printed $targets] \
        switches [switch_figures $printed $targets] \
        sampler [sampler_figures $printed $targets]]
    set text [process_text $source $kit $targets $process]

    # Rename at the end, so that a failed run leaves no file behind
    file mkdir [file dirname $out]
    set partial $out.partial
    set channel [open $partial w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $out
    puts "wrote $out"
}

# Targets file

proc valdra::characterise::read_targets {path} {
    variable sections
    variable minimums
    set targets [valdra::read_variable $path targets "targets file"]
    if {![is_dict $targets]} {
        fail "$path: targets is not a dict"
    }

    # Corners
    set corners [dict create]
    set reference ""
    set records [key $path $targets targets corners]
    if {![is_dict $records] || [dict size $records] == 0} {
        fail "$path: corners is empty or not a dict"
    }
    dict for {name record} $records {
        if {![regexp {^[A-Za-z0-9_]+$} $name] || $name eq "mismatch"} {
            fail "$path: corner name '$name' is not a plain word other than mismatch"
        }
        set process [key $path $record "corner $name" process]
        if {$process ni $sections} {
            fail "$path: corner $name has process $process, not one of $sections"
        }
        set temp [number $path "corner $name temp" [key $path $record "corner $name" temp]]
        set vdd [positive $path "corner $name vdd" [key $path $record "corner $name" vdd]]
        dict set corners $name [dict create name $name process $process temp $temp vdd $vdd]
        if {$reference eq "" && $process eq "tt" && $temp == 27} {
            set reference $name
        }
    }
    if {$reference eq ""} {
        fail "$path: corners has no tt corner at 27 C, which the mismatch and capacitance runs use"
    }

    # Mismatch pairs
    set record [key $path $targets targets mismatch]
    set mismatch [dict create \
        samples [count $path "mismatch samples" [key $path $record mismatch samples] 3] \
        seed [count $path "mismatch seed" [key $path $record mismatch seed] 0]]
    foreach kind {pfet nfet} {
        dict set mismatch $kind [device $path [key $path $record mismatch $kind] "mismatch $kind"]
    }

    # Noise bias of one device of the input pair
    set record [key $path $targets targets noise_bias]
    set noise [device $path $record noise_bias]
    set kind [key $path $record noise_bias kind]
    if {$kind ni {nfet pfet}} {
        fail "$path: noise_bias kind is '$kind', not nfet or pfet"
    }
    dict set noise kind $kind
    foreach name {vs vg vd} {
        dict set noise $name [number $path "noise_bias $name" [key $path $record noise_bias $name]]
    }
    dict set noise frequency [positive $path "noise_bias frequency" \
        [key $path $record noise_bias frequency]]

    # Switch candidates
    set record [key $path $targets targets switches]
    set ratio [positive $path "switches pfet_ratio" [key $path $record switches pfet_ratio]]
    set step [positive $path "switches step" [key $path $record switches step]]
    set candidates {}
    foreach width [list_of $path switches nfet_widths [key $path $record switches nfet_widths]] {
        foreach length [list_of $path switches lengths [key $path $record switches lengths]] {
            set size [device $path [dict create w $width l $length] "switches candidate"]
            dict set size wp [format %.4g [expr {$ratio * $width}]]
            if {[lsearch -exact $candidates $size] >= 0} {
                fail "$path: switches candidate wn $width l $length appears twice"
            }
            lappend candidates $size
        }
    }
    # Node window, which every switch passes and holds while open
    set record [key $path [key $path $targets targets converter] converter window]
    set low [number $path "converter window low" [key $path $record "converter window" low]]
    set high [number $path "converter window high" [key $path $record "converter window" high]]
    if {$low < 0 || $high <= $low} {
        fail "$path: converter window $low to $high V is not a band above 0 V"
    }
    if {$step >= $high - $low - 1e-9} {
        fail "$path: switches step $step is not below the window's span"
    }
    dict for {name corner} $corners {
        if {$high >= [dict get $corner vdd]} {
            fail "$path: converter window reaches $high V, not below the vdd of corner $name"
        }
    }

    # Sampler switches, each boost under every corner's vdd
    set record [key $path $targets targets sampler]
    set length [positive $path "sampler l" [key $path $record sampler l]]
    if {$length < [dict get $minimums l]} {
        fail "$path: sampler l is $length, below the kit's [dict get $minimums l] um"
    }
    set boost_step [positive $path "sampler step" [key $path $record sampler step]]
    if {$boost_step >= $high - $low - 1e-9} {
        fail "$path: sampler step $boost_step is not below the window's span"
    }
    set widths {}
    foreach width [list_of $path sampler widths [key $path $record sampler widths]] {
        positive $path "sampler widths" $width
        if {$width < [dict get $minimums w]} {
            fail "$path: sampler widths holds $width, below the kit's [dict get $minimums w] um"
        }
        if {[lsearch -exact -real $widths $width] >= 0} {
            fail "$path: sampler widths holds $width twice"
        }
        lappend widths $width
    }
    set boosts {}
    foreach boost [list_of $path sampler boosts [key $path $record sampler boosts]] {
        positive $path "sampler boosts" $boost
        dict for {name corner} $corners {
            if {$boost >= [dict get $corner vdd]} {
                fail "$path: sampler boosts holds $boost V, not below the vdd of corner $name"
            }
        }
        if {[lsearch -exact -real $boosts $boost] >= 0} {
            fail "$path: sampler boosts holds $boost twice"
        }
        lappend boosts $boost
    }

    return [dict create corners $corners reference [dict get $corners $reference] \
        mismatch $mismatch noise $noise \
        switches [dict create step $step low $low high $high candidates $candidates] \
        sampler [dict create step $boost_step low $low high $high l $length widths $widths boosts $boosts \
            hot [hot_corners $corners]]]
}

# Corners at the highest temperature of the list, where leakage peaks
proc valdra::characterise::hot_corners {corners} {
    set hottest [tcl::mathfunc::max {*}[lmap corner [dict values $corners] {dict get $corner temp}]]
    set names {}
    dict for {name corner} $corners {
        if {[dict get $corner temp] == $hottest} {
            lappend names $name
        }
    }
    return $names
}

proc valdra::characterise::is_dict {value} {
    expr {[string is list $value] && [llength $value] % 2 == 0}
}

proc valdra::characterise::key {path record where name} {
    if {![is_dict $record] || ![dict exists $record $name]} {
        fail "$path: $where has no key $name"
    }
    return [dict get $record $name]
}

# Tcl reads Inf and NaN as doubles, hence the test for the letter n
proc valdra::characterise::number {path where value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$path: $where is '$value', not a finite number"
    }
    return $value
}

proc valdra::characterise::positive {path where value} {
    if {[number $path $where $value] <= 0} {
        fail "$path: $where is $value, not above zero"
    }
    return $value
}

proc valdra::characterise::count {path where value least} {
    if {![string is integer -strict $value] || $value < $least} {
        fail "$path: $where is '$value', not an integer of at least $least"
    }
    return $value
}

proc valdra::characterise::list_of {path where name value} {
    if {![string is list $value] || [llength $value] == 0} {
        fail "$path: $where $name is empty or not a list"
    }
    return $value
}

# Check W and L against the kit's minimums, which also catches sizes in metres
proc valdra::characterise::device {path record where} {
    variable minimums
    set size [dict create]
    dict for {name minimum} $minimums {
        set value [positive $path "$where $name" [key $path $record $where $name]]
        if {$value < $minimum} {
            fail "$path: $where $name is $value, below the kit's $minimum um"
        }
        dict set size $name $value
    }
    return $size
}

# Kit

proc valdra::characterise::model_library {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        fail "kit $kit: no folder $folder under PDK_ROOT"
    }
    set library [file join $folder libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fail "kit $kit: no model library $library"
    }
    return [file normalize $library]
}

# Decks

proc valdra::characterise::header {title library section temp} {
    return [join [list "* $title" ".lib \"$library\" $section" ".temp $temp"] \n]\n
}

# The kit's transistors are subcircuits holding one M card named after the model
proc valdra::characterise::inner {instance kind parameter} {
    variable models
    set model [dict get $models $kind]
    return "@m.$instance.m$model\[$parameter\]"
}

# Diode pairs give the threshold spread. A second set of pairs has its gates 0.5 V
# beyond the diodes' mean gate voltage, which a VCCS network averages inside the
# same .op, because repeated .op runs on the mismatch models crash ngspice 45.
proc valdra::characterise::mismatch_deck {library targets} {
    variable models
    variable diode_current
    variable overdrive
    set reference [dict get $targets reference]
    set mismatch [dict get $targets mismatch]
    set samples [dict get $mismatch samples]
    set vdd [dict get $reference vdd]

    set deck [header "Mismatch of $samples device pairs of each kind" $library tt_mm [dict get $reference temp]]
    append deck ".option seed=[dict get $mismatch seed]\n"
    append deck "vdd vdd 0 $vdd\n"
    set saved {}
    set weight [expr {1.0 / (2 * $samples)}]
    foreach kind {pfet nfet} {
        set t [string index $kind 0]
        set model [dict get $models $kind]
        set w [dict get $mismatch $kind w]
        set l [dict get $mismatch $kind l]
        set current [expr {$diode_current * $w / $l}]
        set size "w=$w l=$l"
        if {$kind eq "nfet"} {
            set rail 0
            append deck "v${t}over ${t}gate ${t}avg $overdrive\n"
        } else {
            set rail vdd
            append deck "v${t}over ${t}avg ${t}gate $overdrive\n"
        }
        append deck "r${t}avg ${t}avg 0 1\n"
        for {set k 0} {$k < $samples} {incr k} {
            foreach side {a b} {
                set diode ${t}d$k$side
                set beta x${t}b$k$side
                append deck "x$diode $diode $diode $rail $rail $model $size\n"
                if {$kind eq "nfet"} {
                    append deck "i$diode vdd $diode $current\n"
                    append deck "$beta vdd ${t}gate 0 0 $model $size\n"
                } else {
                    append deck "i$diode $diode 0 $current\n"
                    append deck "$beta 0 ${t}gate vdd vdd $model $size\n"
                }
                append deck "g$diode 0 ${t}avg $diode 0 $weight\n"
                lappend saved v($diode)
                foreach parameter {id gm vth} {
                    lappend saved [inner $beta $kind $parameter]
                }
            }
        }
    }

    # Print from a saved list, because looking up 2400 vectors by name costs seconds
    append deck ".save [join $saved]\n"
    append deck ".control\nop\nprint all\n.endc\n.end\n"
    return $deck
}

# One deck a corner, holding the noise device beside the switches, which saves
# a load of the models. The reference corner's deck also holds the capacitance
# testbenches.
proc valdra::characterise::corner_deck {library corner targets} {
    set vdd [dict get $corner vdd]
    set capacitance [expr {[dict get $corner name] eq [dict get $targets reference name]}]
    set title "Transmission gates and channel noise at [dict get $corner name]"
    if {$capacitance} {
        set title "Transmission gates, device capacitance and channel noise at [dict get $corner name]"
    }
    lassign [switch_parts $corner [dict get $targets switches]] netlist control
    lassign [small_signal_parts $targets $capacitance] more_netlist more_control
    append netlist $more_netlist
    set control $more_control$control

    set deck [header $title $library [dict get $corner process] [dict get $corner temp]]

    # Lower gmin to 1e-15 S to avoid its 1.8 pA a junction, which would swamp the cold leakage
    append deck ".option gmin=1e-15\n"
    append deck "vdd vdd 0 $vdd\n"
    append deck $netlist
    append deck ".control\n" $control ".endc\n.end\n"
    return $deck
}

# The sampler runs in a deck of its own, because added devices move the
# convergence of the gates' leakage in its last printed digit.
proc valdra::characterise::sampler_deck {library corner targets} {
    set sampler [dict get $targets sampler]
    set name [dict get $corner name]
    lassign [sampler_parts [expr {$name in [dict get $sampler hot]}] $sampler] netlist control
    set deck [header "Sampler switches at $name" $library [dict get $corner process] [dict get $corner temp]]
    append deck ".option gmin=1e-15\n"
    append deck $netlist
    append deck ".control\n" $control ".endc\n.end\n"
    return $deck
}

# Channel noise of the pair device at every corner, and at the reference
# corner the capacitance testbenches too. The control keeps one .op for both.
proc valdra::characterise::small_signal_parts {targets capacitance} {
    variable models
    variable ac_frequency
    set noise [dict get $targets noise]
    set kind [dict get $noise kind]
    set netlist ""
    set capacitances {}
    if {$capacitance} {
        lassign [capacitance_parts [dict get $targets reference vdd]] netlist capacitances
    }

    # Drain current noise read as the voltage on a 1 Ohm CCVS
    set size "w=[dict get $noise w] l=[dict get $noise l]"
    append netlist "vnoise_source noise_source 0 [dict get $noise vs]\n"
    append netlist "vnoise_gate noise_gate 0 dc [dict get $noise vg] ac 1\n"
    set body [expr {$kind eq "nfet" ? 0 : "vdd"}]
    append netlist "xnoise noise_drain noise_gate noise_source $body [dict get $models $kind] $size\n"
    append netlist "vnoise_sense noise_drain noise_sink 0\n"
    append netlist "vnoise_drain noise_sink 0 [dict get $noise vd]\n"
    append netlist "hnoise noise_out 0 vnoise_sense 1\n"

    set frequency [dict get $noise frequency]
    set control "op\n"
    if {$capacitance} {
        append control "print [inner xnjunction nfet capbd] [inner xpjunction pfet capbd]\n"
    }
    append control "print [inner xnoise $kind id] [inner xnoise $kind gm]\n"
    if {$capacitance} {
        append control "ac lin 1 $ac_frequency $ac_frequency\n"
        append control "let omega = 2*pi*$ac_frequency\n"
        dict for {name source} $capacitances {
            append control "let $name = -imag(i($source))/omega\n"
        }
        append control "print [dict keys $capacitances]\n"
    }
    append control "noise v(noise_out) vnoise_gate lin 1 $frequency $frequency\n"
    append control "print onoise_spectrum\n"
    return [list $netlist $control]
}

# Gate capacitance from .ac, since the cgg of .op leaves out overlap and fringe.
# Junction capacitance is capbd from .op. Returns the netlist and the source
# that reads each capacitance.
proc valdra::characterise::capacitance_parts {vdd} {
    variable models
    variable mim_model
    variable oxide_device
    variable switch_device
    variable junction_bias
    variable mim_sizes

    set netlist ""
    set w [dict get $switch_device w]
    set l [dict get $switch_device l]
    set diffusion [diffusion $w]
    set oxide "w=[dict get $oxide_device w] l=[dict get $oxide_device l]"
    set capacitances {}
    dict for {kind model} $models {
        set t [string index $kind 0]
        if {$kind eq "nfet"} {
            lassign [list 0 $vdd 0] rail on off
            set reverse $junction_bias
        } else {
            lassign [list vdd 0 $vdd] rail on off
            set reverse [expr {$vdd - $junction_bias}]
        }
        append netlist "x${t}oxide $rail ${t}oxide $rail $rail $model $oxide\n"
        append netlist "v${t}oxide ${t}oxide 0 dc $on ac 1\n"
        append netlist "x${t}on $rail ${t}on $rail $rail $model w=$w l=$l $diffusion\n"
        append netlist "v${t}on ${t}on 0 dc $on ac 1\n"
        append netlist "x${t}off $rail ${t}off $rail $rail $model w=$w l=$l $diffusion\n"
        append netlist "v${t}off ${t}off 0 dc $off ac 1\n"
        append netlist "x${t}junction ${t}junction ${t}gate $rail $rail $model w=$w l=$l $diffusion\n"
        append netlist "v${t}gate ${t}gate 0 $off\n"
        append netlist "v${t}junction ${t}junction 0 $reverse\n"
        foreach part {oxide on off} {
            dict set capacitances cgg_${t}$part v${t}$part
        }
    }
    foreach size $mim_sizes index {1 2} {
        lassign $size w l
        append netlist "xmim$index mim$index 0 $mim_model w=$w l=$l\n"
        append netlist "vmim$index mim$index 0 dc 0 ac 1\n"
        dict set capacitances c_mim$index vmim$index
    }
    return [list $netlist $capacitances]
}

# Every candidate of one corner in one deck, swept over the node window. The
# common voltage is a B source on a sweep index, so that the last point lands
# on the window's top when step does not divide the span.
proc valdra::characterise::switch_parts {corner switches} {
    variable models
    variable half_step
    variable diffusion_length
    set vdd [dict get $corner vdd]
    set step [dict get $switches step]
    set low [dict get $switches low]
    set high [dict get $switches high]
    set last [points [expr {$high - $low}] $step]
    set candidates [dict get $switches candidates]

    set netlist "vgn gate_n 0 $vdd\nvgp gate_p 0 0\nvindex index 0 0\n"
    append netlist "bcommon common 0 v = min($low + v(index)*$step, $high)\n"
    set index 0
    foreach size $candidates {
        append netlist "* wn [dict get $size w] wp [dict get $size wp] l [dict get $size l]\n"
        append netlist "xn$index a$index gate_n b$index 0 [dict get $models nfet]\
            w=[dict get $size w] l=[dict get $size l] [diffusion [dict get $size w]]\n"
        append netlist "xp$index a$index gate_p b$index vdd [dict get $models pfet]\
            w=[dict get $size wp] l=[dict get $size l] [diffusion [dict get $size wp]]\n"
        append netlist "va$index a$index common $half_step\nvb$index common b$index $half_step\n"
        incr index
    }
    set count $index
    set sense [expr {2 * $half_step}]

    # Average the currents at both terminals, so that their junction leakage cancels
    set control "dc vindex 0 $last 1\n"
    append control "let volts = v(common)\nprint line volts\n"
    for {set k 0} {$k < $count} {incr k} {
        append control "let ron_$k = -$sense/((i(va$k)+i(vb$k))/2)\nprint line ron_$k\n"
    }

    # Open the gates with the window's edges on their terminals, as an open
    # switch of the core holds them, high side first at a, then at b. A plate
    # at either edge loses the channel's current and its own junctions', so
    # the current at each terminal is read.
    set span [expr {$high - $low}]
    append control "alter vindex dc = 0\nalter vgn dc = 0\nalter vgp dc = $vdd\n"
    foreach {direction a b} [list high_a $span 0 high_b 0 -$span] {
        for {set k 0} {$k < $count} {incr k} {
            append control "alter va$k dc = $a\nalter vb$k dc = $b\n"
        }
        append control "op\n"
        for {set k 0} {$k < $count} {incr k} {
            append control "let leak_${direction}_$k = max(abs(i(va$k)), abs(i(vb$k)))\nprint leak_${direction}_$k\n"
        }
    }
    return [list $netlist $control]
}

# Every sampler width and boost of one corner on a sweep of its own, with the
# gate held at the input plus the boost and the body at VSS. Leakage devices
# with their gates at VSS are added at the hot corners only.
proc valdra::characterise::sampler_parts {leakage sampler} {
    variable models
    variable half_step
    set step [dict get $sampler step]
    set low [dict get $sampler low]
    set high [dict get $sampler high]
    set l [dict get $sampler l]
    set last [points [expr {$high - $low}] $step]

    set netlist "vsampler_index sampler_index 0 0\n"
    append netlist "bsampler_input sampler_input 0 v = min($low + v(sampler_index)*$step, $high)\n"
    set index 0
    foreach boost [dict get $sampler boosts] {
        append netlist "bsampler_gate$index sampler_gate$index 0 v = v(sampler_input) + $boost\n"
        incr index
    }
    set index 0
    foreach width [dict get $sampler widths] {
        set gate 0
        foreach boost [dict get $sampler boosts] {
            append netlist "* sampler w $width l $l boost $boost\n"
            append netlist "xs$index sa$index sampler_gate$gate sb$index 0 [dict get $models nfet]\
                w=$width l=$l [diffusion $width]\n"
            append netlist "vsa$index sa$index sampler_input $half_step\nvsb$index sampler_input sb$index $half_step\n"
            incr index
            incr gate
        }
    }
    set count $index
    set sense [expr {2 * $half_step}]

    # Sweep the input, averaging the terminal currents as for the gates
    set control "dc vsampler_index 0 $last 1\n"
    append control "let sampler_volts = v(sampler_input)\nprint line sampler_volts\n"
    for {set k 0} {$k < $count} {incr k} {
        append control "let sampler_ron_$k = -$sense/((i(vsa$k)+i(vsb$k))/2)\nprint line sampler_ron_$k\n"
    }
    if {!$leakage} {
        return [list $netlist $control]
    }

    # Hold the window's edges on an open switch, high side first at a, then at b
    set index 0
    foreach width [dict get $sampler widths] {
        append netlist "* sampler w $width l $l open\n"
        append netlist "xsl$index sla$index 0 slb$index 0 [dict get $models nfet] w=$width l=$l [diffusion $width]\n"
        append netlist "vsla$index sla$index 0 0\nvslb$index slb$index 0 0\n"
        incr index
    }
    foreach {direction a b} [list high_a $high $low high_b $low $high] {
        for {set k 0} {$k < $index} {incr k} {
            append control "alter vsla$k dc = $a\nalter vslb$k dc = $b\n"
        }
        append control "op\n"
        for {set k 0} {$k < $index} {incr k} {
            append control "let sampler_leak_${direction}_$k = max(abs(i(vsla$k)), abs(i(vslb$k)))\nprint sampler_leak_${direction}_$k\n"
        }
    }
    return [list $netlist $control]
}

# Drain and source areas of a device with contacted diffusion ends, as drawn
proc valdra::characterise::diffusion {width} {
    variable diffusion_length
    set area [expr {$width * $diffusion_length}]
    set perimeter [expr {2 * ($width + $diffusion_length)}]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Index of the last sweep point, where the common voltage reaches the top
proc valdra::characterise::points {span step} {
    expr {int(ceil($span / $step - 1e-9))}
}

# Runs

proc valdra::characterise::simulate {command work decks jobs} {
    variable spiceinit
    variable ngspice $command
    variable folders [dict create]
    variable queue [dict keys $decks]
    variable active 0
    variable started [dict create]
    variable outputs [dict create]
    variable failures [dict create]
    variable finished 0

    dict for {name deck} $decks {
        set folder [file join $work $name]
        file delete -force $folder
        file mkdir $folder
        foreach {file text} [list deck.sp $deck .spiceinit $spiceinit] {
            set channel [open [file join $folder $file] w]
            fconfigure $channel -translation lf
            puts -nonewline $channel $text
            close $channel
        }
        dict set folders $name $folder
    }

    while {$active < $jobs && [llength $queue]} {
        launch
    }
    if {$active > 0} {
        vwait [namespace current]::finished
    }

    # Report the first failure in deck order, whatever order the runs ended in
    foreach name [dict keys $decks] {
        if {[dict exists $failures $name]} {
            fail [dict get $failures $name]
        }
    }
    set printed [dict create]
    dict for {name text} $outputs {
        dict set printed $name [dict create name $name log [file join [dict get $folders $name] ngspice.log] \
            figures [parse $text]]
    }
    return $printed
}

proc valdra::characterise::launch {} {
    variable ngspice
    variable folders
    variable queue
    variable active
    variable started
    variable failures
    variable finished
    set queue [lassign $queue name]

    # Start ngspice inside the run folder, where it reads its .spiceinit
    set here [pwd]
    cd [dict get $folders $name]
    try {
        set channel [open |[list {*}$ngspice -b deck.sp < /dev/null 2>@1] r]
    } on error message {
        dict set failures $name "ngspice run $name could not start: $message"
        set queue {}
        if {$active == 0} {
            set finished 1
        }
        return
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $name $channel]
    dict set started $name [clock milliseconds]
    incr active
    puts "ngspice run $name started"
    flush stdout
}

proc valdra::characterise::collect {name channel} {
    variable folders
    variable queue
    variable active
    variable started
    variable outputs
    variable failures
    variable finished
    variable trouble

    dict append outputs $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set reason [dict get $options -errorcode]
        switch -- [lindex $reason 0] {
            CHILDSTATUS {set status "exited with status [lindex $reason 2]"}
            CHILDKILLED {set status "was killed by [lindex $reason 2]"}
            default {set status "failed ($message)"}
        }
    }
    set seconds [expr {([clock milliseconds] - [dict get $started $name]) / 1000.0}]
    incr active -1

    set text [dict get $outputs $name]
    set log [file join [dict get $folders $name] ngspice.log]
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel

    # Judge the run by its exit status and its log
    if {$status ne 0} {
        dict set failures $name "ngspice run $name $status (log in $log)[tail $text]"
    } else {
        foreach line [split $text \n] {
            foreach {pattern verdict} $trouble {
                if {[regexp $pattern $line]} {
                    dict set failures $name "ngspice run $name $verdict: [string trim $line] (log in $log)"
                    break
                }
            }
            if {[dict exists $failures $name]} {
                break
            }
        }
    }
    if {[dict exists $failures $name]} {
        puts "ngspice run $name failed after [format %.1f $seconds] s"
        set queue {}
    } else {
        puts "ngspice run $name finished in [format %.1f $seconds] s"
    }
    flush stdout

    if {[llength $queue]} {
        launch
    } elseif {$active == 0} {
        set finished 1
    }
}

proc valdra::characterise::tail {text} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {![llength $lines]} {
        return ", and printed nothing"
    }
    return ":\n    [join [lrange $lines end-4 end] "\n    "]"
}

# Read "name = value" and "name = ( value ... )" lines, as ngspice's print and print line write them
proc valdra::characterise::parse {text} {
    set figures [dict create]
    set name ""
    foreach line [split $text \n] {
        if {$name ne ""} {
            append values " " $line
        } elseif {[regexp {^(\S+) = (.*)$} $line -> name values]} {
            if {[string index [string trimleft $values] 0] ne "("} {
                dict set figures $name [string trim $values]
                set name ""
                continue
            }
        } else {
            continue
        }
        set close [string first ) $values]
        if {$close >= 0} {
            dict set figures $name [string trim [string range $values [string first ( $values]+1 $close-1]]
            set name ""
        }
    }
    if {$name ne ""} {
        dict set figures $name "("
    }
    return $figures
}

# A printed figure as a list of finite numbers, failing when it is missing or garbled
proc valdra::characterise::series {run name} {
    set figures [dict get $run figures]
    set where "ngspice run [dict get $run name]"
    if {![dict exists $figures $name]} {
        fail "$where printed no figure $name (log in [dict get $run log])"
    }
    set values [dict get $figures $name]
    if {![string is list $values] || [llength $values] == 0} {
        fail "$where printed figure $name as '$values', not a list of numbers"
    }
    set values [list {*}$values]
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "$where printed $name = $value, not a finite number (log in [dict get $run log])"
        }
    }
    return $values
}

proc valdra::characterise::scalar {run name} {
    set values [series $run $name]
    if {[llength $values] != 1} {
        fail "ngspice run [dict get $run name] printed [llength $values] values of $name, not one"
    }
    return [lindex $values 0]
}

proc valdra::characterise::above_zero {what value} {
    if {$value <= 0} {
        fail "$what came out as $value, not above zero"
    }
    return $value
}

# Figures

proc valdra::characterise::deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Spread of ys about their least-squares line on xs
proc valdra::characterise::residual_deviation {xs ys} {
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
    }
    set slope [expr {$sxx > 0 ? $sxy / $sxx : 0.0}]
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($y - $y_mean - $slope * ($x - $x_mean)) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 2))}]
}

# AVT and Abeta are quoted for one device, that is the pair's spread over sqrt(2).
# The threshold part of the current spread is removed with each pair's gm/Id and
# vth difference, and what is left of it by regression on that difference, because
# a BSIM4 threshold shift also moves the mobility degradation, which gm/Id misses.
proc valdra::characterise::mismatch_figures {run targets} {
    set mismatch [dict get $targets mismatch]
    set samples [dict get $mismatch samples]
    set figures [dict create]
    foreach kind {pfet nfet} {
        set t [string index $kind 0]
        set w [dict get $mismatch $kind w]
        set l [dict get $mismatch $kind l]
        set gates {}
        set thresholds {}
        set currents {}
        for {set k 0} {$k < $samples} {incr k} {
            foreach side {a b} {
                set gate$side [scalar $run ${t}d$k$side]
                foreach parameter {id gm vth} {
                    set $parameter$side [expr {abs([scalar $run [inner x${t}b$k$side $kind $parameter]])}]
                }
            }
            lappend gates [expr {$gatea - $gateb}]
            lappend thresholds [expr {$vtha - $vthb}]
            set current [above_zero "$kind pair $k drain current" [expr {($ida + $idb) / 2}]]
            set gm [expr {($gma + $gmb) / 2}]
            lappend currents [expr {($ida - $idb) / $current + $gm / $current * ($vtha - $vthb)}]
        }
        set scale [expr {sqrt($w * $l) / sqrt(2)}]
        dict set figures $kind [dict create \
            avt_mv_um [above_zero "$kind AVT" [expr {[deviation $gates] * $scale * 1e3}]] \
            abeta_pct_um [expr {[residual_deviation $thresholds $currents] * $scale * 100}]]
    }
    return $figures
}

proc valdra::characterise::small_signal_figures {run targets} {
    variable oxide_device
    variable switch_device
    variable mim_sizes
    set w [dict get $switch_device w]
    set area [expr {[dict get $oxide_device w] * [dict get $oxide_device l]}]
    set figures [dict create]
    foreach kind {nfet pfet} {
        set t [string index $kind 0]
        set oxide [above_zero "$kind oxide capacitance" [scalar $run cgg_${t}oxide]]
        set on [above_zero "$kind gate capacitance" [scalar $run cgg_${t}on]]
        set off [above_zero "$kind overlap capacitance" [scalar $run cgg_${t}off]]
        set junction [above_zero "$kind junction capacitance" \
            [scalar $run [inner x${t}junction $kind capbd]]]
        dict set figures capacitance $kind [dict create \
            cox_ff_um2 [expr {$oxide / $area * 1e15}] \
            gate_ff_um [expr {$on / $w * 1e15}] \
            overlap_ff_um [expr {$off / $w * 1e15}] \
            junction_ff_um [expr {$junction / $w * 1e15}]]
    }

    # Solve C = area term + perimeter term from the two MIM sizes
    lassign $mim_sizes first second
    lassign $first w1 l1
    lassign $second w2 l2
    set a1 [expr {$w1 * $l1}]
    set p1 [expr {2 * ($w1 + $l1)}]
    set a2 [expr {$w2 * $l2}]
    set p2 [expr {2 * ($w2 + $l2)}]
    set c1 [above_zero "MIM capacitance" [scalar $run c_mim1]]
    set c2 [above_zero "MIM capacitance" [scalar $run c_mim2]]
    set determinant [expr {$a1 * $p2 - $a2 * $p1}]
    dict set figures mim [dict create \
        area_ff_um2 [above_zero "MIM area capacitance" [expr {($c1 * $p2 - $c2 * $p1) / $determinant * 1e15}]] \
        perimeter_ff_um [expr {($a1 * $c2 - $a2 * $c1) / $determinant * 1e15}]]

    return $figures
}

# Channel noise factor against 4kT gm, at each corner's own temperature
proc valdra::characterise::noise_corners {printed targets} {
    set kind [dict get $targets noise kind]
    set figures [dict create]
    dict for {name corner} [dict get $targets corners] {
        dict set figures $name [noise_figures [dict get $printed $name] $corner $kind]
    }
    return $figures
}

proc valdra::characterise::noise_figures {run corner kind} {
    variable boltzmann
    set temperature [expr {[dict get $corner temp] + 273.15}]
    set where "noise $kind at [dict get $run name]"
    set id [expr {abs([scalar $run [inner xnoise $kind id]])}]
    set gm [above_zero "$where gm" [scalar $run [inner xnoise $kind gm]]]
    set density [above_zero "$where density" [expr {[scalar $run onoise_spectrum] ** 2}]]
    dict create temp [dict get $corner temp] id_ua [expr {$id * 1e6}] gm_us [expr {$gm * 1e6}] \
        density_a2hz $density gamma [expr {$density / (4 * $boltzmann * $temperature * $gm)}]
}

proc valdra::characterise::switch_figures {printed targets} {
    set switches [dict get $targets switches]
    set step [dict get $switches step]
    set figures [dict create]
    dict for {name corner} [dict get $targets corners] {
        set run [dict get $printed $name]
        set volts [swept $run volts [dict get $switches low] [dict get $switches high] $step]

        set index 0
        foreach size [dict get $switches candidates] {
            set resistance [series $run ron_$index]
            if {[llength $resistance] != [llength $volts]} {
                fail "ngspice run $name printed [llength $resistance] points of ron_$index"
            }
            foreach value $resistance volt $volts {
                above_zero "on-resistance of [candidate_key $size] at $name and $volt V" $value
            }
            set leakage [expr {max([scalar $run leak_high_a_$index], [scalar $run leak_high_b_$index])}]
            dict set figures [candidate_key $size] $name [dict create \
                volts $volts kohm [lmap value $resistance {expr {$value / 1e3}}] \
                leakage_pa [expr {$leakage * 1e12}]]
            incr index
        }
    }
    return $figures
}

# The sweep's voltages, checked against those that the deck asked for
proc valdra::characterise::swept {run name low high step} {
    set volts {}
    for {set k 0} {$k <= [points [expr {$high - $low}] $step]} {incr k} {
        lappend volts [expr {min($low + $k * $step, $high)}]
    }
    set values [series $run $name]
    if {[llength $values] != [llength $volts]} {
        fail "ngspice run [dict get $run name] swept [llength $values] points, not [llength $volts]"
    }
    foreach value $values wanted $volts {
        if {abs($value - $wanted) > 1e-6} {
            fail "ngspice run [dict get $run name] swept $value V where $wanted V was asked for"
        }
    }
    return $volts
}

proc valdra::characterise::sampler_figures {printed targets} {
    set sampler [dict get $targets sampler]
    set figures [dict create]
    dict for {name corner} [dict get $targets corners] {
        set run [dict get $printed sampler-$name]
        set volts [swept $run sampler_volts [dict get $sampler low] [dict get $sampler high] \
            [dict get $sampler step]]
        set hot [expr {$name in [dict get $sampler hot]}]

        set index 0
        set width_index 0
        foreach width [dict get $sampler widths] {
            if {$hot} {
                set leakage [expr {max([scalar $run sampler_leak_high_a_$width_index],
                    [scalar $run sampler_leak_high_b_$width_index]) * 1e12}]
            }
            foreach boost [dict get $sampler boosts] {
                set key [list w $width l [dict get $sampler l] boost $boost]
                set resistance [series $run sampler_ron_$index]
                if {[llength $resistance] != [llength $volts]} {
                    fail "ngspice run [dict get $run name] printed [llength $resistance] points of sampler_ron_$index"
                }
                foreach value $resistance volt $volts {
                    above_zero "on-resistance of sampler $key at $name and $volt V" $value
                }
                dict set figures $key $name [dict create volts $volts \
                    kohm [lmap value $resistance {expr {$value / 1e3}}]]
                if {$hot} {
                    dict set figures $key $name leakage_pa $leakage
                }
                incr index
            }
            incr width_index
        }
    }
    return $figures
}

proc valdra::characterise::candidate_key {size} {
    list wn [dict get $size w] wp [dict get $size wp] l [dict get $size l]
}

# Output

proc valdra::characterise::significant {values} {
    lmap value $values {format %.4g $value}
}

proc valdra::characterise::record {figures} {
    set words {}
    dict for {key value} $figures {
        lappend words $key [significant $value]
    }
    return $words
}

proc valdra::characterise::process_text {source kit targets process} {
    variable switch_device
    set mismatch [dict get $targets mismatch]
    set noise [dict get $targets noise]
    set small [dict get $process small_signal]

    set text "# Written by tclsh bin/valdra characterise from $source and the $kit models. Do not edit.\n\n"
    append text "set process \{\n"
    append text "    kit $kit\n"
    set corners {}
    dict for {name corner} [dict get $targets corners] {
        lappend corners $name [dict remove $corner name]
    }
    append text "    corners [list $corners]\n"

    append text "    mismatch \{\n"
    foreach kind {pfet nfet} {
        set device [list w [dict get $mismatch $kind w] l [dict get $mismatch $kind l] \
            samples [dict get $mismatch samples] seed [dict get $mismatch seed]]
        lappend device {*}[record [dict get $process mismatch $kind]]
        append text "        $kind [list $device]\n"
    }
    append text "    \}\n"

    append text "    capacitance \{\n"
    foreach kind {nfet pfet} {
        set device [list l [dict get $switch_device l] {*}[record [dict get $small capacitance $kind]]]
        append text "        $kind [list $device]\n"
    }
    append text "    \}\n"
    append text "    mim [list [record [dict get $small mim]]]\n"

    # Bias of the noise device, then one line a corner
    set bias [list w [dict get $noise w] l [dict get $noise l] vs [dict get $noise vs] \
        vg [dict get $noise vg] vd [dict get $noise vd] frequency [dict get $noise frequency]]
    append text "    noise \{\n"
    append text "        [dict get $noise kind] \{\n"
    append text "            $bias\n"
    append text "            corners \{\n"
    dict for {name figures} [dict get $process noise] {
        append text "                $name [list [record $figures]]\n"
    }
    append text "            \}\n"
    append text "        \}\n"
    append text "    \}\n"

    append text [curves switches [dict get $process switches]]
    append text [curves sampler [dict get $process sampler]]
    append text "\}\n"
    return $text
}

# One line a corner under each device size
proc valdra::characterise::curves {block sizes} {
    set text "    $block \{\n"
    dict for {size corners} $sizes {
        append text "        [list $size] \{\n"
        dict for {name figures} $corners {
            append text "            $name [list [record $figures]]\n"
        }
        append text "        \}\n"
    }
    append text "    \}\n"
    return $text
}

package provide valdra::characterise 0.1
