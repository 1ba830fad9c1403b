# Cell schematic and netlist tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases
set work build/tests/schematic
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
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Read a netlist into its ports and devices, failing on any line it does not know
proc read_netlist {path} {
    set cards {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set ports {}
    set devices {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {[lindex $words 1] ne "comparator"} {
                    error "$path: subcircuit [lindex $words 1], not comparator"
                }
                set ports [lrange $words 2 end]
            }
            .ends {}
            x* {
                # A MIM capacitor has two plates, a transistor four terminals
                if {[string match *cap_mim* [lindex $words 3]]} {
                    lassign $words name top bottom model
                    set nets [list $top $bottom]
                    set first 4
                } else {
                    lassign $words name drain gate source body model
                    set nets [list $drain $gate $source $body]
                    set first 6
                }
                set parameters {}
                foreach word [lrange $words $first end] {
                    if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                        error "$path: unparsed parameter $word of $name"
                    }
                    dict set parameters [string tolower $key] $value
                }
                foreach key {w l} {
                    if {![dict exists $parameters $key]} {
                        error "$path: $name has no $key"
                    }
                }
                lappend devices [dict create name $name model $model \
                    nets $nets parameters $parameters]
            }
            default {
                error "$path: unparsed card: $card"
            }
        }
    }
    return [dict create ports $ports devices $devices]
}

proc size_key {device} {
    set parameters [dict get $device parameters]
    format "%s w=%g l=%g" [dict get $device model] \
        [dict get $parameters w] [dict get $parameters l]
}

# Count devices by model, W and L
proc size_counts {netlist} {
    set counts {}
    foreach device [dict get $netlist devices] {
        dict incr counts [size_key $device]
    }
    return [lsort -stride 2 $counts]
}

# List devices by model, nets, W and L, sorted, for a comparison that keeps net names
proc connections {netlist} {
    set lines {}
    foreach device [dict get $netlist devices] {
        lappend lines "[size_key $device] [dict get $device nets]"
    }
    return [lsort $lines]
}

proc expected_ports {bits} {
    set ports {VDD VSS VIP VIM CLKC OUTP OUTM}
    foreach side {TRIMP TRIMN} {
        for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
            lappend ports "$side\[$k\]"
        }
    }
    return $ports
}

proc first_line {path} {
    lindex [split [slurp $path] \n] 0
}

# Write the reference case twice and netlist it
set reference [list --sizes $cases/sizes_reference.tcl]
valdra schematic {*}$reference --out $work/first
valdra schematic {*}$reference --out $work/second
valdra netlist --schematic $work/first/comparator.sch --out $work/netlist

test schematic-1.1 {the writer is deterministic} -body {
    foreach name {comparator.sch comparator.sym} {
        set first [slurp $work/first/$name]
        set second [slurp $work/second/$name]
        if {$first eq "" || $first ne $second} {
            return "$name differs between two runs"
        }
    }
    return same
} -result same

test schematic-1.2 {each file says in its first line that it is written from the sizes} -body {
    lmap name {comparator.sch comparator.sym} {
        string match "v \{xschem version=* Written by tclsh bin/valdra schematic\
            from tests/cases/sizes_reference.tcl. Do not edit." [first_line $work/first/$name]
    }
} -result {1 1}

test schematic-1.3 {a different size changes the schematic} -body {
    valdra schematic --sizes $cases/sizes_distinct.tcl --out $work/distinct
    expr {[slurp $work/distinct/comparator.sch] ne [slurp $work/first/comparator.sch]}
} -result 1

test schematic-2.0 {xschem is on PATH} -body {
    expr {[auto_execok xschem] ne ""}
} -result 1

test schematic-2.1 {the netlist has the ports in order} -body {
    dict get [read_netlist $work/netlist/comparator.spice] ports
} -result [expected_ports 5]

test schematic-2.2 {the netlist has as many devices of each model, W and L as the reference} -body {
    set built [size_counts [read_netlist $work/netlist/comparator.spice]]
    set wanted [size_counts [read_netlist $cases/comparator_reference.spice]]
    expr {$built eq $wanted ? "equal" : "built $built, reference $wanted"}
} -result equal

test schematic-2.3 {the netlist has the reference devices on the same nets} -body {
    set built [connections [read_netlist $work/netlist/comparator.spice]]
    set wanted [connections [read_netlist $cases/comparator_reference.spice]]
    list [llength $built] [expr {$built eq $wanted}]
} -result {107 1}

test schematic-2.4 {every device is a single kit transistor or MIM, with no m or nf above 1} -body {
    set odd {}
    set kit {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__cap_mim_m3_1}
    foreach device [dict get [read_netlist $work/netlist/comparator.spice] devices] {
        set parameters [dict get $device parameters]
        if {[dict get $device model] ni $kit} {
            lappend odd [dict get $device name]
        }
        foreach key {m nf mult} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                lappend odd [dict get $device name]
            }
        }
    }
    return $odd
} -result {}

test schematic-2.5 {every role takes its own size, and trim_bits sets the ports and units} -body {
    valdra netlist --schematic $work/distinct/comparator.sch --out $work/distinct_netlist
    set netlist [read_netlist $work/distinct_netlist/comparator.spice]
    list [dict get $netlist ports] [size_counts $netlist]
} -result [list [expected_ports 3] [lsort -stride 2 {
    {sky130_fd_pr__nfet_01v8 w=1.01 l=0.15} 2
    {sky130_fd_pr__pfet_01v8 w=2.02 l=0.15} 2
    {sky130_fd_pr__nfet_01v8 w=4.04 l=0.5} 1
    {sky130_fd_pr__nfet_01v8 w=30.3 l=0.15} 2
    {sky130_fd_pr__pfet_01v8 w=8.08 l=0.15} 2
    {sky130_fd_pr__nfet_01v8 w=2.22 l=0.15} 2
    {sky130_fd_pr__pfet_01v8 w=0.5 l=0.15} 4
    {sky130_fd_pr__pfet_01v8 w=0.9 l=0.15} 4
    {sky130_fd_pr__nfet_01v8 w=0.6 l=0.15} 4
    {sky130_fd_pr__pfet_01v8 w=0.7 l=0.15} 6
    {sky130_fd_pr__nfet_01v8 w=0.55 l=0.15} 6
    {sky130_fd_pr__nfet_01v8 w=0.45 l=0.18} 14
    {sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.7} 2
}]]

test schematic-2.6 {the netlist names its generator and holds no models} -body {
    set text [slurp $work/netlist/comparator.spice]
    list [string match "* Written by xschem through tclsh bin/valdra netlist*" [first_line \
        $work/netlist/comparator.spice]] [regexp -nocase -line {^\s*\.(lib|include|inc)\s} $text]
} -result {1 0}

# Bad inputs, which must fail with a message and write nothing

test schematic-3.1 {a missing sizes file fails} -body {
    lassign [valdra schematic --sizes $cases/sizes_absent.tcl --out $work/absent] code output message
    list $code [string match "*sizes_absent.tcl: no such sizes file*" $message] [file exists $work/absent]
} -result {1 1 0}

test schematic-3.2 {a sizes file that does not parse fails} -body {
    lassign [valdra schematic --sizes $cases/sizes_garbled.tcl --out $work/garbled] code output message
    list $code [string match "*sizes_garbled.tcl: does not parse*" $message] [file exists $work/garbled]
} -result {1 1 0}

test schematic-3.3 {a sizes file without a role fails} -body {
    lassign [valdra schematic --sizes $cases/sizes_missing_role.tcl --out $work/role] code output message
    list $code [string match "*role latch_n is missing*" $message] [file exists $work/role]
} -result {1 1 0}

test schematic-3.4 {a negative width fails} -body {
    lassign [valdra schematic --sizes $cases/sizes_negative_width.tcl --out $work/width] code output message
    list $code [string match "*role reset has w -0.42*" $message] [file exists $work/width]
} -result {1 1 0}

test schematic-3.5 {an unknown option fails} -body {
    lassign [valdra schematic --colour red --out $work/option] code output message
    list $code [string match "*unknown option --colour*" $message] [file exists $work/option]
} -result {1 1 0}

test schematic-3.6 {an unknown command fails} -body {
    lassign [valdra paint] code output message
    list $code [string match "*unknown command 'paint'*" $message]
} -result {1 1}

test schematic-3.7 {netlisting a missing schematic fails} -body {
    lassign [valdra netlist --schematic $work/absent/comparator.sch --out $work/absent_netlist] \
        code output message
    list $code [string match "*no such schematic*" $message] [file exists $work/absent_netlist]
} -result {1 1 0}

test schematic-3.8 {netlisting a schematic with a missing symbol fails} -body {
    file mkdir $work/broken
    set text [string map {sky130_fd_pr/pfet_01v8.sym sky130_fd_pr/nokit_fet.sym} \
        [slurp $work/first/comparator.sch]]
    set channel [open $work/broken/comparator.sch w]
    puts -nonewline $channel $text
    close $channel
    file copy -force $work/first/comparator.sym $work/broken/comparator.sym
    lassign [valdra netlist --schematic $work/broken/comparator.sch --out $work/broken_netlist] \
        code output message
    list $code [string match "*Symbol not found*" $message] \
        [file exists $work/broken_netlist/comparator.spice]
} -result {1 1 0}

# Read a hierarchical netlist into its subcircuits, each with its ports,
# devices and instances of other subcircuits
proc read_cells {path} {
    set cells {}
    set cell ""
    set cards {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set cell [lindex $words 1]
                dict set cells $cell [dict create ports [lrange $words 2 end] devices {} instances {}]
            }
            .ends {
                set cell ""
            }
            x* {
                if {$cell eq ""} {
                    error "$path: card outside a subcircuit: $card"
                }
                set parameters {}
                set nets {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                        dict set parameters [string tolower $key] $value
                    } elseif {[dict size $parameters]} {
                        error "$path: unparsed word $word in $card"
                    } else {
                        lappend nets $word
                    }
                }
                set model [lindex $nets end]
                set nets [lrange $nets 0 end-1]
                if {[string match sky130_fd_pr__* $model]} {
                    set kind devices
                    foreach key {w l} {
                        if {![dict exists $parameters $key]} {
                            error "$path: [lindex $words 0] has no $key"
                        }
                    }
                    set entry [list [lindex $words 0] $model $nets [dict get $parameters w] [dict get $parameters l]]
                } elseif {[dict size $parameters] == 0} {
                    set kind instances
                    set entry [list [lindex $words 0] $model $nets]
                } else {
                    error "$path: unparsed card: $card"
                }
                set list [dict get $cells $cell $kind]
                lappend list $entry
                dict set cells $cell $kind $list
            }
            default {
                error "$path: unparsed card: $card"
            }
        }
    }
    return $cells
}

# Netlist a cell of a schematic folder into a folder of its own
proc netlist_cell {folder cell out} {
    lassign [valdra netlist --schematic $folder/$cell.sch --out $out] code output message
    if {$code} {
        error "netlisting $folder/$cell.sch failed: $message"
    }
    read_cells $out/$cell.spice
}

test schematic-4.1 {the DAC cells are written deterministically and name their generator} -body {
    lmap name {tgate.sch tgate.sym dac_unit.sch dac_unit.sym} {
        set first [slurp $work/first/$name]
        expr {$first eq [slurp $work/second/$name] && [string match "v \{xschem version=* Written by\
            tclsh bin/valdra schematic from tests/cases/sizes_reference.tcl. Do not edit." [first_line \
            $work/first/$name]]}
    }
} -result {1 1 1 1}

test schematic-4.2 {each symbol has its pins in the order of the ports} -body {
    lmap cell {tgate dac_unit} {
        lmap {match pin} [regexp -all -inline {name=(\w+) dir=\w+\}} [slurp $work/first/$cell.sym]] {set pin}
    }
} -result {{VDD VSS A B EN} {VDD VSS VCP VCM INA INB NA NB PA PB LD SAD SAC RS}}

test schematic-4.3 {the tgate holds the switch pair and its own inverter at the reference sizes} -body {
    set tgate [dict get [netlist_cell $work/first tgate $work/tgate] tgate]
    list [dict get $tgate ports] [lsort [dict get $tgate devices]] [dict get $tgate instances]
} -result [list {VDD VSS A B EN} [lsort {
    {XMSWP sky130_fd_pr__pfet_01v8 {A enb B VDD} 1.68 0.25}
    {XMSWN sky130_fd_pr__nfet_01v8 {A EN B VSS} 0.84 0.25}
    {XMINVP sky130_fd_pr__pfet_01v8 {enb EN VDD VDD} 0.84 0.15}
    {XMINVN sky130_fd_pr__nfet_01v8 {enb EN VSS VSS} 0.42 0.15}
}] {}]

test schematic-4.4 {the DAC unit holds two MIM halves in anti-parallel and eight tgate instances} -body {
    set cells [netlist_cell $work/first dac_unit $work/dac_unit]
    set unit [dict get $cells dac_unit]
    list [lsort [dict keys $cells]] [dict get $unit ports] [lsort [dict get $unit devices]] \
        [lsort [dict get $unit instances]]
} -result [list {dac_unit tgate} {VDD VSS VCP VCM INA INB NA NB PA PB LD SAD SAC RS} [lsort {
    {XCPA sky130_fd_pr__cap_mim_m3_1 {PA PB} 3.88 3.88}
    {XCPB sky130_fd_pr__cap_mim_m3_1 {PB PA} 3.88 3.88}
}] [lsort {
    {XLDA tgate {VDD VSS INA PA LD}}
    {XSADA tgate {VDD VSS PA VCP SAD}}
    {XSACA tgate {VDD VSS PA VCM SAC}}
    {XRSA tgate {VDD VSS PA NA RS}}
    {XLDB tgate {VDD VSS INB PB LD}}
    {XSADB tgate {VDD VSS PB VCM SAD}}
    {XSACB tgate {VDD VSS PB VCP SAC}}
    {XRSB tgate {VDD VSS PB NB RS}}
}]]

test schematic-4.5 {the tgate inside the DAC unit's netlist is the tgate cell's own} -body {
    set inside [dict get [read_cells $work/dac_unit/dac_unit.spice] tgate]
    set alone [dict get [read_cells $work/tgate/tgate.spice] tgate]
    expr {$inside eq $alone}
} -result 1

test schematic-4.6 {a wider switch in a copy of the sizes reaches the tgate netlist, and only its switch pair} -body {
    valdra schematic --sizes $cases/sizes_switch_width.tcl --out $work/width
    set tgate [dict get [netlist_cell $work/width tgate $work/width_netlist] tgate]
    lsort [dict get $tgate devices]
} -result [lsort {
    {XMSWP sky130_fd_pr__pfet_01v8 {A enb B VDD} 2.0 0.25}
    {XMSWN sky130_fd_pr__nfet_01v8 {A EN B VSS} 1.0 0.25}
    {XMINVP sky130_fd_pr__pfet_01v8 {enb EN VDD VDD} 0.84 0.15}
    {XMINVN sky130_fd_pr__nfet_01v8 {enb EN VSS VSS} 0.42 0.15}
}]

test schematic-4.7 {the inverter and MIM halves follow their own sizes} -body {
    set cells [netlist_cell $work/distinct dac_unit $work/distinct_unit]
    list [lsort [dict get $cells tgate devices]] [lsort [dict get $cells dac_unit devices]]
} -result [list [lsort {
    {XMSWP sky130_fd_pr__pfet_01v8 {A enb B VDD} 2.6 0.3}
    {XMSWN sky130_fd_pr__nfet_01v8 {A EN B VSS} 1.3 0.3}
    {XMINVP sky130_fd_pr__pfet_01v8 {enb EN VDD VDD} 1.1 0.18}
    {XMINVN sky130_fd_pr__nfet_01v8 {enb EN VSS VSS} 0.5 0.18}
}] [lsort {
    {XCPA sky130_fd_pr__cap_mim_m3_1 {PA PB} 5.1 4.7}
    {XCPB sky130_fd_pr__cap_mim_m3_1 {PB PA} 5.1 4.7}
}]]

# Bad switch sizes, which must fail with a message and write nothing

test schematic-5.1 {a missing switch role fails} -body {
    lassign [valdra schematic --sizes $cases/sizes_switch_missing.tcl --out $work/missing] code output message
    list $code [string match "*dac switch role sharing is missing*" $message] [file exists $work/missing]
} -result {1 1 0}

test schematic-5.2 {a garbled switch size fails} -body {
    lassign [valdra schematic --sizes $cases/sizes_switch_garbled.tcl --out $work/switch_garbled] code output message
    list $code [string match "*dac switch role rail is not a dict*" $message] [file exists $work/switch_garbled]
} -result {1 1 0}

test schematic-5.3 {roles of unequal size fail, since the unit has one tgate cell} -body {
    lassign [valdra schematic --sizes $cases/sizes_switch_unequal.tcl --out $work/unequal] code output message
    list $code [string match "*role sharing is {wn 1.26 wp 2.52 l 0.25} but reference is*same size*" $message] \
        [file exists $work/unequal]
} -result {1 1 0}

test schematic-5.4 {sizes without a DAC fail} -body {
    lassign [valdra schematic --sizes $cases/sizes_no_dac.tcl --out $work/no_dac] code output message
    list $code [string match "*sizes has no key dac*" $message] [file exists $work/no_dac]
} -result {1 1 0}

test schematic-5.5 {a switch width given in metres fails} -body {
    lassign [valdra schematic --sizes $cases/sizes_switch_metres.tcl --out $work/metres] code output message
    list $code [string match "*role reference has wn 8.4e-7, below the kit's 0.42 um*" $message] \
        [file exists $work/metres]
} -result {1 1 0}

cleanupTests
