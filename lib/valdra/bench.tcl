# Testbench writer

package require Tcl 8.6
package require valdra::options
package require valdra::schematic
package require valdra::fsm
package require valdra::sampler

namespace eval valdra::bench {
    variable here [file dirname [file normalize [info script]]]
    variable xschem_version 3.4.7

    # Pin offsets of the symbols that the testbenches place
    variable pins {
        devices/vsource.sym {p {0 -30} m {0 30}}
        devices/isource.sym {p {0 -30} m {0 30}}
        devices/capa.sym {p {0 -30} m {0 30}}
        devices/vcvs.sym {p {0 -30} m {0 30} cp {-40 -20} cm {-40 20}}
        devices/switch_ngspice.sym {P {0 -30} M {0 30} CP {-40 0} CM {-40 20}}
        comparator.sym {VDD {0 -80} VSS {0 80} VIP {-100 -40} VIM {-100 -20} CLKC {-100 0}
            OUTP {100 -20} OUTM {100 20} TRIMP {-100 20} TRIMN {-100 40}}
        prs_fsm.sym {CLK {-100 -80} OUTP {-100 -60} OUTM {-100 -40}
            SAMPLE {100 -80} SCMP {100 -60} SAD {100 -40} SAC {100 -20} RS {100 0} CLKC {100 20} B {100 40}}
    }

    # Pins of the FSM's symbol, in the order of its subcircuit
    variable fsm_pins {CLK in OUTP in OUTM in SAMPLE out SCMP out SAD[6:0] out SAC[6:0] out
        RS[5:0] out CLKC out B[7:0] out}

    # Testbenches of the comparator
    variable benches {offset decision kickback energy noise}

    # Testbenches of the DAC unit, whose pins are read from its symbol
    variable unit_benches {switch railcap sharing step leakage}

    # Testbenches of the sampler with C0 strapped to its rails
    variable sampler_benches {track pedestal hold}

    # Nets of the stress testbench on the sampler's ports
    variable sampler_nets {VDD vdd VSS 0 VIP vip VIM vim VCP vcp VCM vcm SAMPLE sample}

    variable records {}
    variable labels 0
}

proc valdra::bench::fail {message} {
    valdra::fail $message
}

proc valdra::bench::main {arguments} {
    variable benches
    variable unit_benches
    variable sampler_benches
    variable pins
    set options [valdra::options [dict create --sizes design/sizes.tcl --process design/process.tcl \
        --out build/xschem --decks build/benches] $arguments]
    set source [dict get $options --sizes]
    set process [dict get $options --process]
    set out [dict get $options --out]
    set decks [dict get $options --decks]

    # Build every file before anything is written
    set comparator [valdra::schematic::read_sizes $source]
    set unit [dac_figure $source unit_cap_ff]
    set files {}
    foreach bench $benches {
        dict set files [file join $out tb_$bench.sch] [testbench_text $bench $comparator $unit $source]
    }
    dict set pins dac_unit.sym [symbol_pins [file join $out dac_unit.sym]]
    foreach bench $unit_benches {
        dict set files [file join $out tb_$bench.sch] [unit_testbench_text $bench $source]
    }
    dict set pins sampler.sym [symbol_pins [file join $out sampler.sym]]
    dict set files [file join $out tb_stress.sch] [stress_testbench_text $source $unit]
    foreach bench $sampler_benches {
        dict set files [file join $out tb_$bench.sch] [sampler_testbench_text $bench $source $unit]
    }
    dict set files [file join $out tb_fsm.sch] [fsm_testbench_text $comparator $source]
    dict set files [file join $out prs_fsm.sym] [fsm_symbol_text]
    dict set files [file join $decks prs_fsm.sp] [valdra::fsm::subcircuit]
    dict set files [file join $decks noise_model.sp] [noise_model_text $comparator $source $process]

    dict for {path text} $files {
        file mkdir [file dirname $path]
        set channel [open $path w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        puts "wrote $path"
    }
}

# Read a positive figure of the DAC from the sizes
proc valdra::bench::dac_figure {path key} {
    set sizes [valdra::read_variable $path sizes "sizes file"]
    if {![dict exists $sizes dac $key]} {
        fail "$path: dac has no $key"
    }
    set value [dict get $sizes dac $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$path: dac $key is $value, not a positive number"
    }
    return $value
}

# Read the pin positions of a cell's symbol, written by valdra schematic
proc valdra::bench::symbol_pins {path} {
    if {![file isfile $path]} {
        fail "$path: no such symbol, which valdra schematic writes"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {![string match {B 5 *} $line]} {
            continue
        }
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> left top right bottom attributes] ||
                ![regexp {(?:^|\s)name=([^\s\[]+)} $attributes -> name] ||
                ![string is double -strict $left] || ![string is double -strict $top] ||
                ![string is double -strict $right] || ![string is double -strict $bottom]} {
            fail "$path: pin line not understood: $line"
        }
        if {[dict exists $found $name]} {
            fail "$path: pin $name is drawn twice"
        }
        set x [expr {($left + $right) / 2.0}]
        set y [expr {($top + $bottom) / 2.0}]
        if {$x == round($x)} {set x [expr {int(round($x))}]}
        if {$y == round($y)} {set y [expr {int(round($y))}]}
        dict set found $name [list $x $y]
    }
    if {![dict size $found]} {
        fail "$path: no pins"
    }
    return $found
}

# Escape a property value for a .sch file
proc valdra::bench::escape {text} {
    string map [list \\ \\\\ \{ \\\{ \} \\\} \" \\\\\"] $text
}

proc valdra::bench::emit {line} {
    variable records
    append records $line \n
}

# Place a symbol and a label on each of its pins
proc valdra::bench::place {symbol x y properties connections} {
    variable pins
    variable labels
    emit "C {$symbol} $x $y 0 0 {$properties}"
    dict for {pin net} $connections {
        if {![dict exists $pins $symbol $pin]} {
            fail "symbol $symbol has no pin $pin"
        }
        lassign [dict get $pins $symbol $pin] dx dy
        incr labels
        set flip [expr {$dx > 0 ? 1 : 0}]
        emit "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l$labels lab=$net}"
    }
}

proc valdra::bench::voltage {name value x y plus minus} {
    place devices/vsource.sym $x $y "name=$name value=\"[escape $value]\"" [list p $plus m $minus]
}

proc valdra::bench::current {name value x y plus minus} {
    place devices/isource.sym $x $y "name=$name value=\"[escape $value]\"" [list p $plus m $minus]
}

proc valdra::bench::capacitor {name value x y plus minus} {
    place devices/capa.sym $x $y "name=$name value=[escape $value] m=1" [list p $plus m $minus]
}

# Elements of the floating-rail testbenches, one row each group
proc valdra::bench::rails {bench bits} {
    set grid 200

    # Supply and differential input. The input's common mode is VMID, which
    # stays at 0.9 V in the core when the supply is lowered.
    voltage vsupply {{vdd}} 0 0 vdd 0
    voltage vmid {{vmid}} $grid 0 mid 0
    set input [expr {$bench eq "energy" ? "{input}" : "0"}]

    # The noise bench adds the level of each decision below the input
    if {$bench eq "noise"} {
        voltage vdiff $input [expr {2 * $grid}] 0 diff level
    } else {
        voltage vdiff $input [expr {2 * $grid}] 0 diff 0
    }
    place devices/vcvs.sym [expr {3 * $grid}] 0 "name=esourcep value=0.5" {p sourcep m mid cp diff cm 0}
    place devices/vcvs.sym [expr {4 * $grid}] 0 "name=esourcem value=-0.5" {p sourcem m mid cp diff cm 0}

    # Sampling switches, opened 1 ns before the first clock edge, and in the
    # noise bench before every edge
    set y $grid
    if {$bench eq "noise"} {
        voltage vsample {pulse(1 0 {tclock-1n-5p} 10p 10p {topen} {tperiod})} 0 $y sample 0
    } else {
        voltage vsample {pulse(1 0 {tclock-1n-5p} 10p 10p 1 2)} 0 $y sample 0
    }
    place devices/switch_ngspice.sym $grid $y "name=ssamplep model=sampler" {P sourcep M vcp CP sample CM 0}
    place devices/switch_ngspice.sym [expr {2 * $grid}] $y "name=ssamplem model=sampler" {P sourcem M vcm CP sample CM 0}

    # Rails, their capacitance and the switches' charge injection
    set y [expr {2 * $grid}]
    capacitor cgndp {{cgnd}} 0 $y vcp 0
    capacitor cgndm {{cgnd}} $grid $y vcm 0
    capacitor crails {{cdiff}} [expr {2 * $grid}] $y vcp vcm
    set repeat [expr {$bench eq "noise" ? "{tperiod}" : "1"}]
    current iinjectp "pulse(0 {qinj/tinject} {tclock-1n} 10p 10p {tinject-10p} $repeat)" [expr {3 * $grid}] $y 0 vcp
    current iinjectm "pulse(0 {qinj/tinject} {tclock-1n} 10p 10p {tinject-10p} $repeat)" [expr {4 * $grid}] $y 0 vcm

    # Clock, comparator with both trim codes at zero, and output loads
    set y [expr {3 * $grid + 100}]
    switch $bench {
        kickback {set clock {pulse(0 {vdd} {tclock} {tedge} {tedge} {thigh-tedge} 1)}}
        energy {set clock {pulse(0 {vdd} {tclock} {tedge} {tedge} {thigh-tedge} {tperiod})}}
        noise {set clock {pulse(0 {vdd} {tclock} {tedge} {tedge} {thigh} {tperiod})}}
        default {set clock {pulse(0 {vdd} {tclock} {tedge} {tedge} 1 2)}}
    }
    voltage vclock $clock 0 $y clkc 0
    set zeros [join [lrepeat $bits 0] ,]
    place comparator.sym [expr {2 * $grid}] $y "name=xdut" \
        [list VDD vdd VSS 0 VIP vcp VIM vcm CLKC clkc OUTP outp OUTM outm TRIMP $zeros TRIMN $zeros]
    capacitor cloadp {{cload}} [expr {4 * $grid}] $y outp 0
    capacitor cloadm {{cload}} [expr {5 * $grid}] $y outm 0
}

# Read a bench's title, parameters and control part
proc valdra::bench::read_control {bench} {
    variable here
    set path [file join $here controls $bench.spice]
    if {![file isfile $path]} {
        fail "$path: no control part for bench $bench"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [join [lrange $lines 1 end] \n]
}

proc valdra::bench::header {source} {
    variable xschem_version
    return "v {xschem version=$xschem_version file_version=1.2\
        * Written by tclsh bin/valdra bench from $source. Do not edit.\n}\n"
}

# Symbol of the FSM, netlisted as one instance of its subcircuit
proc valdra::bench::fsm_symbol_text {} {
    variable fsm_pins
    variable pins
    variable xschem_version
    set text "v {xschem version=$xschem_version file_version=1.2\
        * Written by tclsh bin/valdra bench. Do not edit.\n}\n"
    append text "G {}\nK {type=primitive\nformat=\"@name @pinlist prs_fsm\"\ntemplate=\"name=xfsm\"}\nV {}\nS {}\nE {}\n"
    append text "P 4 5 -80 -100 80 -100 80 60 -80 60 -80 -100 {}\n"
    append text "T {@name} 0 -125 0 0 0.25 0.25 {hcenter=true}\n"
    foreach {name direction} $fsm_pins {
        set base [lindex [split $name \[] 0]
        lassign [dict get $pins prs_fsm.sym $base] x y
        set edge [expr {$x < 0 ? -80 : 80}]
        append text "L 4 $x $y $edge $y {}\n"
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$direction}\n"
        set anchor [expr {$x < 0 ? 1 : 0}]
        append text "T {$name} [expr {$edge + ($x < 0 ? 5 : -5)}] [expr {$y - 6}] 0 [expr {1 - $anchor}] 0.2 0.2 {}\n"
    }
    return $text
}

# Bus labels of one net name per bit, high bit first
proc valdra::bench::bus {name high} {
    set nets {}
    for {set bit $high} {$bit >= 0} {incr bit -1} {
        lappend nets $name$bit
    }
    join $nets ,
}

proc valdra::bench::fsm_testbench_text {comparator source} {
    variable records {}
    variable labels 0
    lassign [read_control fsm] title control

    # Supplies and the master clock, low for the first half period
    voltage vsupply {{vdd}} 0 0 vdd 0
    voltage vmid {{vdd/2}} 200 0 mid 0
    voltage vclock {pulse(0 {vdd} {tclock/2 - tedge/2} {tedge} {tedge} {tclock/2 - tedge} {tclock})} 400 0 clk 0

    # The FSM and the comparator with its inputs at mid supply and trims at zero
    place prs_fsm.sym 800 0 "name=xfsm" [list CLK clk OUTP outp OUTM outm SAMPLE sample SCMP scmp \
        SAD [bus sad 6] SAC [bus sac 6] RS [bus rs 5] CLKC clkc B [bus b 7]]
    set zeros [join [lrepeat [dict get $comparator trim_bits] 0] ,]
    place comparator.sym 400 300 "name=xcomparator" \
        [list VDD vdd VSS 0 VIP mid VIM mid CLKC clkc OUTP outp OUTM outm TRIMP $zeros TRIMN $zeros]

    emit "C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value=\"[escape [string trimright $control]]\"}"
    emit "T {[escape $title], written by tclsh bin/valdra bench from $source} 0 -200 0 0 0.6 0.6 {}"
    return "[header $source]G {}\nK {}\nV {}\nS {}\nE {}\n$records"
}

proc valdra::bench::testbench_text {bench comparator unit source} {
    variable here
    variable records {}
    variable labels 0
    variable xschem_version

    lassign [read_control $bench] title control
    set control [string map [list @unit_ff@ [format %g $unit] @unit8_ff@ [format %g [expr {8 * $unit}]]] $control]

    rails $bench [dict get $comparator trim_bits]
    emit "C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value=\"[escape [string trimright $control]]\"}"
    emit "T {[escape $title], written by tclsh bin/valdra bench from $source} 0 -200 0 0 0.6 0.6 {}"

    return "[header $source]G {}\nK {}\nV {}\nS {}\nE {}\n$records"
}

# Place a DAC unit with every pin of its symbol connected
proc valdra::bench::dac_unit {name x y connections} {
    variable pins
    set drawn [lsort [dict keys [dict get $pins dac_unit.sym]]]
    set wanted [lsort [dict keys $connections]]
    if {$drawn ne $wanted} {
        fail "dac_unit.sym has pins $drawn, but the testbench connects $wanted"
    }
    place dac_unit.sym $x $y "name=$name" $connections
}

# Elements of the DAC unit testbenches
proc valdra::bench::unit_elements {bench} {
    set grid 200
    voltage vsupply {{vdd}} 0 0 vdd 0
    switch $bench {
        switch {
            # Bias, the plates just above it, and a current meter on every other pin
            voltage vbias {{vbias}} $grid 0 bias 0
            voltage vplatea {{vdelta}} [expr {2 * $grid}] 0 pa bias
            voltage vplateb {{vdelta}} [expr {3 * $grid}] 0 pb bias
            set x 0
            foreach net {ina inb vcp vcm na nb} {
                voltage v$net 0 $x $grid bias $net
                incr x $grid
            }

            # Controls, each closed for tpulse in turn for the energy run
            set x 0
            foreach control {ld sad sac rs} start {tpulse 3*tpulse 5*tpulse 7*tpulse} {
                voltage v$control "dc 0 pulse(0 {vdd} {$start} {tedge} {tedge} {tpulse-tedge} 1)" \
                    $x [expr {2 * $grid}] $control 0
                incr x $grid
            }
            dac_unit xdut [expr {2 * $grid}] [expr {4 * $grid}] {VDD vdd VSS 0 VCP vcp VCM vcm
                INA ina INB inb NA na NB nb PA pa PB pb LD ld SAD sad SAC sac RS rs}
        }
        railcap {
            # One small signal on both rails through current meters
            voltage vrail "dc {vmid} ac 1" $grid 0 rail 0
            voltage vvcp 0 [expr {2 * $grid}] 0 rail vcp
            voltage vvcm 0 [expr {3 * $grid}] 0 rail vcm
            voltage vother {{vmid}} [expr {4 * $grid}] 0 other 0
            set x 0
            foreach control {ld sad sac rs} {
                voltage v$control 0 $x $grid $control 0
                incr x $grid
            }
            dac_unit xdut [expr {2 * $grid}] [expr {3 * $grid}] {VDD vdd VSS 0 VCP vcp VCM vcm
                INA other INB other NA other NB other PA pa PB pb LD ld SAD sad SAC sac RS rs}
        }
        sharing {
            # Unit A shares with unit B through its RS, both off the rails
            voltage vmid {{vmid}} $grid 0 mid 0
            voltage vrs {pulse(0 {vdd} {tstart} {tedge} {tedge} 1 2)} [expr {2 * $grid}] 0 rs 0
            dac_unit xa 0 [expr {2 * $grid}] {VDD vdd VSS 0 VCP mid VCM mid
                INA mid INB mid NA ba NB bb PA aa PB ab LD 0 SAD 0 SAC 0 RS rs}
            dac_unit xb [expr {2 * $grid}] [expr {2 * $grid}] {VDD vdd VSS 0 VCP mid VCM mid
                INA mid INB mid NA mid NB mid PA ba PB bb LD 0 SAD 0 SAC 0 RS 0}
        }
        step {
            # References, input, controls and the rails' load
            voltage vmid {{vmid}} $grid 0 mid 0
            voltage vrefp {{vrefp}} [expr {2 * $grid}] 0 refp 0
            voltage vrefn {{vrefn}} [expr {3 * $grid}] 0 refn 0
            voltage vinp {{vmid+vin/2}} [expr {4 * $grid}] 0 inp 0
            voltage vinm {{vmid-vin/2}} [expr {5 * $grid}] 0 inm 0
            voltage vsad {{vdd}} 0 $grid sad 0
            voltage vsac {pulse(0 {vdd} {tstart} {tedge} {tedge} 1 2)} $grid $grid sac 0
            rail_load [expr {2 * $grid}]

            # C0 on the rails with its input, C1 crossed onto them
            dac_unit xc0 0 [expr {4 * $grid}] {VDD vdd VSS 0 VCP vcp VCM vcm
                INA inp INB inm NA mid NB mid PA c0a PB c0b LD 0 SAD sad SAC 0 RS 0}
            dac_unit xc1 [expr {2 * $grid}] [expr {4 * $grid}] {VDD vdd VSS 0 VCP vcp VCM vcm
                INA refn INB refp NA mid NB mid PA c1a PB c1b LD 0 SAD 0 SAC sac RS 0}
        }
        leakage {
            # Each plate's neighbours at the other plate's level, every switch open
            voltage vsidea {{vlow+(vhigh-vlow)*(1-platea)}} $grid 0 sidea 0
            voltage vsideb {{vlow+(vhigh-vlow)*platea}} [expr {2 * $grid}] 0 sideb 0
            dac_unit xu [expr {2 * $grid}] [expr {2 * $grid}] {VDD vdd VSS 0 VCP sidea VCM sideb
                INA sidea INB sideb NA sidea NB sideb PA ua PB ub LD 0 SAD 0 SAC 0 RS 0}
        }
        default {
            fail "no testbench $bench"
        }
    }
}

# Capacitance of each rail outside the cells and of the comparator's inputs
proc valdra::bench::rail_load {y} {
    capacitor cgndp {{cgnd}} 0 $y vcp 0
    capacitor cgndm {{cgnd}} 200 $y vcm 0
    capacitor cinputp {{cinput}} 400 $y vcp 0
    capacitor cinputm {{cinput}} 600 $y vcm 0
}

proc valdra::bench::unit_testbench_text {bench source} {
    variable records {}
    variable labels 0
    lassign [read_control $bench] title control
    unit_elements $bench
    emit "C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value=\"[escape [string trimright $control]]\"}"
    emit "T {[escape $title], written by tclsh bin/valdra bench from $source} 0 -200 0 0 0.6 0.6 {}"
    return "[header $source]G {}\nK {}\nV {}\nS {}\nE {}\n$records"
}

# Deck of the static noise bench, written directly because it probes the
# integration nets, which the comparator's symbol has no pins for. gamma
# differs by corner, so valdra noise-model reads it at run time and the deck
# takes only the frequency of the characterisation.
proc valdra::bench::noise_model_text {comparator sizes process} {
    set constants [valdra::read_variable $process process "process file"]
    if {![dict exists $constants noise nfet frequency]} {
        fail "$process: noise nfet has no frequency"
    }
    set frequency [dict get $constants noise nfet frequency]
    if {![string is double -strict $frequency] || $frequency <= 0} {
        fail "$process: noise nfet frequency is $frequency, not a positive number"
    }

    lassign [read_control noise_model] title body
    set trims [join [lrepeat [expr {2 * [dict get $comparator trim_bits]}] 0]]
    set body [string map [list @frequency@ $frequency @trims@ $trims] $body]
    return "* $title, written by tclsh bin/valdra bench from $process and $sizes. Do not edit.\n[string trimright $body]\n"
}



# Vector of a sampler net in the stress deck
proc valdra::bench::probe {net} {
    variable sampler_nets
    if {[dict exists $sampler_nets $net]} {
        set bench [dict get $sampler_nets $net]
        return [expr {$bench eq "0" ? "0" : "v($bench)"}]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        fail "sampler net '$net' is no name that a deck can probe"
    }
    return "v(xdut.[string tolower $net])"
}

# Measurement lines of the stress deck, built from the device table so that
# a new device or net needs no edit here
proc valdra::bench::stress_measurements {table} {
    set lines {}
    set transistors {}
    set switches {}
    foreach entry $table {
        foreach key {name role kind terminals} {
            if {![dict exists $entry $key]} {
                fail "sampler device has no $key: $entry"
            }
        }
        set name [dict get $entry name]
        set kind [dict get $entry kind]
        if {$kind eq "mim"} {
            continue
        }
        if {$kind ni {nfet pfet}} {
            fail "sampler device $name is a $kind, not an nfet, pfet or mim"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail "sampler device '$name' is no name that a deck can use"
        }
        set vector [string tolower $name]
        if {$vector in $transistors} {
            fail "sampler device $name is listed twice"
        }
        set terminals [dict get $entry terminals]

        # List the four terminals and the sense of the body's reference
        lappend lines "  * $name, [dict get $entry role] $kind"
        foreach {key label} {d drain g gate s source b body} {
            if {![dict exists $terminals $key]} {
                fail "sampler device $name has no terminal $key"
            }
            lappend lines "  let $label$vector = [probe [dict get $terminals $key]]"
        }
        lappend lines "  let kind$vector = [expr {$kind eq "nfet" ? 1 : -1}]"
        lappend transistors $vector

        # Take a switch's input from the terminal on VIP or VIM
        if {[dict get $entry role] eq "switch"} {
            lappend lines "  let input$vector = [probe [switch_input $entry]]"
            lappend switches $vector
        }
    }
    if {![llength $transistors]} {
        fail "the sampler has no transistor"
    }
    if {![llength $switches]} {
        fail "the sampler has no device of role switch"
    }
    dict create terminals [join $lines \n] transistors $transistors switches $switches
}

# The one terminal of a main switch that sits on VIP or VIM
proc valdra::bench::switch_input {entry} {
    set inputs {}
    foreach key {d s} {
        set net [dict get $entry terminals $key]
        if {$net in {VIP VIM}} {
            lappend inputs $net
        }
    }
    if {[llength $inputs] != 1} {
        fail "sampler switch [dict get $entry name] has [llength $inputs] terminals on VIP or VIM, not one"
    }
    return [lindex $inputs 0]
}

# Place the sampler with every pin of its symbol connected
proc valdra::bench::sampler_instance {name x y} {
    variable pins
    variable sampler_nets
    set drawn [lsort [dict keys [dict get $pins sampler.sym]]]
    set wanted [lsort [dict keys $sampler_nets]]
    if {$drawn ne $wanted} {
        fail "sampler.sym has pins $drawn, but the testbench connects $wanted"
    }
    place sampler.sym $x $y "name=$name" $sampler_nets
}

proc valdra::bench::stress_testbench_text {source unit} {
    variable records {}
    variable labels 0
    set measurements [stress_measurements [valdra::schematic::read_sampler $source]]
    set ground [dac_figure $source rail_ground_ff]
    lassign [read_control stress] title control
    set transistors [dict get $measurements transistors]
    set control [string map [list @unit_ff@ [format %g $unit] @rail_ground_ff@ [format %g $ground] \
        @terminals@ [dict get $measurements terminals] @transistors@ $transistors \
        @switches@ [dict get $measurements switches] @count@ [llength $transistors]] $control]

    # Supply, inputs at the window's edges and SAMPLE from reset
    voltage vsupply {{vdd}} 0 0 vdd 0
    voltage vinp {{vhigh-(vhigh-vlow)*swap}} 200 0 vip 0
    voltage vinm {{vlow+(vhigh-vlow)*swap}} 400 0 vim 0
    voltage vsample {pulse({vdd} 0 {ttrack-tedge/2} {tedge} {tedge} {tperiod-ttrack-tedge} {tperiod})} 600 0 sample 0

    # C0 between the rails and each rail's capacitance to ground
    capacitor c0 {{cunit}} 0 200 vcp vcm
    capacitor cgndp {{cgnd}} 200 200 vcp 0
    capacitor cgndm {{cgnd}} 400 200 vcm 0

    # Preset of both rails before the measured track, to the window's middle or
    # each to the edge opposite to its input
    voltage vrailp {{vmid+opposite*(vlow+(vhigh-vlow)*swap-vmid)}} 600 200 railp 0
    voltage vrailm {{vmid+opposite*(vhigh-(vhigh-vlow)*swap-vmid)}} 800 200 railm 0
    voltage vpreset {pulse(0 {vdd} {tpreset} {tedge} {tedge} {tpreset_width} 1)} 1000 200 preset 0
    place devices/switch_ngspice.sym 1200 200 "name=spresetp model=preset" {P vcp M railp CP preset CM 0}
    place devices/switch_ngspice.sym 1400 200 "name=spresetm model=preset" {P vcm M railm CP preset CM 0}
    sampler_instance xdut 400 500

    emit "C {devices/code_shown.sym} 1600 0 0 0 {name=control only_toplevel=false value=\"[escape [string trimright $control]]\"}"
    emit "T {[escape $title], written by tclsh bin/valdra bench from $source} 0 -200 0 0 0.6 0.6 {}"
    return "[header $source]G {}\nK {}\nV {}\nS {}\nE {}\n$records"
}


# Probe lines of each switch's gate and input, built from the device table
proc valdra::bench::switch_probes {table} {
    set lines {}
    set switches {}
    foreach entry $table {
        if {![dict exists $entry role] || [dict get $entry role] ne "switch"} {
            continue
        }
        set name [dict get $entry name]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail "sampler device '$name' is no name that a deck can use"
        }
        set vector [string tolower $name]
        lappend lines "  let gate$vector = [probe [dict get $entry terminals g]]"
        lappend lines "  let input$vector = [probe [switch_input $entry]]"
        lappend switches $vector
    }
    if {![llength $switches]} {
        fail "the sampler has no device of role switch"
    }
    dict create lines [join $lines \n] switches $switches
}

# Sampler and C0 on the rails, with the sources of one bench
proc valdra::bench::sampler_elements {bench} {
    voltage vsupply {{vdd}} 0 0 vdd 0
    switch $bench {
        track - pedestal {
            # Both inputs at the middle until the first hold, then vin apart
            voltage vinp {pulse({vmid} {vmid+vin/2} {tstep} {tedge} {tedge} 1 2)} 200 0 vip 0
            voltage vinm {pulse({vmid} {vmid-vin/2} {tstep} {tedge} {tedge} 1 2)} 400 0 vim 0
            voltage vsample {pulse({vdd} 0 {ttrack-tedge/2} {tedge} {tedge} {tperiod-ttrack-tedge} {tperiod})} \
                600 0 sample 0
            voltage vmid {{vmid}} 800 0 mid 0
        }
        hold {
            # Inputs at the window's edges, SAMPLE low after the first track
            voltage vinp {{vlow+(vhigh-vlow)*swap}} 200 0 vip 0
            voltage vinm {{vhigh-(vhigh-vlow)*swap}} 400 0 vim 0
            voltage vsample {pulse({vdd} 0 {ttrack-tedge/2} {tedge} {tedge} 1 2)} 600 0 sample 0
            voltage vmid {{(vhigh+vlow)/2}} 800 0 mid 0

            # Preset of each rail to the edge opposite its input during the first hold
            voltage vrailp {{vhigh-(vhigh-vlow)*swap}} 600 200 railp 0
            voltage vrailm {{vlow+(vhigh-vlow)*swap}} 800 200 railm 0
            voltage vpreset {pulse(0 {vdd} {tpreset} {tedge} {tedge} {tpreset_width} 1)} 1000 200 preset 0
            place devices/switch_ngspice.sym 1200 200 "name=spresetp model=preset" {P vcp M railp CP preset CM 0}
            place devices/switch_ngspice.sym 1400 200 "name=spresetm model=preset" {P vcm M railm CP preset CM 0}
        }
        default {
            fail "no sampler testbench $bench"
        }
    }

    # Each rail's capacitance to ground, the sampler and C0 with every switch open
    capacitor cgndp {{cgnd}} 0 200 vcp 0
    capacitor cgndm {{cgnd}} 200 200 vcm 0
    sampler_instance xdut 400 500
    dac_unit xc0 800 500 {VDD vdd VSS 0 VCP vcp VCM vcm
        INA mid INB mid NA mid NB mid PA vcp PB vcm LD 0 SAD 0 SAC 0 RS 0}
}

proc valdra::bench::sampler_testbench_text {bench source unit} {
    variable records {}
    variable labels 0
    set probes [switch_probes [valdra::schematic::read_sampler $source]]
    set switches [dict get $probes switches]
    lassign [read_control $bench] title control
    set control [string map [list @unit_ff@ [format %g $unit] @rail_ground_ff@ [format %g [dac_figure $source rail_ground_ff]] \
        @vref@ [format %g [dac_figure $source vref]] @gates@ [dict get $probes lines] @switches@ $switches \
        @count@ [llength $switches]] $control]
    sampler_elements $bench
    emit "C {devices/code_shown.sym} 1600 0 0 0 {name=control only_toplevel=false value=\"[escape [string trimright $control]]\"}"
    emit "T {[escape $title], written by tclsh bin/valdra bench from $source} 0 -200 0 0 0.6 0.6 {}"
    return "[header $source]G {}\nK {}\nV {}\nS {}\nE {}\n$records"
}

package provide valdra::bench 0.1
