# Bootstrapped sampler layout

set started [::tcl::clock::milliseconds]
source design/sizes.tcl
source layout/devices.tcl
lappend auto_path [file normalize lib]
package require valdra::sampler

proc say {text} { puts "sampler: $text"; flush stdout }

# Read the device table from the sampler block
if {[catch {dict exists $sizes sampler} found] || !$found} {
    error "sampler: design/sizes.tcl has no readable sampler block"
}
if {[catch {valdra::sampler::devices [dict get $sizes sampler]} table]} {
    error "sampler: design/sizes.tcl: $table"
}
foreach device $table {
    set devices([dict get $device name]) $device
}

# Set the floorplan grid. Channel 0 lies under the lower row and takes its
# sources and drains, channel 1 between the rows takes every gate, and
# channel 2 over the upper row takes the upper sources and drains.
set E $dev::end
set G $dev::gap
set trackpitch 0.46
set trackwidth 0.26
set columnpitch 0.7
set stagger 0.42
set capclear 1.6
set ringwidth 0.41
set level {ring0 0 mim0 1 rail0 2 ch0 3 row0 4 ch1 5 row1 6 ch2 7 rail1 8 mim1 9 ring1 10}
set channellevel {0 3 1 5 2 7}
set quietnets {boosted}
set shieldednets {middle_p drive_p}

# Split the table into the halves and the shared logic
set logicroles {inverter doubler prime doubler_cap load_cap release_cap}
set lowerroles {switch follow keep start ground release}
set upperroles {join charge cascode stop}
proc half_device {role half} {
    global devices
    set name M[string toupper $role]_[string toupper $half]
    if {![info exists devices($name)]} {
        error "sampler: the device table has no $name"
    }
    return $devices($name)
}

# Place one fet of the lower or upper row. Its left column takes the drain
# unless the device is mirrored.
proc fet_item {device mirrored} {
    set terminals [dict get $device terminals]
    set left [dict get $terminals d]
    set right [dict get $terminals s]
    if {$mirrored} { lassign [list $right $left] left right }
    dict create kind [dict get $device kind] name [dict get $device name] \
        w [dict get $device w] l [dict get $device l] left $left right $right \
        gate [dict get $terminals g] body [dict get $terminals b]
}

proc item_width {item} {
    global E
    if {[dict get $item kind] eq "ntap"} { return 0.41 }
    expr {[dev::pitch [dict get $item l]] + 2 * $E}
}

# Give the well that an upper item sits in, or none for an nfet
proc item_well {item} {
    switch [dict get $item kind] {
        pfet { return [dict get $item body] }
        ntap { return [dict get $item body] }
        default { return {} }
    }
}

# Find the space between two neighbours of the upper row
proc item_gap {a b} {
    global G
    set wa [item_well $a]
    set wb [item_well $b]
    if {$wa eq $wb} { return $G }
    if {$wa eq {} || $wb eq {}} { return 0.6 }
    return 1.7
}

proc gate_x {item x} {
    global E
    expr {$x + $E + 0.14 + [dict get $item l] / 2.0}
}

# Keep every upper gate clear of the lower gates, whose stubs share channel 1
proc staggered {item x} {
    global lowergates stagger
    if {[dict get $item kind] eq "ntap"} { return $x }
    while 1 {
        set gate [gate_x $item $x]
        set clear 1
        foreach other $lowergates {
            if {abs($gate - $other) < $stagger} { set clear 0; break }
        }
        if {$clear} { return $x }
        set x [expr {$x + 0.005}]
    }
}

proc place_run {items x previous} {
    set placed {}
    foreach item $items {
        if {$previous ne {}} {
            set x [expr {max($x, [dict get $previous x] + [item_width $previous] + [item_gap $previous $item])}]
        }
        set x [staggered $item [dev::snap $x]]
        dict set item x $x
        lappend placed $item
        set previous $item
    }
    return $placed
}

# List the upper items of one half
proc upper_half {half mirrored} {
    set join [fet_item [half_device join $half] $mirrored]
    set tap [dict create kind ntap name TAP_[string toupper $half] w 0.42 l 0 \
        left [dict get $join body] right {} gate {} body [dict get $join body]]
    set items [list $tap $join]
    foreach role {charge cascode stop} { lappend items [fet_item [half_device $role $half] $mirrored] }
    return $items
}

# Pair each net and device of half p with its twin in half m
proc twin {name} {
    foreach {a b} {VIP VIM VCP VCM} {
        if {$name eq $a} { return $b }
        if {$name eq $b} { return $a }
    }
    if {[regexp {^(.*)_([pPmM])$} $name -> base half]} {
        return ${base}_[string map {p m m p P M M P} $half]
    }
    return $name
}

proc side {net} {
    if {$net in {VIP VCP} || [string match *_p $net]} { return p }
    if {$net in {VIM VCM} || [string match *_m $net]} { return m }
    return {}
}

proc mirror {x} {
    global centre
    dev::snap [expr {2 * $centre - $x}]
}

proc add_pin {channel net x row kind item} {
    global pins
    set type [dict get {nfet n pfet p ntap n} [dict get $item kind]]
    lappend pins [dict create channel $channel net $net x $x row $row kind $kind type $type w [dict get $item w]]
}

# A lower VSS or upper VDD source goes straight to its rail
proc to_rail {pin} {
    expr {([dict get $pin channel] == 0 && [dict get $pin net] eq "VSS") ||
          ([dict get $pin channel] == 2 && [dict get $pin net] eq "VDD" && [dict get $pin kind] ne "gate")}
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc metal3_levels {net layer lo hi} {
    global levels
    set result {}
    for {set l $lo} {$l <= $hi} {incr l} {
        if {$layer eq "metal3" || $l in $levels($net)} { lappend result $l }
    }
    return $result
}

# Check a column's place. Metal 4 columns keep a column pitch from each
# other where their ranges overlap, and any two columns keep it where both
# carry metal 3: a metal 3 column over its whole range, and a metal 4
# column at its landings.
proc column_clear {layer lo hi own x} {
    global columns columnpitch
    foreach other $columns {
        if {abs([dict get $other x] - $x) >= $columnpitch - 1e-6} continue
        set both [expr {$layer eq "metal4" && [dict get $other layer] eq "metal4"}]
        if {$both && [dict get $other lo] <= $hi && [dict get $other hi] >= $lo} { return 0 }
        foreach l $own {
            if {$l in [dict get $other metal3]} { return 0 }
        }
    }
    return 1
}

# Place a column of a half p net together with its twin in half m, and a
# column of any other net inside the logic
proc column {net layer lo hi ideal xmin xmax {tag {}}} {
    global columns halfreach logicreach
    set paired [expr {[side $net] eq "p"}]
    if {[side $net] eq "m"} { error "sampler: a column of $net must come from its twin" }
    lassign [expr {$paired ? $halfreach : $logicreach}] low high
    set xmin [expr {max($xmin, $low)}]
    set xmax [expr {min($xmax, $high)}]
    set own [metal3_levels $net $layer $lo $hi]
    set best {}
    for {set step 0} {$step < 4000} {incr step} {
        foreach sign {1 -1} {
            set x [dev::snap [expr {$ideal + $sign * $step * 0.005}]]
            if {$x < $xmin || $x > $xmax} continue
            if {[column_clear $layer $lo $hi $own $x] &&
                    (!$paired || [column_clear $layer $lo $hi $own [mirror $x]])} {
                set best $x
                break
            }
        }
        if {$best ne {}} break
    }
    if {$best eq {}} {
        error "sampler: no room for a column of $net between $xmin and $xmax um"
    }
    lappend columns [dict create net $net layer $layer lo $lo hi $hi x $best tag $tag metal3 $own]
    if {$paired} {
        set twintag [lmap word $tag {twin $word}]
        lappend columns [dict create net [twin $net] layer $layer lo $lo hi $hi x [mirror $best] \
            tag $twintag metal3 $own]
    }
    return $best
}

proc mim_gap {a b} {
    expr {[dict get $a bottom] eq "VSS" && [dict get $b bottom] eq "VSS" ? 0.9 : 1.8}
}

# Pack a row from a start in order of ideal place, stepping over the port
# keepouts
proc pack {keep items useideal cursor {previous {}}} {
    global capclear
    set placed {}
    foreach mim $items {
        set x [expr {$previous eq {} ? $cursor : $cursor + [mim_gap $previous $mim]}]
        if {$useideal} { set x [expr {max($x, [dict get $mim ideal] - [dict get $mim w] / 2.0)}] }
        set moved 1
        while {$moved} {
            set moved 0
            foreach k $keep {
                if {$x < $k + $capclear && $x + [dict get $mim w] > $k - $capclear} {
                    set x [expr {$k + $capclear}]
                    set moved 1
                }
            }
        }
        dict set mim x [dev::snap $x]
        lappend placed $mim
        set cursor [expr {[dict get $mim x] + [dict get $mim w]}]
        set previous $mim
    }
    return $placed
}

proc by_ideal {items} {
    lsort -command {apply {{a b} {expr {[dict get $a ideal] < [dict get $b ideal] ? -1 : 1}}}} $items
}

proc row_end {packed} {
    set last [lindex $packed end]
    expr {[dict get $last x] + [dict get $last w]}
}

# Pack the logic's MIMs of one row between the halves, or give none
proc fill {row items} {
    global logicstart logicend keepouts
    foreach useideal {1 0} {
        set packed [pack [dict get $keepouts $row] [by_ideal $items] $useideal $logicstart($row)]
        if {![llength $packed] || [row_end $packed] <= $logicend($row)} { return $packed }
    }
    return {}
}

# Place the devices, the port columns and the MIMs, and widen the space
# between the halves and the logic until the logic's MIMs fit
set halfspace 1.2
while 1 {
    # Place the lower row: half p, the logic nfets, then half m mirrored. The
    # logic keeps a wider space from each half, so that no logic net runs
    # beside the nets of one half only.
    say "placing the devices"
    set lower {}
    foreach role $lowerroles { lappend lower [dict merge [fet_item [half_device $role p] 0] {group p}] }
    foreach device $table {
        if {[dict get $device role] in $logicroles && [dict get $device kind] eq "nfet"} {
            lappend lower [dict merge [fet_item $device 0] {group logic}]
        }
    }
    foreach role [lreverse $lowerroles] { lappend lower [dict merge [fet_item [half_device $role m] 1] {group m}] }

    set blockleft [expr {$ringwidth + 1.2}]
    set x $blockleft
    set lowergates {}
    set placed {}
    set previous {}
    foreach item $lower {
        if {$previous ne {} && [dict get $previous group] ne [dict get $item group]} {
            set x [expr {$x + $halfspace - $G}]
        }
        dict set item x $x
        lappend placed $item
        lappend lowergates [gate_x $item $x]
        set x [expr {$x + [item_width $item] + $G}]
        set previous $item
    }
    set lower $placed
    set lowerright [expr {$x - $G}]
    set centre [expr {($blockleft + $lowerright) / 2.0}]

    # Place the upper row. Each half has its join pfet in a well of its own,
    # tapped to its top plate, then its charge and cascode nfets, then its
    # stop pfet at the end of the VDD well.
    set leftpart [place_run [upper_half p 0] $blockleft {}]
    set logicupper {}
    foreach device $table {
        if {[dict get $device role] in $logicroles && [dict get $device kind] eq "pfet"} {
            lappend logicupper [fet_item $device 0]
        }
    }
    set runwidth 0.0
    foreach item $logicupper { set runwidth [expr {$runwidth + [item_width $item] + $G}] }
    set start [expr {max($centre - ($runwidth - $G) / 2.0, [dict get [lindex $leftpart end] x] + 1.0)}]
    set logicupper [place_run $logicupper $start [lindex $leftpart end]]

    # Mirror the left part about the centre for half m
    set rightpart {}
    foreach item [upper_half m 1] reference $leftpart {
        dict set item x [dev::snap [expr {2 * $centre - [dict get $reference x] - [item_width $reference]}]]
        set rightpart [linsert $rightpart 0 $item]
    }
    set last [lindex $logicupper end]
    set first [lindex $rightpart 0]
    if {[dict get $last x] + [item_width $last] + [item_gap $last $first] > [dict get $first x] + 1e-6} {
        error "sampler: the upper row's logic runs into the mirrored half m"
    }
    set upper [concat $leftpart $logicupper $rightpart]
    set blockright [expr {max($lowerright, [dict get [lindex $upper end] x] + [item_width [lindex $upper end]])}]

    # Split the block into the halves and the logic between them
    set halfright 0.0
    set logicleft Inf
    foreach item [concat $lower $leftpart $logicupper] {
        set right [expr {[dict get $item x] + [item_width $item]}]
        if {[dict exists $item group] && [dict get $item group] eq "m"} continue
        if {$item in $logicupper || ([dict exists $item group] && [dict get $item group] eq "logic")} {
            set logicleft [expr {min($logicleft, [dict get $item x])}]
        } else {
            set halfright [expr {max($halfright, $right)}]
        }
    }
    set boundary [dev::snap [expr {($halfright + $logicleft) / 2.0}]]
    set halfreach [list [expr {$ringwidth / 2.0}] [expr {$boundary - 0.35}]]
    set logicreach [list [expr {$boundary + 0.35}] [expr {2 * $centre - $boundary - 0.35}]]

    # Collect every pin: channel, net, x and the row it starts from
    set pins {}
    foreach row {0 1} items [list $lower $upper] {
        set sdchannel [expr {$row ? 2 : 0}]
        foreach item $items {
            set x [dict get $item x]
            if {[dict get $item kind] eq "ntap"} {
                add_pin $sdchannel [dict get $item left] [expr {$x + 0.205}] $row tap $item
                continue
            }
            set left [expr {$x + $E}]
            set right [expr {$left + [dev::pitch [dict get $item l]]}]
            add_pin $sdchannel [dict get $item left] $left $row sd $item
            add_pin $sdchannel [dict get $item right] $right $row sd $item
            add_pin 1 [dict get $item gate] [gate_x $item $x] $row gate $item
        }
    }

    # Find the levels where each net has a track, and its rail
    array unset levels
    array unset pinxs
    foreach pin $pins {
        set net [dict get $pin net]
        lappend pinxs($net) [dict get $pin x]
        if {[to_rail $pin]} continue
        set l [dict get $channellevel [dict get $pin channel]]
        if {![info exists levels($net)] || $l ni $levels($net)} { lappend levels($net) $l }
    }
    if {[info exists levels(VDD)]} { lappend levels(VDD) [dict get $level rail1] }
    if {[info exists levels(VSS)]} { lappend levels(VSS) [dict get $level rail0] }
    foreach net [array names levels] { set levels($net) [lsort -integer $levels($net)] }

    set columns {}

    # Run the input ports down and the rail ports up to the cell's edges, the
    # ports of half m at the mirror image of those of half p
    say "allocating the port columns"
    set portedges {VIP bottom SAMPLE bottom VCP top}
    set keepouts {0 {} 1 {}}
    foreach {net edge} $portedges {
        if {![info exists levels($net)]} { error "sampler: port $net reaches no channel" }
        set ideal [expr {$net in {VIP VCP} ? [tcl::mathfunc::min {*}$pinxs($net)] : [mean $pinxs($net)]}]
        set row [expr {$edge eq "top"}]
        if {$row} {
            # Run the rail port up over the guard ring, away from the devices.
            # Beside the gate's wiring it picks up the gate's fall, which
            # leaves a pedestal that bends with the input.
            set x [column $net metal3 [lindex $levels($net) 0] 10 0 [expr {$ringwidth / 2.0}] $blockleft port]
        } else {
            set x [column $net metal3 0 [lindex $levels($net) end] $ideal $blockleft $blockright port]
        }
        set portx($net) $x
        dict lappend keepouts $row $x
        if {$net eq "VCP"} {
            set shieldx [expr {$x + 0.695}]
            foreach side {0 1} { dict lappend keepouts $side $shieldx [mirror $shieldx] }
        }
        if {[twin $net] ne $net} {
            set portx([twin $net]) [mirror $x]
            dict lappend keepouts $row [mirror $x]
        }
    }

    # Sort the MIMs into the rows, the boost and doubler capacitors above the
    # cell and the bottom plate capacitors below it
    say "placing the MIM capacitors"
    set mims {}
    foreach device $table {
        if {[dict get $device kind] ne "mim"} continue
        set terminals [dict get $device terminals]
        set nets [lsearch -all -inline -not -exact [list [dict get $terminals top] [dict get $terminals bottom]] VSS]
        set xs {}
        foreach net $nets { if {[info exists pinxs($net)]} { lappend xs {*}$pinxs($net) } }
        if {![llength $xs]} { error "sampler: [dict get $device name] reaches no device" }
        lappend mims [dict create name [dict get $device name] role [dict get $device role] \
            w [dict get $device w] l [dict get $device l] top [dict get $terminals top] \
            bottom [dict get $terminals bottom] ideal [mean $xs]]
    }
    set rowleft [expr {$ringwidth + 0.6}]
    set rowright [expr {2 * $centre - $rowleft}]

    set halfrow {0 {} 1 {}}
    set logicrow {0 {} 1 {}}
    set loads {}
    array set mimbyname {}
    foreach mim $mims {
        set mimbyname([dict get $mim name]) $mim
        set row [expr {[dict get $mim role] in {boost_cap doubler_cap} ? 1 : 0}]
        if {[side [string tolower [dict get $mim name]]] eq "p"} {
            dict lappend halfrow $row $mim
        } elseif {[side [string tolower [dict get $mim name]]] eq "m"} {
            continue
        } elseif {[dict get $mim role] in {bottom_cap boost_cap doubler_cap}} {
            dict lappend logicrow $row $mim
        } else {
            lappend loads $mim
        }
    }

    # Place the MIMs of half p at the outer ends of their rows, and their
    # twins at the mirror image
    foreach row {0 1} {
        set keep [dict get $keepouts $row]
        set packed [pack [concat $keep [lmap k $keep {mirror $k}]] [by_ideal [dict get $halfrow $row]] 1 $rowleft]
        set twins {}
        foreach mim $packed {
            set other $mimbyname([twin [dict get $mim name]])
            dict set other x [dev::snap [expr {2 * $centre - [dict get $mim x] - [dict get $mim w]}]]
            foreach k [dict get $keepouts $row] {
                if {[dict get $other x] < $k + $capclear - 1e-6 && [dict get $other x] + [dict get $other w] > $k - $capclear + 1e-6} {
                    error "sampler: [dict get $other name] runs into the port column at $k um"
                }
            }
            set twins [linsert $twins 0 $other]
        }
        set outer($row) $packed
        set outertwins($row) $twins
        set logicstart($row) [expr {max([llength $packed] ? [row_end $packed] + 1.8 : $rowleft, $boundary + 0.2)}]
        set logicend($row) [expr {2 * $centre - $logicstart($row)}]
    }

    # Give each load to the row with the most room left
    set fits 1
    foreach mim [by_ideal $loads] {
        set room {}
        foreach row {0 1} {
            set packed [fill $row [concat [dict get $logicrow $row] [list $mim]]]
            lappend room [expr {[llength $packed] ? $logicend($row) - [row_end $packed] : -Inf}]
        }
        if {[lindex $room 0] == -Inf && [lindex $room 1] == -Inf} {
            set fits 0
            break
        }
        dict lappend logicrow [expr {[lindex $room 1] > [lindex $room 0]}] $mim
    }
    foreach row {0 1} {
        set mimrow($row) [concat $outer($row) [fill $row [dict get $logicrow $row]] $outertwins($row)]
    }
    if {$fits} break
    if {$halfspace > 20} { error "sampler: the logic's MIMs find no room between the halves" }
    set halfspace [expr {$halfspace + 0.5}]
}

# Drop each MIM terminal to its net's nearest channel
say "allocating the MIM drops"
array set trunked {}
foreach {net edge} $portedges { set trunked($net) 1; set trunked([twin $net]) 1 }
foreach row {1 0} {
    foreach mim $mimrow($row) {
        if {[side [string tolower [dict get $mim name]]] eq "m"} continue
        set x0 [dict get $mim x]
        set x1 [expr {$x0 + [dict get $mim w]}]
        set middle [expr {($x0 + $x1) / 2.0}]
        set tabbed [expr {[dict get $mim bottom] ne "VSS"}]
        if {$tabbed && [dict get $mim w] < 1.4} {
            error "sampler: [dict get $mim name] is [dict get $mim w] um wide, and a MIM whose plates both\
                leave the row needs 1.4 um for its two drops"
        }
        foreach plate {bottom top} {
            set net [dict get $mim $plate]
            if {$net eq "VSS" && $plate eq "bottom"} continue
            if {![info exists levels($net)]} { error "sampler: [dict get $mim name] $plate plate reaches no channel" }
            # Keep the tab's via at the left and the top plate's drop at the right
            if {$plate eq "top"} {
                set xmin [expr {$tabbed ? min($middle + 0.45, $x1 - 0.15) : $x0 + 0.15}]
                set xmax [expr {$x1 - 0.15}]
            } else {
                set xmin [expr {$x0 + 0.06}]
                set xmax [expr {$middle - 0.35}]
            }
            set tag [list $plate [dict get $mim name]]
            if {$plate eq "bottom"} { set tag [list tab [dict get $mim name]] }

            # Reach every channel of the net where there is room, else the nearest.
            # An upper drop never runs down to channel 0, where it would take the
            # place of every lower drop beneath it, and such a net gets a trunk.
            set near [expr {$row ? [lindex $levels($net) end] : [lindex $levels($net) 0]}]
            set far [expr {$row ? [lindex $levels($net) 0] : [lindex $levels($net) end]}]
            if {$row && $far < [dict get $level ch1]} { set far $near }
            set ideal [mean $pinxs($net)]
            if {![info exists trunked($net)] && $far != $near &&
                    ![catch {column $net metal4 {*}[lsort -integer [list $far [expr {$row ? 9 : 1}]]] $ideal $xmin $xmax $tag}]} {
                set trunked($net) 1
                set trunked([twin $net]) 1
            } else {
                column $net metal4 {*}[lsort -integer [list $near [expr {$row ? 9 : 1}]]] $ideal $xmin $xmax $tag
            }
        }
    }
}

# Place a trunk of half p with a VSS column between it and the nearest
# column of another net, and the same beside its twin. The VSS column runs
# from the VSS rail up to the trunk's top landing.
proc shielded_trunk {net from lo hi ideal} {
    global columns columnpitch halfreach
    lassign $halfreach low high
    set others {}
    foreach c $columns {
        if {[dict get $c net] eq $from} { lappend others [dict get $c x] }
    }
    if {![llength $others]} { error "sampler: $from has no column to shield $net from" }
    set own [metal3_levels $net metal3 $lo $hi]
    set shieldlevels [metal3_levels VSS metal3 2 $hi]
    for {set step 0} {$step < 4000} {incr step} {
        foreach sign {1 -1} {
            set x [dev::snap [expr {$ideal + $sign * $step * 0.005}]]
            set nearest [lindex $others 0]
            foreach other $others {
                if {abs($other - $x) < abs($nearest - $x)} { set nearest $other }
            }
            set toward [expr {$nearest < $x ? -1 : 1}]
            set shield [dev::snap [expr {$x + $toward * $columnpitch}]]
            if {min($x, $shield) < $low || max($x, $shield) > $high} continue
            if {![column_clear metal3 $lo $hi $own $x] || ![column_clear metal3 $lo $hi $own [mirror $x]] ||
                    ![column_clear metal3 2 $hi $shieldlevels $shield] ||
                    ![column_clear metal3 2 $hi $shieldlevels [mirror $shield]]} continue
            column $net metal3 $lo $hi $x $x $x trunk
            foreach at [list $shield [mirror $shield]] guarded [list $net [twin $net]] {
                lappend columns [dict create net VSS layer metal3 lo 2 hi $hi x $at tag shield \
                    metal3 $shieldlevels guarded $guarded]
            }
            return $x
        }
    }
    error "sampler: no room for a shielded trunk of $net"
}

# Join the channels of every other net with a metal 3 trunk
foreach net [lsort [array names levels]] {
    if {[llength $levels($net)] < 2 || [info exists trunked($net)] || [side $net] eq "m"} continue
    if {[dict exists $shieldednets $net]} continue
    set lo [lindex $levels($net) 0]
    set hi [lindex $levels($net) end]
    if {[catch {column $net metal3 $lo $hi [mean $pinxs($net)] $blockleft $blockright trunk}]} {
        column $net metal4 $lo $hi [mean $pinxs($net)] $blockleft $blockright trunk
    }
}

# Shield the cascode's middle node from the join pfet's drive. The middle
# node floats at turn-on while the drive falls by the supply, and the drive's
# trunk beside it pulled it 0.17 V under VSS, a VGS of 1.98 V on the cascode
# at ss -40 C.
dict for {net from} $shieldednets {
    shielded_trunk $net $from [lindex $levels($net) 0] [lindex $levels($net) end] [mean $pinxs($net)]
}

# Assign the tracks of each channel from the left. A net of half p takes
# the same track as its twin, and a net of one half keeps a wider space
# along its track from a net of the logic.
say "assigning the channel tracks"
proc landings {net lvl} {
    global columns
    set xs {}
    foreach c $columns {
        if {[dict get $c net] eq $net && [dict get $c lo] <= $lvl && [dict get $c hi] >= $lvl} {
            lappend xs [dict get $c x]
        }
    }
    return $xs
}
proc crowded {spans others} {
    foreach span $spans {
        lassign $span x0 x1 kind
        foreach other $others {
            lassign $other y0 y1 otherkind
            set space [expr {$kind eq $otherkind ? 0.15 : 1.0}]
            if {$x0 < $y1 + $space && $y0 < $x1 + $space} { return 1 }
        }
    }
    return 0
}
foreach channel {0 1 2} {
    set lvl [dict get $channellevel $channel]
    array unset extent
    foreach net [array names levels] {
        if {$lvl ni $levels($net)} continue
        set xs [landings $net $lvl]
        foreach pin $pins {
            if {[dict get $pin channel] == $channel && [dict get $pin net] eq $net && ![to_rail $pin]} {
                lappend xs [dict get $pin x]
            }
        }
        set extent($net) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set groups {}
    foreach net [array names extent] {
        lassign $extent($net) x0 x1
        switch [side $net] {
            m continue
            p {
                set other [twin $net]
                if {![info exists extent($other)] ||
                        abs([lindex $extent($other) 0] - [mirror $x1]) > 1e-6 ||
                        abs([lindex $extent($other) 1] - [mirror $x0]) > 1e-6} {
                    error "sampler: $net and $other are not mirrored in channel $channel"
                }
                lappend groups [list $x0 [list $net $other] [list [list $x0 $x1 half] [list [mirror $x1] [mirror $x0] half]]]
            }
            default { lappend groups [list $x0 [list $net] [list [list $x0 $x1 logic]]] }
        }
    }
    set used {}
    foreach group [lsort -real -index 0 [lsort -index 1 $groups]] {
        lassign $group x0 nets spans
        set index 0
        while {$index < [llength $used] && [crowded $spans [lindex $used $index]]} { incr index }
        if {$index == [llength $used]} { lappend used {} }
        lset used $index [concat [lindex $used $index] $spans]
        foreach net $nets { set track($channel,$net) $index }
    }
    set count [llength $used]

    # Leave the tracks beside the doubler's output empty. Its neighbours
    # load the node that the doubler capacitor lifts, and the lift must
    # stay above a threshold for the doubler to charge itself back to VDD.
    foreach net $quietnets {
        if {![info exists track($channel,$net)]} continue
        set quiet $track($channel,$net)
        foreach name [array names track $channel,*] {
            if {$track($name) > $quiet} {
                incr track($name) 2
            } elseif {$track($name) == $quiet} {
                incr track($name)
            }
        }
        incr count 2
    }
    set tracks($channel) [expr {max($count, 1)}]
}
say "tracks in channels 0, 1 and 2: $tracks(0), $tracks(1), $tracks(2)"

# Set the heights from the bottom of the guard ring at y = 0
proc rowmax {items} {
    set w 0.42
    foreach item $items { set w [expr {max($w, [dict get $item w])}] }
    return $w
}
set maxbottom 1.0
foreach mim $mimrow(0) { set maxbottom [expr {max($maxbottom, [dict get $mim l])}] }
set maxtop 1.0
foreach mim $mimrow(1) { set maxtop [expr {max($maxtop, [dict get $mim l])}] }
set capbottom0 [expr {$ringwidth + 0.6}]
set captop0 [expr {$capbottom0 + $maxbottom}]
set rail0 [expr {$captop0 + $capclear - 0.2}]
set y(ch0) [expr {$rail0 + $ringwidth + 0.4}]
set yL [expr {$y(ch0) + ($tracks(0) - 1) * $trackpitch + 0.3 + [rowmax $lower]}]
set y(ch1) [expr {$yL + 0.75}]
set yU [expr {$y(ch1) + ($tracks(1) - 1) * $trackpitch + 0.75}]
set y(ch2) [expr {$yU + [rowmax $upper] + 0.3}]
set rail1 [expr {$y(ch2) + ($tracks(2) - 1) * $trackpitch + 0.35}]
set capbottom1 [expr {$rail1 + $ringwidth / 2.0 + $capclear}]
set captop1 [expr {$capbottom1 + $maxtop}]
set ringtop [expr {$captop1 + 0.6 + $ringwidth}]
set ringright [expr {max($blockright + 1.2, $rowright) + $ringwidth}]
set height $ringtop
set width $ringright

proc track_y {channel net} {
    global y track trackpitch
    expr {$y(ch$channel) + $track($channel,$net) * $trackpitch}
}

# Find the y of a net at a level, for the column landings
proc level_y {net lvl} {
    global rail0 rail1 ringwidth
    switch $lvl {
        2 { return [expr {$rail0 + $ringwidth / 2.0}] }
        3 { return [track_y 0 $net] }
        5 { return [track_y 1 $net] }
        7 { return [track_y 2 $net] }
        8 { return [expr {$rail1 + $ringwidth / 2.0}] }
    }
    error "sampler: no landing at level $lvl"
}

drc off
cellname rename (UNNAMED) sampler
load sampler

# Draw the devices, each a single finger with its gate bar towards channel 1
say [format "drawing %d transistors in two rows" [expr {[llength $lower] + [llength $upper] - 2}]]
proc draw_item {item row} {
    global yL yU
    set kind [dict get $item kind]
    set x [dict get $item x]
    set edge [expr {$row ? $yU : $yL}]
    set dir [expr {$row ? 1 : -1}]
    if {$kind eq "ntap"} {
        dev::tap n $x $edge [expr {$x + 0.41}] [expr {$edge + $dir * [dict get $item w]}]
        return
    }
    set type [dict get {nfet n pfet p} $kind]
    set l [dict get $item l]
    set x0 [expr {$x + $::E}]
    dev::island $type $x0 $edge $dir [list [dict get $item w]] -length $l
    set gate [gate_x $item $x]
    set half [expr {max($l / 2.0 + 0.04, 0.165)}]
    dev::bar $type $edge $dir [expr {$gate - $half}] [expr {$gate + $half}] \
        -metal [list [expr {$gate - 0.085}] [expr {$gate + 0.085}]]
}
foreach item $lower { draw_item $item 0 }
foreach item $upper { draw_item $item 1 }

# Draw the wells: one for each run of pfets with the same body, and the
# VDD runs carried up under the top rail's tap
set runs {}
set current {}
foreach item $upper {
    set well [item_well $item]
    set x0 [dict get $item x]
    set x1 [expr {$x0 + [item_width $item]}]
    if {$current ne {} && [dict get $current net] eq $well} {
        dict set current x1 $x1
        dict set current top [expr {max([dict get $current top], [dict get $item w])}]
        continue
    }
    if {$current ne {}} { lappend runs $current }
    set current [expr {$well eq {} ? {} : [dict create net $well x0 $x0 x1 $x1 top [dict get $item w]]}]
}
if {$current ne {}} { lappend runs $current }
foreach run $runs {
    set x0 [expr {[dict get $run x0] - 0.18}]
    set x1 [expr {[dict get $run x1] + 0.18}]
    if {[dict get $run net] eq "VDD"} {
        dev::rect nwell $x0 [expr {$yU - 0.18}] $x1 [expr {$rail1 + $ringwidth + 0.18}]
        dev::tap n [dict get $run x0] $rail1 [dict get $run x1] [expr {$rail1 + $ringwidth}]
    } else {
        dev::rect nwell $x0 [expr {$yU - 0.18}] $x1 [expr {$yU + [dict get $run top] + 0.18}]
    }
}

# Draw the rails: the VSS tap strip under channel 0, joined to the ring,
# and the VDD metal over channel 2. The VDD metal is as tall as a via 1's
# metal 1, because a landing that overhangs it beside a drop leaves a notch.
set inner0 $ringwidth
set inner1 [expr {$width - $ringwidth}]
dev::tap p 0 $rail0 $width [expr {$rail0 + $ringwidth}]
dev::rect metal1 [expr {$inner0 + 0.3}] [expr {$rail1 + 0.045}] [expr {$inner1 - 0.3}] [expr {$rail1 + $ringwidth - 0.045}]

# Run each pin to its track or rail in metal 1
say "routing the pins"
array set segments {}
foreach pin $pins {
    set net [dict get $pin net]
    set channel [dict get $pin channel]
    set x [dict get $pin x]
    set row [dict get $pin row]
    if {[dict get $pin kind] eq "gate"} {
        set from [dev::barcentre [dict get $pin type] [expr {$row ? $yU : $yL}] [expr {$row ? 1 : -1}]]
    } else {
        set w [dict get $pin w]
        set from [expr {$row ? $yU + $w - 0.1 : $yL - $w + 0.1}]
    }
    if {[to_rail $pin]} {
        set to [expr {$channel == 0 ? $rail0 + 0.2 : $rail1 + 0.2}]
        dev::vwire metal1 $x $from $to
        continue
    }
    set to [track_y $channel $net]
    dev::vwire metal1 $x $from $to
    dev::via1 $x $to
    lappend segments($channel,$net) $x
}

# Land the columns on their tracks and rails, and draw them
say "drawing [llength $columns] columns"
foreach c $columns {
    if {[dict get $c tag] eq "shield"} continue
    set net [dict get $c net]
    set x [dict get $c x]
    set layer [dict get $c layer]
    set ys {}
    foreach lvl $levels($net) {
        if {$lvl < [dict get $c lo] || $lvl > [dict get $c hi]} continue
        set yl [level_y $net $lvl]
        lappend ys $yl
        if {$lvl in {2 8}} { dev::via1 $x $yl }
        dev::via2 $x $yl
        if {$layer eq "metal4"} {
            dev::via3 $x $yl
            dev::rect metal3 [expr {$x - 0.2}] [expr {$yl - 0.31}] [expr {$x + 0.2}] [expr {$yl + 0.31}]
        }
        foreach {channel l} $channellevel {
            if {$l == $lvl} { lappend segments($channel,$net) $x }
        }
    }
    dict set columnys [dict get $c x],$net $ys
}

# Draw the tracks
foreach name [array names segments] {
    lassign [split $name ,] channel net
    set xs $segments($name)
    dev::hwire metal2 [track_y $channel $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $trackwidth
}

# Draw the MIMs. Plates on VSS share one metal 3 plane between keepouts,
# tied to the guard ring, and every other plate has a full-width tab
# towards the cell for its via 3.
proc draw_mim_row {row} {
    global mimrow capbottom0 captop0 capbottom1 captop1 ringwidth height columns
    set base [expr {$row ? $capbottom1 : $capbottom0}]
    set toward [expr {$row ? -1 : 1}]
    set plane {}
    foreach mim $mimrow($row) {
        set x0 [dict get $mim x]
        set x1 [expr {$x0 + [dict get $mim w]}]
        set l [dict get $mim l]
        set y0 [expr {$row ? $base : $captop0 - $l}]
        set y1 [expr {$y0 + $l}]
        dev::mim $x0 $y0 $x1 $y1
        set inner [expr {$row ? $y0 : $y1}]
        foreach c $columns {
            lassign [dict get $c tag] what name
            if {$name ne [dict get $mim name]} continue
            set x [dict get $c x]
            if {$what eq "tab"} {
                dev::rect metal3 [expr {$x0 - 0.14}] $inner [expr {$x1 + 0.14}] [expr {$inner + $toward * 1.0}]
                dev::via3 $x [expr {$inner + $toward * 0.7}]
            }
        }
        if {[dict get $mim bottom] eq "VSS"} {
            lappend plane [list $x0 $x1]
        }
    }
    return $plane
}

# Draw the shields from the VSS rail to the top of their trunks. Each via 1
# takes its metal 1 sideways to stay inside the rail's metal, because the
# usual landing overhangs the rail beside the VSS drops and leaves a notch.
foreach c $columns {
    if {[dict get $c tag] ne "shield"} continue
    set x [dict get $c x]
    set yrail [level_y VSS 2]
    dev::rect metal1 [expr {$x - 0.16}] [expr {$yrail - 0.13}] [expr {$x + 0.16}] [expr {$yrail + 0.13}]
    dev::rect metal2 [expr {$x - 0.185}] [expr {$yrail - 0.16}] [expr {$x + 0.185}] [expr {$yrail + 0.16}]
    dev::square via1 $x $yrail 0.26
    dev::via2 $x $yrail
    dev::vwire metal3 $x $yrail [expr {[level_y [dict get $c guarded] [dict get $c hi]] + 0.2}] 0.3
}

# Extend each metal 4 column from its landings to its MIM
foreach c $columns {
    if {[dict get $c tag] eq "shield"} continue
    if {[dict get $c layer] ne "metal4" && [dict get $c layer] ne "metal3"} continue
    set net [dict get $c net]
    set x [dict get $c x]
    set ys [dict get $columnys $x,$net]
    set lo [dict get $c lo]
    set hi [dict get $c hi]
    set tag [dict get $c tag]
    if {$tag eq "port"} {
        if {$lo == 0} { lappend ys 0.0 } else { lappend ys $height }
    } elseif {$tag ne "trunk"} {
        lassign $tag what name
        set row [expr {$hi == 9}]
        set edge [expr {$row ? $capbottom1 : $captop0}]
        set toward [expr {$row ? -1 : 1}]
        lappend ys [expr {$what eq "top" ? $edge - $toward * 0.3 : $edge + $toward * 0.7}]
    }
    dev::vwire [dict get $c layer] $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

say "drawing [llength $mimrow(0)] MIMs below and [llength $mimrow(1)] above"
foreach row {1 0} {
    set spansvss [draw_mim_row $row]
    if {![llength $spansvss]} continue

    # Join the VSS plates into planes between keepouts and this row's tabs,
    # and tie them to the ring
    set rownames {}
    foreach mim $mimrow($row) { lappend rownames [dict get $mim name] }
    set groups {}
    set group {}
    foreach span $spansvss {
        lassign $span x0 x1
        if {[llength $group]} {
            set blocked 0
            foreach k [dict get $keepouts $row] {
                if {$k > [lindex $group 1] && $k < $x0} { set blocked 1 }
            }
            foreach c $columns {
                lassign [dict get $c tag] what name
                if {$what eq "tab" && $name in $rownames && [dict get $c x] > [lindex $group 1] && [dict get $c x] < $x0} { set blocked 1 }
            }
            if {!$blocked && $x0 - [lindex $group 1] < 3.0} {
                lset group 1 $x1
                continue
            }
            lappend groups $group
        }
        set group [list $x0 $x1]
    }
    lappend groups $group
    set base [expr {$row ? $capbottom1 : $capbottom0}]
    set top [expr {$row ? $captop1 : $captop0}]
    foreach group $groups {
        lassign $group x0 x1
        if {$row} {
            dev::rect metal3 [expr {$x0 - 0.14}] [expr {$base - 0.14}] [expr {$x1 + 0.14}] [expr {$height - 0.06}]
            set yring [expr {$height - $ringwidth / 2.0}]
        } else {
            dev::rect metal3 [expr {$x0 - 0.14}] 0.06 [expr {$x1 + 0.14}] [expr {$top + 0.14}]
            set yring [expr {$ringwidth / 2.0}]
        }
        for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.2} {set x [expr {$x + 0.8}]} {
            dev::via1 $x $yring
            dev::via2 $x $yring
        }
    }
}

# Close the guard ring of substrate taps around the cell
say "drawing the guard ring"
dev::ring p 0 0 $width $height $ringwidth

# Shield the rail ports from the devices with a metal 3 strip tied to the
# ring at both ends. The rail port runs the cell's height, and every node of
# its half that moves at turn-off would otherwise couple onto C0.
foreach x [list $shieldx [mirror $shieldx]] {
    dev::vwire metal3 $x 0.06 [expr {$height - 0.06}] 0.3
    foreach yring [list [expr {$ringwidth / 2.0}] [expr {$height - $ringwidth / 2.0}]] {
        dev::via1 $x $yring
        dev::via2 $x $yring
    }
}

# Label the ports on the cell's edges
set index 3
foreach net {VIP VIM VCP VCM SAMPLE} {
    set x $portx($net)
    if {$net in {VCP VCM}} {
        dev::pin $net metal3 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height [expr {$index}]
    } else {
        dev::pin $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5 $index
    }
    incr index
}
set yvdd [expr {$rail1 + $ringwidth / 2.0}]
dev::via1 [expr {$inner0 + 0.5}] $yvdd
dev::hwire metal2 $yvdd 0.13 [expr {$inner0 + 0.5}] $trackwidth
dev::pin VDD metal2 0 [expr {$yvdd - 0.13}] 0.5 [expr {$yvdd + 0.13}] 1

# Repeat the VDD stub at the right edge to keep the cell symmetric
dev::via1 [mirror [expr {$inner0 + 0.5}]] $yvdd
dev::hwire metal2 $yvdd [mirror [expr {$inner0 + 0.5}]] [expr {$width - 0.13}] $trackwidth
dev::pin VSS metal1 [expr {$width / 2.0 - 0.5}] 0.06 [expr {$width / 2.0 + 0.5}] 0.35 2

# Save the cell and write its GDS
say [format "cell is %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
file mkdir build/layout
cd build/layout
save sampler
gds write sampler.gds
say [format "wrote build/layout/sampler.gds in %.1f s" [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]]
quit -noprompt
