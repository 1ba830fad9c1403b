# LVS netlist from an xschem schematic

package require Tcl 8.6
package require valdra::options

namespace eval valdra::netlist {}

proc valdra::netlist::fail {message} {
    valdra::fail $message
}

proc valdra::netlist::main {arguments} {
    set options [valdra::options [dict create --cell comparator --schematic "" --out build/netlist] $arguments]
    set cell [dict get $options --cell]
    set schematic [dict get $options --schematic]
    set out [dict get $options --out]
    if {$schematic eq ""} {
        set schematic build/xschem/$cell.sch
    } elseif {[dict exists $arguments --cell] && [file rootname [file tail $schematic]] ne $cell} {
        fail "--schematic $schematic does not hold cell $cell"
    } else {
        set cell [file rootname [file tail $schematic]]
    }

    # A testbench tb_NAME is netlisted whole into the deck NAME.sp, a cell
    # into a subcircuit for LVS
    set testbench [string match tb_* $cell]

    # Check the inputs and tools before anything is written
    if {![file isfile $schematic]} {
        fail "$schematic: no such schematic"
    }
    set symbol [file rootname $schematic].sym
    if {!$testbench && ![file isfile $symbol]} {
        fail "$symbol: no such symbol, and without it xschem orders the ports as drawn"
    }
    set xschem [auto_execok xschem]
    if {$xschem eq ""} {
        fail "xschem is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        fail "$rcfile: no such xschemrc"
    }

    file mkdir $out
    set name [expr {$testbench ? "[string range $cell 3 end].sp" : "$cell.spice"}]
    set target [file join $out $name]
    file delete $target

    # Run xschem under its own empty HOME, so that no user setup leaks in and CI works
    set home [file normalize [file join $out .xschem_home]]
    file delete -force $home
    file mkdir [file join $home .xschem simulations]

    # Keep undo data in memory and close the kit's TCP port 2022, because runs started
    # in the same second otherwise share undo files on disk and the port.
    # A schematic finds the cells' symbols beside it.
    set settings {set undo_type memory; set bespice_listen_port {}}
    if {$testbench} {
        append settings "; set lvs_netlist 0; set top_is_subckt 0"
    } else {
        append settings "; set lvs_netlist 1; set top_is_subckt 1"
    }
    append settings "; append XSCHEM_LIBRARY_PATH :[file normalize [file dirname $schematic]]"
    set command [list {*}$xschem -n -s -q -x -r --rcfile $rcfile --tcl $settings \
        -o [file normalize $out] -N $name [file normalize $schematic]]
    set saved [array get ::env HOME]
    set ::env(HOME) $home
    try {
        set status [catch {exec {*}$command 2>@1} log]
    } finally {
        if {[dict size $saved]} {
            set ::env(HOME) [dict get $saved HOME]
        } else {
            unset ::env(HOME)
        }
        file delete -force $home
    }
    try {
        set text [check $status $log $schematic $target [expr {$testbench ? "" : $cell}]]
    } on error {message options} {
        file delete $target
        return -options $options $message
    }

    # Replace xschem's title, which holds the schematic's absolute path
    set lines [split $text \n]
    if {[string match {[*][*] sch_path: *} [lindex $lines 0]]} {
        set lines [lreplace $lines 0 0]
    }

    # Drop the paths of the cells below, which differ from one checkout to another
    set lines [lsearch -all -inline -not -regexp $lines {^\*\* (sym|sch)_path: }]
    set title "* Written by xschem through tclsh bin/valdra netlist from $schematic. Do not edit."
    set channel [open $target w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join [linsert $lines 0 $title] \n]
    close $channel
    puts "wrote $target"
}

# xschem exits 0 on a missing symbol or file, so read what it said and wrote
proc valdra::netlist::check {status log schematic target cell} {
    if {$status} {
        fail "xschem failed on $schematic:\n$log"
    }
    foreach pattern {{Symbol not found} {unable to open}} {
        if {[string first $pattern $log] >= 0} {
            fail "xschem reported '$pattern' on $schematic:\n$log"
        }
    }
    if {![file isfile $target]} {
        fail "xschem wrote no $target:\n$log"
    }
    set channel [open $target r]
    set text [read $channel]
    close $channel
    if {[string first "IS MISSING" $text] >= 0} {
        fail "$target: xschem left out a device whose symbol is missing"
    }
    if {$cell eq ""} {
        if {![regexp -line {^\.end$} $text]} {
            fail "$target: no .end"
        }
    } elseif {![regexp -line [format {^\.subckt %s( |$)} $cell] $text] || ![regexp -line {^\.ends} $text]} {
        fail "$target: no .subckt $cell ... .ends"
    }
    return $text
}

package provide valdra::netlist 0.1
