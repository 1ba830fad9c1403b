# Sampler device table and schematic tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::sampler
package require valdra::options

set cases tests/cases
set work build/tests/sampler
file delete -force $work
file mkdir $work

# Run bin/valdra and return its exit code, standard output and standard error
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

# Return the error message of a device table built from changed sizes, or "built"
proc refused {sizes} {
    if {[catch {valdra::sampler::devices $sizes} message]} {
        return $message
    }
    return built
}

set reference [dict get [valdra::read_variable $cases/sizes_sampler.tcl sizes sizes] sampler]
set table [valdra::sampler::devices $reference]
set stages [dict get $reference devices delay_stages]
puts "  device table of $cases/sizes_sampler.tcl: [llength $table] devices"

# Device table

test sampler-1.1 {every sized role appears in the table} -body {
    set present [lsort -unique [lmap entry $table {dict get $entry role}]]
    set wanted [lsort [list {*}[dict keys $valdra::sampler::roles] inverter]]
    expr {$present eq $wanted ? "complete" : "roles $present, wanted $wanted"}
} -result complete

test sampler-1.2 {every net is a port or an inner net, and every inner net joins two terminals} -body {
    set known [list {*}[valdra::sampler::ports] {*}[valdra::sampler::inner_nets $stages]]
    set counts {}
    set stray {}
    foreach entry $table {
        foreach net [dict values [dict get $entry terminals]] {
            if {$net ni $known} {
                lappend stray "[dict get $entry name]:$net"
            }
            dict incr counts $net
        }
    }
    set lonely {}
    foreach net [valdra::sampler::inner_nets $stages] {
        if {![dict exists $counts $net] || [dict get $counts $net] < 2} {
            lappend lonely $net
        }
    }
    list $stray $lonely
} -result {{} {}}

test sampler-1.3 {every port except VSS is used, and the names are unique} -body {
    set used [lsort -unique [concat {*}[lmap entry $table {dict values [dict get $entry terminals]}]]]
    set names [lmap entry $table {dict get $entry name}]
    list [lmap port [valdra::sampler::ports] {expr {$port in $used}}] \
        [expr {[llength $names] == [llength [lsort -unique $names]]}]
} -result {{1 1 1 1 1 1 1} 1}

test sampler-1.4 {each half has its switch between its input and its rail with the gate on its own net} -body {
    lmap name {MSWITCH_P MSWITCH_M} {
        set entry [lsearch -inline -index 1 $table $name]
        dict get $entry terminals
    }
} -result {{d VIP g gate_p s VCP b VSS} {d VIM g gate_m s VCM b VSS}}

test sampler-1.5 {the join pfet has its well on the top plate and the charge nfet on VSS} -body {
    lmap name {MJOIN_P MJOIN_M MCHARGE_P MCHARGE_M} {
        set entry [lsearch -inline -index 1 $table $name]
        list [dict get $entry kind] [dict get $entry terminals b]
    }
} -result {{pfet top_p} {pfet top_m} {nfet VSS} {nfet VSS}}

test sampler-1.6 {the device count follows the delay stages, an inverter and a load a stage} -body {
    set longer $reference
    dict set longer devices delay_stages [expr {$stages + 2}]
    expr {[llength [valdra::sampler::devices $longer]] - [llength $table]}
} -result 6

# Nets that a MIM from the table ties to VSS, with the role of each
proc loads {table} {
    set found {}
    foreach entry $table {
        if {[dict get $entry kind] eq "mim" && [dict get $entry terminals bottom] eq "VSS"} {
            lappend found [dict get $entry terminals top] [dict get $entry role]
        }
    }
    return $found
}

test sampler-1.7 {every logic node carries a load, the release node its own and each bottom plate its own} -body {
    set logic [lsort [lmap net [valdra::sampler::inner_nets $stages] {
        expr {[string match {delay_*} $net] || $net in {sample_delayed sample_late sample_bar release_bar release_late}
            ? $net : [continue]}
    }]]
    set found [loads $table]
    list [expr {[lsort [dict keys [dict filter $found value load_cap]]] eq $logic}] \
        [dict get $found release] [dict get $found bottom_p] [dict get $found bottom_m] [llength $logic]
} -result {1 release_cap bottom_cap bottom_cap 9}

# Refused sizes, each naming its role

test sampler-2.1 {a missing role fails with its name} -body {
    set sizes $reference
    dict unset sizes devices keep
    refused $sizes
} -result {sampler role keep is missing}

test sampler-2.2 {a missing switch fails with its name} -body {
    set sizes $reference
    dict unset sizes switch
    refused $sizes
} -result {sampler role switch is missing}

test sampler-2.3 {a garbled width fails with the role's name} -body {
    set sizes $reference
    dict set sizes devices charge w 0.4two
    refused $sizes
} -result {sampler role charge has w 0.4two, not a number}

test sampler-2.4 {a size that is not a dict fails with the role's name} -body {
    set sizes $reference
    dict set sizes devices join {w 2.0 l}
    refused $sizes
} -result {sampler role join is not a dict: w 2.0 l}

test sampler-2.5 {a width just under the kit's minimum fails, and the minimum builds} -body {
    set under $reference
    dict set under devices follow w 0.41
    set least $reference
    dict set least devices follow w 0.42
    list [refused $under] [refused $least]
} -result {{sampler role follow has w 0.41, below the kit's 0.42 um} built}

test sampler-2.6 {a length just under the kit's minimum fails, and the minimum builds} -body {
    set under $reference
    dict set under devices inverter l 0.14
    set least $reference
    dict set least devices inverter l 0.15
    list [refused $under] [refused $least]
} -result {{sampler role inverter has l 0.14, below the kit's 0.15 um} built}

test sampler-2.7 {a boost capacitor just under 1 um fails, and 1 um builds} -body {
    set under $reference
    dict set under boost_cap l 0.99
    set least $reference
    dict set least boost_cap l 1.0
    list [refused $under] [refused $least]
} -result {{sampler role boost_cap has l 0.99, below the kit's 1.0 um} built}

test sampler-2.8 {an odd or missing number of delay stages fails} -body {
    set odd $reference
    dict set odd devices delay_stages 3
    set missing $reference
    dict unset missing devices delay_stages
    list [refused $odd] [refused $missing]
} -result {{sampler role delay_stages is 3, not an even number of at least 2} {sampler role delay_stages is missing}}

test sampler-2.9 {a sampler without its devices fails} -body {
    refused [dict remove $reference devices]
} -result {sampler has no devices}

test sampler-2.10 {a missing load role fails with its name} -body {
    lmap role {bottom_cap load_cap release_cap} {
        set missing $reference
        dict unset missing devices $role
        refused $missing
    }
} -result {{sampler role bottom_cap is missing} {sampler role load_cap is missing} {sampler role release_cap is missing}}

test sampler-2.11 {a load capacitor just under 1 um fails, and 1 um builds} -body {
    set under $reference
    dict set under devices load_cap w 0.99
    set least $reference
    dict set least devices load_cap w 1.0
    list [refused $under] [refused $least]
} -result {{sampler role load_cap has w 0.99, below the kit's 1.0 um} built}

# Schematic and netlist

puts "  writing and netlisting the schematic of $cases/sizes_sampler.tcl"
valdra schematic --sizes $cases/sizes_sampler.tcl --out $work/xschem
valdra netlist --schematic $work/xschem/sampler.sch --out $work/netlist

# Read the cards of one subcircuit as its ports and its devices
proc read_subcircuit {path} {
    set ports {}
    set devices {}
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set ports [lrange $words 2 end]}
            x* {
                set model [lsearch -inline -glob $words sky130_fd_pr__*]
                set index [lsearch -exact $words $model]
                regexp {W=(\S+)} $line -> w
                regexp {L=(\S+)} $line -> l
                lappend devices [list [lindex $words 0] $model [lrange $words 1 $index-1] $w $l]
            }
        }
    }
    return [list $ports $devices]
}

test sampler-3.1 {the schematic and symbol name their generator} -body {
    lmap name {sampler.sch sampler.sym} {
        string match "v \{xschem version=* Written by tclsh bin/valdra schematic\
            from tests/cases/sizes_sampler.tcl. Do not edit.*" [slurp $work/xschem/$name]
    }
} -result {1 1}

test sampler-3.2 {the netlist is one subcircuit sampler with its ports in order} -body {
    set text [slurp $work/netlist/sampler.spice]
    list [regexp -all -line {^\.subckt } $text] [lindex [read_subcircuit $work/netlist/sampler.spice] 0]
} -result {1 {VDD VSS VIP VIM VCP VCM SAMPLE}}

test sampler-3.3 {the netlist holds the table's devices on the same nets and sizes} -body {
    set kit {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8 mim sky130_fd_pr__cap_mim_m3_1}
    set wanted [lsort [lmap entry $table {
        list X[dict get $entry name] [dict get $kit [dict get $entry kind]] \
            [dict values [dict get $entry terminals]] [dict get $entry w] [dict get $entry l]
    }]]
    set built [lsort [lindex [read_subcircuit $work/netlist/sampler.spice] 1]]
    list [llength $built] [expr {$built eq $wanted}]
} -result [list [llength $table] 1]

test sampler-3.4 {no device has a multiplier above 1} -body {
    regexp -all -nocase {\s(m|mult|nf)=([2-9]|1\d)} [slurp $work/netlist/sampler.spice]
} -result 0

test sampler-3.5 {sizes without a sampler block fail and write nothing} -body {
    lassign [valdra schematic --sizes $cases/sizes_no_sampler.tcl --out $work/no_sampler] code output message
    list $code [string match "*sizes_no_sampler.tcl: sizes has no key sampler*" $message] \
        [file exists $work/no_sampler]
} -result {1 1 0}

test sampler-3.6 {a refused sampler size fails the writer with the role's name} -body {
    set sizes [valdra::read_variable $cases/sizes_sampler.tcl sizes sizes]
    dict set sizes sampler devices stop l abc
    set path $work/sizes_garbled_stop.tcl
    set channel [open $path w]
    puts $channel [list set sizes $sizes]
    close $channel
    lassign [valdra schematic --sizes $path --out $work/garbled] code output message
    list $code [string match "*sampler role stop has l abc, not a number*" $message] [file exists $work/garbled]
} -result {1 1 0}

cleanupTests
