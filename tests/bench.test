# Testbench writer tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases
set work build/tests/bench
file delete -force $work
file mkdir $work

proc valdra {args} {
    global work
    set errors [file join $work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] bin/valdra {*}$args 2> $errors} output options]} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : -1}]
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $code $output $message]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set benches {offset decision kickback energy fsm switch railcap track sharing step leakage}
set comparator_benches {offset decision kickback energy}
set unit_benches {switch railcap track sharing step leakage}

# Write the testbenches of the committed sizes twice and netlist them
puts "  writing the testbenches of design/sizes.tcl"
valdra schematic --out $work/first
valdra bench --out $work/first --decks $work/first_decks
valdra schematic --out $work/second
valdra bench --out $work/second --decks $work/second_decks
foreach bench $benches {
    valdra netlist --schematic $work/first/tb_$bench.sch --out $work/decks
}

test bench-1.1 {the writer is deterministic and names itself} -body {
    lmap bench $benches {
        set text [slurp $work/first/tb_$bench.sch]
        expr {$text eq [slurp $work/second/tb_$bench.sch] &&
            [string match "v \{xschem version=* Written by tclsh bin/valdra bench from design/sizes.tcl. Do not edit.*" $text]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

proc body {path} {
    join [lrange [split [slurp $path] \n] 1 end] \n
}

test bench-1.2 {each deck equals the committed one below its title} -body {
    lmap bench $benches {
        expr {[body $work/decks/$bench.sp] eq [body benches/$bench.sp]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test bench-1.4 {the FSM cell is written by the bench writer and equals the committed one} -body {
    list [string match "* Written by tclsh bin/valdra bench. Do not edit.*" [slurp $work/first_decks/prs_fsm.sp]] \
        [expr {[slurp $work/first_decks/prs_fsm.sp] eq [slurp benches/prs_fsm.sp]}]
} -result {1 1}

test bench-1.3 {each comparator deck names its generator and ends} -body {
    lmap bench $comparator_benches {
        set text [slurp $work/decks/$bench.sp]
        expr {[string match "* Written by xschem through tclsh bin/valdra netlist from *" $text] &&
            [regexp -line {^\.end$} $text] && [regexp -line {^xdut vdd 0 vcp vcm clkc outp outm } $text]}
    }
} -result {1 1 1 1}

test bench-2.1 {a changed size reaches the decks} -body {
    valdra schematic --sizes $cases/sizes_distinct.tcl --out $work/distinct
    valdra bench --sizes $cases/sizes_distinct.tcl --out $work/distinct --decks $work/distinct_decks
    valdra netlist --schematic $work/distinct/tb_decision.sch --out $work/distinct_decks
    set text [slurp $work/distinct_decks/decision.sp]
    list [regexp -line {^xdut vdd 0 vcp vcm clkc outp outm 0 0 0 0 0 0 comparator$} $text] \
        [regexp -line {^\.param vmid=0.9 cgnd=25f cdiff=800f } $text]
} -result {1 1}

# Bad inputs, which must fail with a message and write nothing

test bench-3.1 {a sizes file without a role fails} -body {
    lassign [valdra bench --sizes $cases/sizes_missing_role.tcl --out $work/role --decks $work/role] code output message
    list $code [string match "*role latch_n is missing*" $message] [file exists $work/role]
} -result {1 1 0}

test bench-3.2 {a sizes file without the unit capacitor fails} -body {
    lassign [valdra bench --sizes $cases/sizes_reference.tcl --out $work/unit --decks $work/unit] code output message
    list $code [string match "*dac has no unit_cap_ff*" $message] [file exists $work/unit]
} -result {1 1 0}

test bench-3.3 {an unknown option fails} -body {
    lassign [valdra bench --colour red --out $work/option --decks $work/option] code output message
    list $code [string match "*unknown option --colour*" $message] [file exists $work/option]
} -result {1 1 0}

test bench-3.4 {netlisting a testbench whose cell symbol is missing fails} -body {
    file mkdir $work/lonely
    file copy -force $work/first/tb_offset.sch $work/lonely/tb_offset.sch
    lassign [valdra netlist --schematic $work/lonely/tb_offset.sch --out $work/lonely_decks] code output message
    list $code [file exists $work/lonely_decks/offset.sp]
} -result {1 0}

# The DAC unit's symbol, whose pins the writer reads

# Copy the written symbol with one line changed
proc symbol_variant {name pattern replacement} {
    global work
    file mkdir $work/$name
    set text [slurp $work/first/dac_unit.sym]
    if {$pattern ne "" && ![regsub -line $pattern $text $replacement text]} {
        error "the symbol has no line $pattern"
    }
    set channel [open $work/$name/dac_unit.sym w]
    puts -nonewline $channel $text
    close $channel
    foreach file {comparator.sym dac_unit.sch tgate.sch tgate.sym sampler.sch sampler.sym} {
        file copy -force $work/first/$file $work/$name/$file
    }
}

test bench-4.1 {each DAC deck connects every pin of the unit} -body {
    list [regexp -line {^xdut vdd 0 vcp vcm ina inb na nb pa pb ld sad sac rs dac_unit$} [slurp $work/decks/switch.sp]] \
        [regexp -line {^xc0 vdd 0 vcp vcm mid mid mid mid vcp vcm 0 0 0 0 dac_unit$} [slurp $work/decks/track.sp]] \
        [regexp -line {^xa vdd 0 mid mid mid mid ba bb aa ab 0 0 0 rs dac_unit$} [slurp $work/decks/sharing.sp]] \
        [regexp -line {^xc1 vdd 0 vcp vcm refn refp mid mid c1a c1b 0 0 sac 0 dac_unit$} [slurp $work/decks/step.sp]]
} -result {1 1 1 1}

test bench-4.2 {a pin moved on the symbol moves its label and keeps the deck} -body {
    symbol_variant moved {^B 5 -102.5 -12.5 -97.5 -7.5 \{name=LD dir=in\}$} {B 5 -142.5 107.5 -137.5 112.5 {name=LD dir=in}}
    valdra bench --out $work/moved --decks $work/moved_decks
    valdra netlist --schematic $work/moved/tb_switch.sch --out $work/moved_decks
    set schematic [slurp $work/moved/tb_switch.sch]
    list [regexp {C \{dac_unit.sym\} (\S+) (\S+) 0 0 \{name=xdut\}} $schematic -> x y] \
        [string match "*C {devices/lab_pin.sym} [expr {$x - 140}] [expr {$y + 110}] 0 0 {name=* lab=ld}*" $schematic] \
        [expr {[body $work/moved_decks/switch.sp] eq [body benches/switch.sp]}]
} -result {1 1 1}

test bench-4.3 {a missing DAC unit symbol fails and writes nothing} -body {
    file mkdir $work/nosymbol
    file copy -force $work/first/comparator.sym $work/nosymbol/comparator.sym
    lassign [valdra bench --out $work/nosymbol --decks $work/nosymbol_decks] code output message
    list $code [string match "*dac_unit.sym: no such symbol*" $message] \
        [llength [glob -nocomplain $work/nosymbol/tb_*.sch]] [file exists $work/nosymbol_decks]
} -result {1 1 0 0}

test bench-4.4 {a garbled pin line fails} -body {
    symbol_variant garbled {^B 5 -102.5 -12.5 -97.5 -7.5 \{name=LD dir=in\}$} {B 5 -102.5 -12.5 {name=LD dir=in}}
    lassign [valdra bench --out $work/garbled --decks $work/garbled_decks] code output message
    list $code [string match "*pin line not understood*" $message] [llength [glob -nocomplain $work/garbled/tb_*.sch]]
} -result {1 1 0}

test bench-4.5 {a symbol with a pin that no testbench connects fails} -body {
    symbol_variant extra {^(B 5 -102.5 -12.5 -97.5 -7.5 \{name=LD dir=in\})$} "\\1\nB 5 -102.5 67.5 -97.5 72.5 {name=TRIM dir=in}"
    lassign [valdra bench --out $work/extra --decks $work/extra_decks] code output message
    list $code [string match "*dac_unit.sym has pins*TRIM*" $message]
} -result {1 1}

cleanupTests
