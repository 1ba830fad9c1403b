# Subcircuit netlists

package require Tcl 8.6
package require valdra::options

namespace eval valdra::subcircuit {
    variable transistors {sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__pfet_01v8 pfet}
    variable sense tail_sense
}

proc valdra::subcircuit::fail {message} {
    valdra::fail $message
}

# Read one subcircuit from a SPICE file: its ports and its cards, with
# continuation lines joined and comments left out
proc valdra::subcircuit::read {path cell} {
    if {![file isfile $path]} {
        fail "$path: no such netlist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Find the cell's cards
    set inside 0
    set ports {}
    set cards {}
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 2
            break
        }
        if {$keyword eq ".subckt"} {
            fail "$path: subcircuit $cell holds another subcircuit ([lindex $words 1])"
        }
        lappend cards $trimmed
    }
    if {$inside == 0} {
        fail "$path: no subcircuit $cell"
    }
    if {$inside == 1} {
        fail "$path: subcircuit $cell has no .ends"
    }
    if {![llength $ports]} {
        fail "$path: subcircuit $cell has no ports"
    }
    if {![llength $cards]} {
        fail "$path: subcircuit $cell is empty"
    }
    dict create path $path cell $cell ports $ports cards $cards
}

# Split a transistor card into its name, four nets, model and the rest,
# keeping the parameters' text as written
proc valdra::subcircuit::transistor {card} {
    variable transistors
    if {![regexp {^([xX]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $card -> \
            name drain gate source body model rest]} {
        return {}
    }
    set model [string tolower $model]
    if {![dict exists $transistors $model]} {
        return {}
    }
    set size {}
    foreach key {w l} {
        if {![regexp -nocase "(?:^|\\s)$key\\s*=\\s*(\[0-9.eE+-\]+)(?:\\s|$)" $rest -> value]
                || ![string is double -strict $value] || $value <= 0} {
            fail "transistor $name has no valid $key in '$card'"
        }
        dict set size $key $value
    }
    dict create name $name kind [dict get $transistors $model] model $model \
        drain $drain gate $gate source $source body $body \
        w [dict get $size w] l [dict get $size l] rest $rest
}

# Every kit transistor of a subcircuit as a dict of its name, kind, nets and size
proc valdra::subcircuit::devices {subcircuit} {
    set devices {}
    foreach card [dict get $subcircuit cards] {
        set device [transistor $card]
        if {[llength $device]} {
            lappend devices $device
        } elseif {[regexp -nocase {^x\S*\s.*sky130_fd_pr__[np]fet} $card]} {
            fail "[dict get $subcircuit path]: transistor card does not parse: $card"
        }
    }
    if {![llength $devices]} {
        fail "[dict get $subcircuit path]: subcircuit [dict get $subcircuit cell] holds no kit transistor"
    }
    return $devices
}

# Every net that a card of the subcircuit or a port names, in lower case
proc valdra::subcircuit::nets {subcircuit} {
    set nets [lmap port [dict get $subcircuit ports] {string tolower $port}]
    foreach card [dict get $subcircuit cards] {
        if {[string index $card 0] eq "."} {
            continue
        }
        foreach word [lrange [regexp -all -inline {\S+} $card] 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nets [string tolower $word]
        }
    }
    lsort -unique $nets
}

# Whether a transistor's channel joins the two nets, in either order
proc valdra::subcircuit::joins {device first second} {
    set ends [list [string tolower [dict get $device drain]] [string tolower [dict get $device source]]]
    expr {[lsort $ends] eq [lsort [list $first $second]]}
}

# Sort the comparator's transistors into the roles that the noise benches
# need: tail, pair_p, pair_m, latch_pp, latch_mp, latch_pn, latch_mn. The
# extracted netlist splits devices into fingers and may swap drain and
# source, so a role is found by its gate and channel nets. Each required
# role must be found, and the others are given where they are, in the
# order of the rules.
proc valdra::subcircuit::comparator_roles {subcircuit {required {tail pair_p pair_m latch_pp latch_mp latch_pn latch_mn}}} {
    set rules {
        tail     {nfet clk tail {}}
        pair_p   {nfet vip tail xp}
        pair_m   {nfet vim tail xm}
        latch_pp {pfet lm lp vdd}
        latch_mp {pfet lp lm vdd}
        latch_pn {nfet lm lp xp}
        latch_mn {nfet lp lm xm}
    }
    set path [dict get $subcircuit path]

    # Check the nets of the required roles
    set present [nets $subcircuit]
    foreach role $required {
        if {![dict exists $rules $role]} {
            fail "no comparator role $role (known: [join [dict keys $rules] {, }])"
        }
        foreach net [lrange [dict get $rules $role] 1 end] {
            if {$net ne "" && $net ni $present} {
                fail "$path: comparator has no net $net"
            }
        }
    }

    # Sort the transistors
    set found [dict create]
    foreach device [devices $subcircuit] {
        set gate [string tolower [dict get $device gate]]
        set ends [list [string tolower [dict get $device drain]] [string tolower [dict get $device source]]]
        dict for {role rule} $rules {
            lassign $rule kind want first second
            if {[dict get $device kind] ne $kind || $gate ne $want} {
                continue
            }
            if {$second eq ""} {
                set match [expr {$first in $ends && [lsort -unique $ends] ne $first}]
            } else {
                set match [joins $device $first $second]
            }
            if {$match} {
                dict lappend found $role $device
            }
        }
    }
    foreach role $required {
        if {![dict exists $found $role]} {
            lassign [dict get $rules $role] kind gate first second
            fail "$path: comparator has no $kind of role $role (gate $gate, channel on $first)"
        }
    }

    # List the roles in the rules' order, whatever the netlist's
    set roles [dict create]
    foreach role [dict keys $rules] {
        if {[dict exists $found $role]} {
            dict set roles $role [dict get $found $role]
        }
    }
    return $roles
}

# Write the subcircuit under a new name with the integration nets xp and xm
# added as ports, a zero-volt source vtail_sense in series with every tail
# transistor and any extra cards before .ends. The tail current flows from
# tail to VSS, so the source is placed with its plus node on tail to read
# the pair's current as positive.
proc valdra::subcircuit::probed {subcircuit name {extra {}}} {
    variable sense
    set path [dict get $subcircuit path]
    set roles [comparator_roles $subcircuit tail]
    set present [nets $subcircuit]
    foreach net {xp xm} {
        if {$net ni $present} {
            fail "$path: comparator has no net $net"
        }
    }
    if {$sense in $present} {
        fail "$path: the comparator already has a net $sense"
    }
    foreach port {xp xm} {
        if {$port in [lmap given [dict get $subcircuit ports] {string tolower $given}]} {
            fail "$path: $port is a port already"
        }
    }
    set tails [lmap device [dict get $roles tail] {dict get $device name}]

    # Move every tail transistor's tail terminal onto the sense net
    set text ".subckt $name [join [dict get $subcircuit ports]] xp xm\n"
    foreach card [dict get $subcircuit cards] {
        set device [transistor $card]
        if {[llength $device] && [dict get $device name] in $tails} {
            foreach terminal {drain source} {
                if {[string equal -nocase [dict get $device $terminal] tail]} {
                    dict set device $terminal $sense
                }
            }
            set card [join [lmap key {name drain gate source body model} {dict get $device $key}]][dict get $device rest]
        }
        append text $card \n
    }
    append text "vtail_sense tail $sense 0\n"
    foreach card $extra {
        append text $card \n
    }
    append text ".ends $name\n"
    return $text
}

# ngspice's name of a kit transistor's inner device, for @NAME[gm] and the like
proc valdra::subcircuit::inner {instance device parameter} {
    return "@m.$instance.[string tolower [dict get $device name]].m[dict get $device model]\[$parameter\]"
}

package provide valdra::subcircuit 0.1
