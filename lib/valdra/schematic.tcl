# Cell schematic writer

package require Tcl 8.6
package require valdra::options
package require valdra::sampler
package require valdra::characterise

namespace eval valdra::schematic {
    # Device kind of each role
    variable roles {
        clock_n nfet clock_p pfet tail nfet pair nfet latch_p pfet latch_n nfet
        reset pfet out_p pfet out_n nfet trim_inv_p pfet trim_inv_n nfet trim_unit nfet
        cancel_cap mim
    }

    # Smallest drawn W and L of each device kind, in um (the MIM's from capm.1)
    variable minimums {nfet {0.42 0.15} pfet {0.42 0.15} mim {1.0 1.0}}

    # Switch roles of the DAC unit, and the role of each of its switches
    variable switch_roles {reference sharing rail}
    variable switch_of_control {LD reference SAD rail SAC rail RS sharing}
    variable xschem_version 3.4.7

    # Records of the drawing being typed out, and its label count
    variable records {}
    variable labels 0
}

proc valdra::schematic::fail {message} {
    valdra::fail $message
}

proc valdra::schematic::main {arguments} {
    set options [valdra::options [dict create --sizes design/sizes.tcl --out build/xschem] $arguments]
    set source [dict get $options --sizes]
    set out [dict get $options --out]

    # Build every file before anything is written
    set comparator [read_sizes $source]
    set dac [read_dac $source]
    set sampler [read_sampler $source]
    set files [dict create \
        comparator.sch [schematic_text $comparator $source] \
        comparator.sym [symbol_text $comparator $source] \
        tgate.sch [tgate_text $dac $source] \
        tgate.sym [cell_symbol_text tgate $source] \
        dac_unit.sch [dac_unit_text $dac $source] \
        dac_unit.sym [cell_symbol_text dac_unit $source] \
        sampler.sch [sampler_text $sampler $source] \
        sampler.sym [cell_symbol_text sampler $source]]

    file mkdir $out
    dict for {name text} $files {
        set path [file join $out $name]
        set channel [open $path w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        puts "wrote $path"
    }
}

# Sizes file

proc valdra::schematic::read_sizes {path} {
    variable roles
    variable minimums
    set sizes [valdra::read_variable $path sizes "sizes file"]

    if {![is_dict $sizes] || ![dict exists $sizes comparator]} {
        fail "$path: sizes has no key comparator"
    }
    set comparator [dict get $sizes comparator]
    if {![is_dict $comparator]} {
        fail "$path: comparator is not a dict"
    }
    foreach role [dict keys $roles] {
        if {![dict exists $comparator $role]} {
            fail "$path: comparator role $role is missing"
        }
        set device [dict get $comparator $role]
        if {![is_dict $device]} {
            fail "$path: comparator role $role is not a dict: $device"
        }
        foreach key {w l} minimum [dict get $minimums [dict get $roles $role]] {
            if {![dict exists $device $key]} {
                fail "$path: comparator role $role has no $key"
            }
            set value [dict get $device $key]
            if {![string is double -strict $value]} {
                fail "$path: comparator role $role has $key $value, not a number"
            }

            # Catch sizes written in metres rather than um
            if {$value < $minimum} {
                fail "$path: comparator role $role has $key $value, below the kit's $minimum um"
            }
        }
    }
    if {![dict exists $comparator trim_bits]} {
        fail "$path: comparator has no trim_bits"
    }
    set bits [dict get $comparator trim_bits]
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 8} {
        fail "$path: comparator trim_bits is $bits, not an integer from 1 to 8"
    }
    return $comparator
}

# Read the DAC unit's MIM halves, switch inverter and switch roles
proc valdra::schematic::read_dac {path} {
    variable minimums
    variable switch_roles
    set sizes [valdra::read_variable $path sizes "sizes file"]
    if {![dict exists $sizes dac]} {
        fail "$path: sizes has no key dac"
    }
    set dac [dict get $sizes dac]
    if {![is_dict $dac]} {
        fail "$path: dac is not a dict"
    }
    set fet [dict get $minimums nfet]
    set checked [dict create]
    dict set checked unit_half [read_device $path "dac unit_half" $dac unit_half {w l} [dict get $minimums mim]]
    dict set checked inverter [read_device $path "dac inverter" $dac inverter {wn wp l} [list {*}$fet 0.15]]
    if {![dict exists $dac switches]} {
        fail "$path: dac has no switches"
    }
    set switches [dict get $dac switches]
    if {![is_dict $switches]} {
        fail "$path: dac switches is not a dict"
    }
    foreach role $switch_roles {
        dict set checked switches $role \
            [read_device $path "dac switch role $role" $switches $role {wn wp l} [list {*}$fet 0.15]]
    }

    # Every switch of the unit is one tgate cell, so the roles must agree
    set first [lindex $switch_roles 0]
    set size [dict get $checked switches $first]
    foreach role [lrange $switch_roles 1 end] {
        set other [dict get $checked switches $role]
        dict for {key value} $size {
            if {[dict get $other $key] != $value} {
                fail "$path: dac switch role $role is {$other} but $first is {$size}, and the DAC unit\
                    has one tgate cell for every switch, so every role needs the same size"
            }
        }
    }
    return $checked
}

# Read the sampler's device table
proc valdra::schematic::read_sampler {path} {
    set sizes [valdra::read_variable $path sizes "sizes file"]
    if {![dict exists $sizes sampler]} {
        fail "$path: sizes has no key sampler"
    }
    try {
        return [valdra::sampler::devices [dict get $sizes sampler]]
    } trap VALDRA message {
        fail "$path: $message"
    }
}

# Check one device's keys are numbers of at least the kit's minimum
proc valdra::schematic::read_device {path what parent key keys minimums} {
    try {
        valdra::device_size $what $parent $key $keys $minimums
    } trap VALDRA message {
        fail "$path: $message"
    }
}

proc valdra::schematic::is_dict {value} {
    valdra::is_dict $value
}

# Ports in the order of the subcircuit

proc valdra::schematic::ports {bits} {
    set high [expr {$bits - 1}]
    return [list \
        VDD inout VSS inout VIP in VIM in CLKC in OUTP out OUTM out \
        "TRIMP\[$high:0\]" in "TRIMN\[$high:0\]" in]
}

proc valdra::schematic::header {source} {
    variable xschem_version
    return "v {xschem version=$xschem_version file_version=1.2\
        * Written by tclsh bin/valdra schematic from $source. Do not edit.\n}\n"
}

# Drawing primitives

proc valdra::schematic::emit {line} {
    variable records
    append records $line \n
}

proc valdra::schematic::text {x y content {size 0.4}} {
    emit "T {$content} $x $y 0 0 $size $size {}"
}

proc valdra::schematic::label {x y net side} {
    variable labels
    incr labels
    set flip [expr {$side eq "right" ? 1 : 0}]
    emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$labels lab=$net}"
}

# Draw a wire from a pin to a label at its end
proc valdra::schematic::stub {x y dx dy net} {
    set end_x [expr {$x + $dx}]
    set end_y [expr {$y + $dy}]
    emit "N $x $y $end_x $end_y {lab=$net}"
    label $end_x $end_y $net [expr {$dx < 0 ? "left" : "right"}]
}

# Place one kit transistor and label its drain, gate, source and body
proc valdra::schematic::device {name kind width length x y drain gate source body {extra {}}} {
    emit "C {sky130_fd_pr/${kind}_01v8.sym} $x $y 0 0 {name=$name\nW=$width\nL=$length\nnf=1\nmult=1\n${extra}model=${kind}_01v8\nspiceprefix=X\n}"

    # A pfet symbol has its source on top, an nfet its drain
    if {$kind eq "pfet"} {
        set top $source
        set bottom $drain
    } else {
        set top $drain
        set bottom $source
    }
    stub [expr {$x - 20}] $y -40 0 $gate
    stub [expr {$x + 20}] [expr {$y - 30}] 0 -30 $top
    stub [expr {$x + 20}] [expr {$y + 30}] 0 30 $bottom

    # Run the body wire past the symbol's own texts
    stub [expr {$x + 20}] $y 80 0 $body
}

# Place one kit MIM capacitor, top plate (c0) up
proc valdra::schematic::capacitor {name width length x y top bottom} {
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name\nmodel=cap_mim_m3_1\nW=$width\nL=$length\nMF=1\nspiceprefix=X\n}"
    stub $x [expr {$y - 30}] 0 -30 $top
    stub $x [expr {$y + 30}] 0 30 $bottom
}

proc valdra::schematic::role_device {comparator role name x y drain gate source body} {
    variable roles
    device $name [dict get $roles $role] [dict get $comparator $role w] [dict get $comparator $role l] \
        $x $y $drain $gate $source $body
}

# Schematic

proc valdra::schematic::schematic_text {comparator source} {
    variable records {}
    variable labels 0
    set bits [dict get $comparator trim_bits]

    # Grid of one transistor and its labels
    set pitch 320
    set row 200
    set heading -180

    text -640 -360 "Comparator, written by tclsh bin/valdra schematic from $source" 0.6

    # Ports
    text -640 $heading Ports
    set number 0
    foreach {name direction} [ports $bits] {
        set symbol [dict get {in ipin out opin inout iopin} $direction]
        set x [expr {$direction eq "in" ? -400 : -640}]
        set y [expr {40 * $number - 40}]
        incr number
        emit "C {devices/$symbol.sym} $x $y 0 0 {name=p$number lab=$name}"
    }

    # Clock inverters, CLKC to clkb and clkb to clk
    text -80 $heading "Clock inverters"
    foreach node {clkb clk} input {CLKC clkb} name {CB CK} column {0 1} {
        role_device $comparator clock_p M${name}P [expr {$column * $pitch}] 0 $node $input VDD VDD
        role_device $comparator clock_n M${name}N [expr {$column * $pitch}] $row $node $input VSS VSS
    }

    # Tail and input pair
    set x [expr {3 * $pitch}]
    text [expr {$x - 80}] $heading "Tail and input pair"
    role_device $comparator pair MIP $x 0 xp VIP tail VSS
    role_device $comparator pair MIM [expr {$x + $pitch}] 0 xm VIM tail VSS
    role_device $comparator tail MT [expr {$x + $pitch / 2}] $row tail clk VSS VSS

    # Latch, its nfets on the integration nets
    set x [expr {6 * $pitch}]
    text [expr {$x - 80}] $heading Latch
    role_device $comparator latch_p MLPP $x 0 lp lm VDD VDD
    role_device $comparator latch_p MLMP [expr {$x + $pitch}] 0 lm lp VDD VDD
    role_device $comparator latch_n MLPN $x $row lp lm xp VSS
    role_device $comparator latch_n MLMN [expr {$x + $pitch}] $row lm lp xm VSS

    # Resets to VDD while clk is low
    set x [expr {9 * $pitch}]
    text [expr {$x - 80}] $heading Resets
    foreach net {xp xm lp lm} column {0 1 0 1} line {0 0 1 1} {
        role_device $comparator reset MR$net [expr {$x + $column * $pitch}] [expr {$line * $row}] \
            $net clk VDD VDD
    }

    # Kickback cancellation, rising clk against the pair's channel charge
    set x [expr {-2 * $pitch}]
    text [expr {$x - 80}] [expr {$row + 160}] "Kickback cancellation"
    foreach name {CKP CKM} rail {VIP VIM} column {0 1} {
        capacitor $name [dict get $comparator cancel_cap w] [dict get $comparator cancel_cap l] \
            [expr {$x + $column * $pitch / 2}] [expr {2 * $row + 160}] clk $rail
    }

    # Output buffers. lp falls when VIP wins, so OUTM follows lp and OUTP lm.
    set x [expr {12 * $pitch}]
    text [expr {$x - 80}] $heading "Output buffers"
    foreach side {P M} node {lp lm} inverted {bp bm} output {OUTM OUTP} column {0 2} {
        set left [expr {$x + $column * $pitch}]
        role_device $comparator out_p MB${side}P $left 0 $inverted $node VDD VDD
        role_device $comparator out_n MB${side}N $left $row $inverted $node VSS VSS
        set right [expr {$left + $pitch}]
        set name [expr {$output eq "OUTP" ? "P" : "M"}]
        role_device $comparator out_p MO${name}P $right 0 $output $inverted VDD VDD
        role_device $comparator out_n MO${name}N $right $row $output $inverted VSS VSS
    }

    # Offset trim, an inverter and 2^k unit capacitors for bit k
    set columns 4
    foreach side {P M} node {xp xm} pin {TRIMP TRIMN} left [list 0 [expr {7 * $pitch}]] {
        set y [expr {3 * $row + 200}]
        text [expr {$left - 80}] [expr {$y + $heading}] "Offset trim on $node ($pin)"
        for {set k 0} {$k < $bits} {incr k} {
            set inverted trim[string tolower $side]b$k
            role_device $comparator trim_inv_p MTI${side}P$k $left $y $inverted "$pin\[$k\]" VDD VDD
            role_device $comparator trim_inv_n MTI${side}N$k $left [expr {$y + $row}] \
                $inverted "$pin\[$k\]" VSS VSS
            set first [expr {$left + $pitch * 3 / 2}]
            text [expr {$first - 80}] [expr {$y - 100}] "bit $k" 0.3
            for {set unit 0} {$unit < (1 << $k)} {incr unit} {
                set x [expr {$first + ($unit % $columns) * $pitch}]
                role_device $comparator trim_unit MTC${side}${k}_$unit \
                    $x [expr {$y + ($unit / $columns) * $row}] $inverted $node $inverted VSS
            }
            set lines [expr {max(2, ((1 << $k) + $columns - 1) / $columns)}]
            incr y [expr {$lines * $row + 160}]
        }
    }

    return "[header $source]G {}\nK {}\nV {}\nS {}\nE {}\n$records"
}

# Symbol

proc valdra::schematic::symbol_text {comparator source} {
    variable records {}
    set bits [dict get $comparator trim_bits]
    set left {}
    set right {}
    foreach {name direction} [ports $bits] {
        switch $direction {
            in {lappend left $name}
            out {lappend right $name}
        }
    }
    set half [expr {([llength $left] + 1) * 10}]

    # Body
    emit "P 4 5 -80 -$half 80 -$half 80 $half -80 $half -80 -$half {}"
    emit "T {@symname} 0 [expr {$half + 25}] 0 0 0.25 0.25 {hcenter=true}"
    emit "T {@name} 0 [expr {-$half - 45}] 0 0 0.25 0.25 {hcenter=true}"

    # Pins, in the order of the subcircuit
    set top [expr {-$half - 20}]
    set bottom [expr {$half + 20}]
    foreach {name direction} [ports $bits] {
        switch $direction {
            inout {
                set y [expr {$name eq "VDD" ? $top : $bottom}]
                set edge [expr {$name eq "VDD" ? -$half : $half}]
                set offset [expr {$name eq "VDD" ? 5 : -20}]
                emit "L 4 0 $y 0 $edge {}"
                emit "B 5 -2.5 [expr {$y - 2.5}] 2.5 [expr {$y + 2.5}] {name=$name dir=inout}"
                emit "T {$name} 0 [expr {$edge + $offset}] 0 0 0.2 0.2 {hcenter=true}"
            }
            in {
                set y [expr {20 * [lsearch -exact $left $name] - $half + 20}]
                emit "L 4 -100 $y -80 $y {}"
                emit "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$name dir=in}"
                emit "T {$name} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
            }
            out {
                set y [expr {40 * [lsearch -exact $right $name] - 20}]
                emit "L 4 80 $y 100 $y {}"
                emit "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$name dir=out}"
                emit "T {$name} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}"
            }
        }
    }

    set properties "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\""
    return "[header $source]G {}\nK {$properties}\nV {}\nS {}\nE {}\n$records"
}

# Ports of the DAC cells in the order of the subcircuit, with their side on the symbol

proc valdra::schematic::cell_ports {cell} {
    dict get {
        tgate {
            VDD {inout top} VSS {inout bottom} A {inout left} B {inout right} EN {in left}
        }
        dac_unit {
            VDD {inout top} VSS {inout bottom} VCP {inout right} VCM {inout right}
            INA {inout left} INB {inout left} NA {inout right} NB {inout right}
            PA {inout right} PB {inout right} LD {in left} SAD {in left} SAC {in left} RS {in left}
        }
        sampler {
            VDD {inout top} VSS {inout bottom} VIP {in left} VIM {in left}
            VCP {inout right} VCM {inout right} SAMPLE {in left}
        }
    } $cell
}

# Find each pin's end on a cell's symbol, and the body's half height
proc valdra::schematic::pin_places {cell} {
    set counts {left 0 right 0}
    dict for {name port} [cell_ports $cell] {
        dict incr counts [lindex $port 1]
    }
    set half [expr {(max([dict get $counts left], [dict get $counts right]) + 1) * 10}]
    set places [dict create]
    set index {left 0 right 0}
    dict for {name port} [cell_ports $cell] {
        set side [lindex $port 1]
        switch $side {
            top {dict set places $name [list 0 [expr {-$half - 20}]]}
            bottom {dict set places $name [list 0 [expr {$half + 20}]]}
            default {
                set y [expr {20 * [dict get $index $side] - $half + 20}]
                dict incr index $side
                dict set places $name [list [expr {$side eq "left" ? -100 : 100}] $y]
            }
        }
    }
    return [list $half $places]
}

# Place the port pins of a cell
proc valdra::schematic::cell_port_pins {cell} {
    text -640 -180 Ports
    set number 0
    dict for {name port} [cell_ports $cell] {
        set direction [lindex $port 0]
        set symbol [dict get {in ipin out opin inout iopin} $direction]
        set x [expr {$direction eq "in" ? -400 : -640}]
        set y [expr {40 * $number - 40}]
        incr number
        emit "C {devices/$symbol.sym} $x $y 0 0 {name=p$number lab=$name}"
    }
}

# Place an instance of a cell and label each of its pins
proc valdra::schematic::instance {cell name x y nets} {
    lassign [pin_places $cell] half places
    emit "C {$cell.sym} $x $y 0 0 {name=$name}"
    dict for {pin place} $places {
        if {![dict exists $nets $pin]} {
            fail "instance $name of $cell has no net on pin $pin"
        }
        lassign $place dx dy
        set side [lindex [dict get [cell_ports $cell] $pin] 1]
        lassign [dict get {top {0 -30} bottom {0 30} left {-40 0} right {40 0}} $side] step_x step_y
        stub [expr {$x + $dx}] [expr {$y + $dy}] $step_x $step_y [dict get $nets $pin]
    }
}

proc valdra::schematic::tgate_text {dac source} {
    variable records {}
    variable labels 0
    set switch [dict get $dac switches reference]
    set inverter [dict get $dac inverter]

    text -640 -360 "Transmission gate, written by tclsh bin/valdra schematic from $source" 0.6
    cell_port_pins tgate

    # Switch pair, closed while EN is high
    text -80 -180 "Switch, bodies on the rails"
    device MSWP pfet [dict get $switch wp] [dict get $switch l] 0 0 A enb B VDD
    device MSWN nfet [dict get $switch wn] [dict get $switch l] 0 200 A EN B VSS

    # Own inverter for the pfet's gate
    text 240 -180 Inverter
    device MINVP pfet [dict get $inverter wp] [dict get $inverter l] 320 0 enb EN VDD VDD
    device MINVN nfet [dict get $inverter wn] [dict get $inverter l] 320 200 enb EN VSS VSS

    return "[header $source]G {}\nK {}\nV {}\nS {}\nE {}\n$records"
}

proc valdra::schematic::dac_unit_text {dac source} {
    variable records {}
    variable labels 0
    variable switch_of_control
    set half [dict get $dac unit_half]

    text -640 -360 "DAC unit, written by tclsh bin/valdra schematic from $source" 0.6
    cell_port_pins dac_unit

    # Unit capacitor as two MIM halves in anti-parallel
    text -80 -180 "Unit capacitor halves"
    capacitor CPA [dict get $half w] [dict get $half l] 0 0 PA PB
    capacitor CPB [dict get $half w] [dict get $half l] 160 0 PB PA

    # Four switches on each plate
    set switches {
        A {LD INA PA SAD PA VCP SAC PA VCM RS PA NA}
        B {LD INB PB SAD PB VCM SAC PB VCP RS PB NB}
    }
    set y 0
    dict for {plate list} $switches {
        text 400 [expr {$y - 180}] "Switches on plate P$plate"
        set x 480
        foreach {control a b} $list {
            text [expr {$x - 80}] [expr {$y - 110}] "$control, [dict get $switch_of_control $control] size" 0.3
            instance tgate X$control$plate $x $y [dict create VDD VDD VSS VSS A $a B $b EN $control]
            incr x 360
        }
        incr y 360
    }

    return "[header $source]G {}\nK {}\nV {}\nS {}\nE {}\n$records"
}

proc valdra::schematic::sampler_text {table source} {
    variable records {}
    variable labels 0

    text -640 -360 "Bootstrapped sampler, written by tclsh bin/valdra schematic from $source" 0.6
    cell_port_pins sampler

    # Sort the devices into one row for each half and rows for the shared control
    set rows [dict create]
    foreach entry $table {
        set name [dict get $entry name]
        if {[regexp {_([PM])$} $name -> half] && [dict get $entry role] ne "inverter"} {
            set title [dict get {P "Half p, VIP to VCP" M "Half m, VIM to VCM"} $half]
        } elseif {[string match *DOUBLER* $name]} {
            set title "Clock doubler"
        } else {
            set title "Control"
        }
        dict lappend rows $title $entry
    }

    # Place each row, ten devices a line
    set y 0
    dict for {title entries} $rows {
        text -80 [expr {$y - 180}] $title
        set column 0
        foreach entry $entries {
            set x [expr {($column % 10) * 320}]
            set top [expr {$y + ($column / 10) * 240}]
            set nets [dict get $entry terminals]
            if {[dict get $entry kind] eq "mim"} {
                capacitor [dict get $entry name] [dict get $entry w] [dict get $entry l] $x $top \
                    [dict get $nets top] [dict get $nets bottom]
            } else {
                device [dict get $entry name] [dict get $entry kind] [dict get $entry w] [dict get $entry l] \
                    $x $top [dict get $nets d] [dict get $nets g] [dict get $nets s] [dict get $nets b] \
                    [diffusion [dict get $entry w]]
            }
            incr column
        }
        incr y [expr {(($column + 9) / 10) * 240 + 200}]
    }

    return "[header $source]G {}\nK {}\nV {}\nS {}\nE {}\n$records"
}

# Give a transistor the kit's drain and source diffusion, also in the LVS
# netlist. The symbol's lvs_format leaves them out, and the junctions of the
# sampler's gate and bottom plates set its boost.
proc valdra::schematic::diffusion {width} {
    set lines {}
    foreach pair [valdra::characterise::diffusion $width] {
        lassign [split $pair =] key value
        lappend lines $key=[format %.6g $value]
    }
    lappend lines {lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
    return "[join $lines \n]\n"
}

# Symbol of a DAC cell, pins in the order of the subcircuit
proc valdra::schematic::cell_symbol_text {cell source} {
    variable records {}
    lassign [pin_places $cell] half places

    # Body
    emit "P 4 5 -80 -$half 80 -$half 80 $half -80 $half -80 -$half {}"
    emit "T {@symname} 0 [expr {$half + 25}] 0 0 0.25 0.25 {hcenter=true}"
    emit "T {@name} 0 [expr {-$half - 45}] 0 0 0.25 0.25 {hcenter=true}"

    # Pins
    dict for {name port} [cell_ports $cell] {
        lassign $port direction side
        lassign [dict get $places $name] x y
        switch $side {
            top - bottom {
                set edge [expr {$side eq "top" ? -$half : $half}]
                set offset [expr {$side eq "top" ? 5 : -20}]
                emit "L 4 0 $y 0 $edge {}"
                emit "T {$name} 0 [expr {$edge + $offset}] 0 0 0.2 0.2 {hcenter=true}"
            }
            left {
                emit "L 4 -100 $y -80 $y {}"
                emit "T {$name} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
            }
            right {
                emit "L 4 80 $y 100 $y {}"
                emit "T {$name} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}"
            }
        }
        emit "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$direction}"
    }

    set properties "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\""
    return "[header $source]G {}\nK {$properties}\nV {}\nS {}\nE {}\n$records"
}

package provide valdra::schematic 0.1
