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
    foreach item {Makefile design layout} {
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

test layout-1.1 {the layout step writes the comparator GDS} -body {
    set tree [scratch clean]
    list [make_layout $tree] [file size [file join $tree build layout comparator.gds]]
} -match regexp -result {^0 [1-9][0-9]*$}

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

cleanupTests
