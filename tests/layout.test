# Layout build tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file normalize build/tests/layout]
file delete -force $work
file mkdir $work

# Copy what the layout step reads into a scratch tree
proc scratch {name} {
    global root work
    set tree [file join $work $name]
    file mkdir $tree
    foreach item {Makefile design layout lib} {
        file copy [file join $root $item] $tree
    }
    return $tree
}

# Run make layout in a tree and return its exit code
proc make_layout {tree} {
    puts "  make layout in [file tail $tree]"
    set code [catch {exec make -C $tree layout >& [file join $tree make.txt]}]
    return $code
}

test layout-1.1 {the layout step writes the comparator, tgate and DAC unit GDS} -body {
    set tree [scratch clean]
    list [make_layout $tree] {*}[lmap cell {comparator tgate dac_unit} {
        file size [file join $tree build layout $cell.gds]
    }]
} -match regexp -result {^0 [1-9][0-9]* [1-9][0-9]* [1-9][0-9]*$}

test layout-1.2 {a failing layout script fails the step and leaves no old GDS} -body {
    set tree [scratch broken]
    make_layout $tree
    exec patch -s -d $tree -p1 < tests/cases/layout_error.patch
    list [make_layout $tree] [file exists [file join $tree build layout comparator.gds]]
} -result {1 0}

test layout-1.3 {a missing sizes file fails the step} -body {
    set tree [scratch nosizes]
    file delete [file join $tree design sizes.tcl]
    list [make_layout $tree] [file exists [file join $tree build layout comparator.gds]]
} -result {1 0}

# Run the layout step on a copy of a sizes case, and return its exit code,
# whether the tgate and DAC unit GDS exist, and the step's output
proc layout_with {name sizes} {
    set tree [scratch $name]
    file copy -force $sizes [file join $tree design sizes.tcl]
    set code [make_layout $tree]
    set gds [lmap cell {tgate dac_unit} {file exists [file join $tree build layout $cell.gds]}]
    set channel [open [file join $tree make.txt] r]
    set output [read $channel]
    close $channel
    return [list $code $gds $output]
}

test layout-2.1 {a missing switch role fails the step and writes no tgate} -body {
    lassign [layout_with missing tests/cases/sizes_switch_missing.tcl] code gds output
    list $code $gds [string match "*tgate: design/sizes.tcl has no dac switches sharing*" $output]
} -result {1 {0 0} 1}

test layout-2.2 {a garbled switch size fails the step} -body {
    lassign [layout_with garbled tests/cases/sizes_switch_garbled.tcl] code gds output
    list $code $gds [string match "*tgate: dac switches rail is not a dict*" $output]
} -result {1 {0 0} 1}

test layout-2.3 {roles of unequal size fail the step, since the unit has one tgate cell} -body {
    lassign [layout_with unequal tests/cases/sizes_switch_unequal.tcl] code gds output
    list $code $gds [string match "*tgate: switch role sharing is*same size*" $output]
} -result {1 {0 0} 1}

# Read a saved Magic cell without its timestamp
proc drawing {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    join [lsearch -all -inline -not -glob $lines timestamp*] \n
}

test layout-2.4 {a wider switch in a copy of the sizes is drawn} -body {
    lassign [layout_with width tests/cases/sizes_switch_width.tcl] code gds output
    set channel [open [file join $work width build layout tgate.log] r]
    set log [read $channel]
    close $channel
    set wide [drawing [file join $work width build layout tgate.mag]]
    set clean [drawing [file join $work clean build layout tgate.mag]]
    list $code $gds [regexp {drawing the switch, 1\.00/2\.00 um at L 0\.25 um} $log] \
        [expr {$wide ne "" && $clean ne "" && $wide ne $clean}]
} -result {0 {1 1} 1 1}

# Run the sampler's layout script in a tree as the layout step runs each
# cell, and return whether Magic's log holds an error, whether a GDS was
# written, and the log
proc sampler_layout {tree} {
    global env
    puts "  magic layout/sampler.tcl in [file tail $tree]"
    file mkdir [file join $tree build layout]
    set log [file join $tree build layout sampler.log]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $tree
    catch {exec magic -dnull -noconsole -rcfile $rc layout/sampler.tcl </dev/null >& $log}
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel
    list [regexp -line {^Error} $output] [file exists [file join $tree build layout sampler.gds]] $output
}

test layout-3.1 {a garbled sampler block fails the sampler's layout script with a message and no GDS} -body {
    set tree [scratch sampler_garbled]
    set path [file join $tree design sizes.tcl]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regsub {(\n\s+join\s+)\{[^\}]*\}} $text "\\1{w wide l 0.15}" text]} {
        error "no sampler join role in design/sizes.tcl"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [sampler_layout $tree] error gds output
    list $error $gds [string match "*sampler: design/sizes.tcl: sampler role join has w wide*" $output]
} -result {1 0 1}

test layout-3.2 {the sampler's layout script draws the committed sizes} -body {
    set tree [scratch sampler_clean]
    lassign [sampler_layout $tree] error gds output
    list $error $gds [regexp {sampler: cell is [0-9.]+ x [0-9.]+ um} $output]
} -result {0 1 1}

cleanupTests
