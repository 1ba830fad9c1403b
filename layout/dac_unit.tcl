# DAC unit layout

set started [::tcl::clock::milliseconds]

# Draw the tgate cell in this session
set tgate_in_unit 1
source layout/tgate.tcl
proc say {text} { puts "dac_unit: $text"; flush stdout }

set half [dac_device unit_half {w l} {1.0 1.0}]
set capw [dict get $half w]
set capl [dict get $half l]

# Switches from left to right: instance, control, A and B. The right four
# are drawn mirrored, so the unit is a mirror image of itself with PA and
# PB swapped.
set switches {
    XLDA LD INA PA    XSADA SAD PA VCP    XSACA SAC PA VCM    XRSA RS PA NA
    XRSB RS PB NB     XSACB SAC PB VCP    XSADB SAD PB VCM    XLDB LD INB PB
}

# Set the columns. Each margin holds a strap from the VSS rail up to the
# shields.
set margin 0.6
set pitch [expr {[dict get $tgate right] - [dict get $tgate left]}]
set width [expr {2 * $margin + 8 * $pitch}]
set centre [expr {$width / 2.0}]
set straps [list [expr {$margin / 2.0}] [expr {$width - $margin / 2.0}]]

# Set the control tracks in metal 3 under the switches, from the top
set controls {RS SAC SAD LD}
set trackpitch 0.8
set trackwidth 0.4
set index 0
foreach name $controls {
    set ytrack($name) [expr {-0.6 - $index * $trackpitch}]
    incr index
}

# Set the rails and their shields above the switches. The rails are kept
# at the least width and 1.5 um from the shields, because the sidewall
# capacitance to the shields is the largest share of a rail's wiring to
# ground. Wider spacing gains little, as the fringe then goes to the
# substrate and the plate risers grow longer.
set railwidth 0.3
set shieldwidth 0.4
set railspace 1.5
set ytrack(shield0) [expr {[dict get $tgate welltop] + 0.6 + $shieldwidth / 2.0}]
set step [expr {($shieldwidth + $railwidth) / 2.0 + $railspace}]
set index 1
foreach name {VCP shield1 VCM shield2} {
    set ytrack($name) [expr {$ytrack(shield0) + $index * $step}]
    incr index
}

# Set the two rows of plate tracks over the rails. The upper row carries
# the plate of the switches below it, PA on the left and PB on the right,
# and the lower row the other plate, so each half's bottom plate lands on
# the upper row and its top plate on the lower row.
set platewidth 0.4
set ylower [expr {$ytrack(shield2) + $shieldwidth / 2.0 + 1.5 + $platewidth / 2.0}]
set yupper [expr {$ylower + $trackpitch}]

# Set the MIM halves above the tracks, 1.34 um (capm.11) and more from the
# upper row, which the kit's rule counts as unrelated metal 3 beside each
# half. CPB (top on PB) sits on the left over the PA switches and CPA on
# the right.
set capbottom [expr {$yupper + $platewidth / 2.0 + 1.4}]
set captop [expr {$capbottom + $capl}]
set capx(CPB) [expr {$width / 4.0}]
set capx(CPA) [expr {3.0 * $width / 4.0}]
if {$capw + 0.28 + 1.34 > $width / 2.0} {
    error "dac_unit: unit_half is $capw um wide, too wide for two halves side by side in a $width um unit"
}

drc off
load dac_unit

# Place the switches. A mirrored tgate at X puts a point of its own x at
# X - x.
say "placing eight tgates, $pitch um apart"
set pins {}
set index 0
foreach {name control a b} $switches {
    if {$index < 4} {
        set x [expr {$margin - [dict get $tgate left] + $index * $pitch}]
        set sign 1
        set orientation {}
    } else {
        set x [expr {$width - $margin + [dict get $tgate left] - (7 - $index) * $pitch}]
        set sign -1
        set orientation h
    }
    box values 0 0 0 0
    getcell tgate {*}$orientation child 0 0 parent [dev::snap $x]um 0um
    identify $name
    select clear
    foreach pin {A B EN} net [list $a $b $control] {
        lassign [dict get $tgate pins $pin] px py
        lappend pins [list $name $net $pin [expr {$x + $sign * $px}] $py $sign]
    }
    incr index
}

# Join the rails and the well across the margins
set rail [dict get $tgate rail]
set top [dict get $tgate top]
dev::rect metal1 0 0 $width $rail
dev::rect metal1 0 [expr {$top - $rail}] $width $top
dev::rect nwell 0 [dict get $tgate wellbottom] $width [dict get $tgate welltop]

# Take each control pin down to its track and every other pin up, all in
# metal 2 at the least width. Pins of single-pin ports end just above the
# switches, where they are labelled.
say "routing the switch pins"
set stub [expr {[dict get $tgate welltop] + 0.2}]
set riser 0.14
set yjog [expr {$top - $rail - 0.15}]
array set landings {}
foreach pin $pins {
    lassign $pin name net terminal x y sign
    dev::via1 $x $y
    if {$net in $controls} {
        dev::vwire metal2 $x $y $ytrack($net) $riser
        dev::via2 $x $ytrack($net)
        lappend landings($net) $x
        continue
    }

    # Spread the risers above the tgate, where its own metal 1 column no
    # longer screens each one from the well. A rail riser moves towards
    # the next switch's control column, whose pin goes down, and the plate
    # risers of RSA and RSB move away from the crossing of the plate tracks.
    if {$net in {VCP VCM}} {
        set xr [expr {$x + $sign * 0.56}]
    } elseif {$name in {XRSA XRSB} && $net in {PA PB}} {
        set xr [expr {$x - $sign * 0.45}]
    } else {
        set xr $x
    }
    if {$xr != $x} {
        dev::vwire metal2 $x $y $yjog $riser
        dev::rect metal2 [expr {min($x, $xr) - 0.07}] [expr {$yjog - 0.13}] [expr {max($x, $xr) + 0.07}] [expr {$yjog + 0.13}]
        set y $yjog
    }

    if {$net in {PA PB}} {
        dev::vwire metal2 $xr $y $yupper $riser
        dev::via2 $xr $yupper
        lappend landings($net) $xr
    } elseif {[info exists ytrack($net)]} {
        dev::vwire metal2 $xr $y $ytrack($net) $riser
        dev::via2 $xr $ytrack($net)
        lappend landings($net) $xr
    } else {
        dev::vwire metal2 $xr $y $stub $riser
        set stubs($net) $xr
    }
}

# Draw the control tracks, the rails and the shields
foreach name $controls {
    set xs [lsort -real $landings($name)]
    dev::hwire metal3 $ytrack($name) [lindex $xs 0] [lindex $xs end] $trackwidth
}
foreach name {shield0 VCP shield1 VCM shield2} {
    set half [expr {($name in {VCP VCM} ? $railwidth : $shieldwidth) / 2.0}]
    dev::rect metal3 0 [expr {$ytrack($name) - $half}] $width [expr {$ytrack($name) + $half}]
}

# Tie the shields to the VSS rail through the straps in the margins
foreach x $straps {
    dev::via1 $x [expr {$rail / 2.0}]
    dev::vwire metal2 $x [expr {$rail / 2.0}] $ytrack(shield2) $riser
    foreach name {shield0 shield1 shield2} {
        dev::via2 $x $ytrack($name)
    }
}

# Draw the plate tracks. PA crosses from the upper row to the lower one in
# metal 3 at the centre, and PB passes over it in metal 4.
say "drawing the plate tracks"
set inner [expr {$width - 0.3}]
set hop 0.7
set halfplate [expr {$platewidth / 2.0}]
dev::rect metal3 0.3 [expr {$yupper - $halfplate}] [expr {$centre + $halfplate}] [expr {$yupper + $halfplate}]
dev::rect metal3 [expr {$centre - $halfplate}] [expr {$ylower - $halfplate}] $inner [expr {$ylower + $halfplate}]
dev::vwire metal3 $centre $ylower $yupper $platewidth
dev::rect metal3 0.3 [expr {$ylower - $halfplate}] [expr {$centre - $hop}] [expr {$ylower + $halfplate}]
dev::rect metal3 [expr {$centre + $hop}] [expr {$yupper - $halfplate}] $inner [expr {$yupper + $halfplate}]
set left [expr {$centre - $hop}]
set right [expr {$centre + $hop}]
dev::via3 $left $ylower
dev::vwire metal4 $left $ylower $yupper 0.4
dev::hwire metal4 $yupper $left $right 0.4
dev::via3 $right $yupper

# Draw the MIM halves, each bottom plate joined straight down to the upper
# row and each top plate to the lower row in metal 4, mirror images of
# each other
say [format "drawing the MIM halves, %.2f x %.2f um each" $capw $capl]
foreach name {CPB CPA} offset {1.0 -1.0} {
    set x $capx($name)
    dev::mim [expr {$x - $capw / 2.0}] $capbottom [expr {$x + $capw / 2.0}] $captop
    dev::rect metal3 [expr {$x - $capw / 2.0 - 0.14}] [expr {$yupper - $halfplate}] [expr {$x + $capw / 2.0 + 0.14}] $capbottom
    set x4 [expr {$x + $offset}]
    dev::vwire metal4 $x4 $ylower [expr {$capbottom + 0.3}] 0.4
    dev::via3 $x4 $ylower
}

# Label the ports
proc track_pin {name index} {
    global ytrack trackwidth railwidth landings
    set x [lindex [lsort -real $landings($name)] 0]
    set half [expr {($name in {VCP VCM} ? $railwidth : $trackwidth) / 2.0}]
    set y $ytrack($name)
    dev::pin $name metal3 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}] $index
}
dev::pin VDD metal1 0 [expr {$top - $rail + 0.06}] $margin [expr {$top - 0.06}] 1
dev::pin VSS metal1 0 0.06 $margin [expr {$rail - 0.06}] 2
set index 3
foreach name {VCP VCM INA INB NA NB PA PB LD SAD SAC RS} {
    if {[info exists stubs($name)]} {
        set x $stubs($name)
        dev::pin $name metal2 [expr {$x - 0.07}] [expr {$stub - 0.4}] [expr {$x + 0.07}] $stub $index
    } elseif {$name in {PA PB}} {
        set x [lindex [lsort -real $landings($name)] 0]
        dev::pin $name metal3 [expr {$x - 0.2}] [expr {$yupper - $halfplate}] [expr {$x + 0.2}] [expr {$yupper + $halfplate}] $index
    } else {
        track_pin $name $index
    }
    incr index
}

# Save the cell and write its GDS
set bottom [expr {$ytrack(LD) - $trackwidth / 2.0}]
set height [expr {$captop + 0.14 - $bottom}]
say [format "cell is %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
file mkdir build/layout
cd build/layout
save dac_unit
gds write dac_unit.gds
say [format "wrote build/layout/dac_unit.gds in %.1f s" [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]]
quit -noprompt
