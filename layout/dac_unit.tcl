# DAC unit layout

set started [::tcl::clock::milliseconds]

# Draw the tgate cell in this session
set tgate_in_unit 1
source layout/tgate.tcl
proc say {text} { puts "dac_unit: $text"; flush stdout }

set half [dac_device unit_half {w l} {1.0 1.0}]
set capw [dict get $half w]
set capl [dict get $half l]

# Switches from left to right: instance, control, A and B. The LD switches
# sit at the two ends, so the plates' own switches are mirror images.
set switches {
    XLDA LD INA PA    XSADA SAD PA VCP    XSACA SAC PA VCM    XRSA RS PA NA
    XRSB RS PB NB     XSACB SAC PB VCP    XSADB SAD PB VCM    XLDB LD INB PB
}

# Set the columns. The margin on the left holds the strap from the VSS rail
# up to the shields.
set margin 0.6
set pitch [expr {[dict get $tgate right] - [dict get $tgate left]}]
set origin0 [expr {$margin - [dict get $tgate left]}]
set width [expr {$margin + 8 * $pitch}]
set strap [expr {$margin / 2.0}]

# Set the tracks in metal 3 above the switches, from the bottom. VCP, VCM
# and their shields run the whole width, the others stay inside the unit.
set tracks {LD SAD SAC RS shield0 VCP shield1 VCM shield2 PA PB}
set trackpitch 0.8
set trackwidth 0.4
set first [expr {[dict get $tgate welltop] + 0.6}]
set index 0
foreach name $tracks {
    set ytrack($name) [expr {$first + $index * $trackpitch}]
    incr index
}

# Set the MIM halves above the tracks, 1.34 um (capm.11) and more from the
# nearest track of the other plate. CPB (top on PB) sits on the left over
# the PA switches and CPA on the right.
set capbottom [expr {$ytrack(PB) + $trackwidth / 2.0 + 1.4}]
set captop [expr {$capbottom + $capl}]
set centre(CPB) [expr {$width / 4.0}]
set centre(CPA) [expr {3.0 * $width / 4.0}]
if {$capw + 0.28 + 1.34 > $width / 2.0} {
    error "dac_unit: unit_half is $capw um wide, too wide for two halves side by side in a $width um unit"
}

drc off
load dac_unit

# Place the switches
say "placing eight tgates, $pitch um apart"
set pins {}
set index 0
foreach {name control a b} $switches {
    set x [expr {$origin0 + $index * $pitch}]
    box values 0 0 0 0
    getcell tgate child 0 0 parent [dev::snap $x]um 0um
    identify $name
    select clear
    foreach pin {A B EN} net [list $a $b $control] {
        lassign [dict get $tgate pins $pin] px py
        lappend pins [list $net [expr {$x + $px}] $py]
    }
    incr index
}

# Join the rails and the well across the margin
set rail [dict get $tgate rail]
set top [dict get $tgate top]
dev::rect metal1 0 0 $width $rail
dev::rect metal1 0 [expr {$top - $rail}] $width $top
dev::rect nwell 0 [dict get $tgate wellbottom] $width [dict get $tgate welltop]

# Take each pin up to its track in metal 2. The pins of single-pin ports
# end just above the switches, where they are labelled.
say "routing the switch pins"
set stub [expr {[dict get $tgate welltop] + 0.2}]
array set landings {}
foreach pin $pins {
    lassign $pin net x y
    dev::via1 $x $y
    if {[info exists ytrack($net)]} {
        dev::vwire metal2 $x $y $ytrack($net) 0.28
        dev::via2 $x $ytrack($net)
        lappend landings($net) $x
    } else {
        dev::vwire metal2 $x $y $stub 0.28
        set stubs($net) $x
    }
}

# Draw the tracks
set inner [expr {$width - 0.3}]
foreach name $tracks {
    set y $ytrack($name)
    if {$name in {VCP VCM shield0 shield1 shield2}} {
        dev::rect metal3 0 [expr {$y - $trackwidth / 2.0}] $width [expr {$y + $trackwidth / 2.0}]
    } elseif {$name in {PA PB}} {
        dev::rect metal3 0.3 [expr {$y - $trackwidth / 2.0}] $inner [expr {$y + $trackwidth / 2.0}]
    } else {
        set xs [lsort -real $landings($name)]
        dev::hwire metal3 $y [lindex $xs 0] [lindex $xs end] $trackwidth
    }
}

# Tie the shields to the VSS rail through the strap in the margin
dev::via1 $strap [expr {$rail / 2.0}]
dev::vwire metal2 $strap [expr {$rail / 2.0}] $ytrack(shield2) 0.28
foreach name {shield0 shield1 shield2} {
    dev::via2 $strap $ytrack($name)
}

# Draw the MIM halves
say [format "drawing the MIM halves, %.2f x %.2f um each" $capw $capl]
foreach name {CPA CPB} {
    set x $centre($name)
    dev::mim [expr {$x - $capw / 2.0}] $capbottom [expr {$x + $capw / 2.0}] $captop
}

# Join CPA's bottom plate to the PB track, and its top plate to the PA
# track in metal 4
set x $centre(CPA)
dev::rect metal3 [expr {$x - $capw / 2.0 - 0.14}] $ytrack(PB) [expr {$x + $capw / 2.0 + 0.14}] $capbottom
set x4 [expr {$x - 1.0}]
dev::vwire metal4 $x4 $ytrack(PA) [expr {$capbottom + 0.3}] 0.4
dev::via3 $x4 $ytrack(PA)

# Bring CPB's bottom plate under the PB track to the PA track in metal 2,
# clear of the PA pins
set x $centre(CPB)
set jumper [expr {[lindex [lsort -real $landings(PA)] 1] - 0.6}]
if {abs($jumper - $x) > $capw / 2.0 - 0.3} {
    error "dac_unit: the PA jumper at $jumper um falls outside CPB"
}
set tab [expr {$ytrack(PB) + $trackwidth / 2.0 + 0.65}]
dev::rect metal3 [expr {$jumper - 0.3}] [expr {$tab - 0.2}] [expr {$jumper + 0.3}] $capbottom
dev::via2 $jumper $tab
dev::vwire metal2 $jumper $ytrack(PA) $tab 0.28
dev::via2 $jumper $ytrack(PA)

# Join CPB's top plate to the PB track in metal 4
set x4 [expr {$x + 1.0}]
dev::vwire metal4 $x4 $ytrack(PB) [expr {$capbottom + 0.3}] 0.4
dev::via3 $x4 $ytrack(PB)

# Label the ports
proc track_pin {name index} {
    global ytrack trackwidth landings
    set x [lindex [lsort -real $landings($name)] 0]
    set y $ytrack($name)
    dev::pin $name metal3 [expr {$x - 0.2}] [expr {$y - $trackwidth / 2.0}] [expr {$x + 0.2}] [expr {$y + $trackwidth / 2.0}] $index
}
dev::pin VDD metal1 0 [expr {$top - $rail + 0.06}] $margin [expr {$top - 0.06}] 1
dev::pin VSS metal1 0 0.06 $margin [expr {$rail - 0.06}] 2
set index 3
foreach name {VCP VCM INA INB NA NB PA PB LD SAD SAC RS} {
    if {[info exists stubs($name)]} {
        set x $stubs($name)
        dev::pin $name metal2 [expr {$x - 0.14}] [expr {$stub - 0.4}] [expr {$x + 0.14}] $stub $index
    } else {
        track_pin $name $index
    }
    incr index
}

# Save the cell and write its GDS
set height [expr {$captop + 0.14}]
say [format "cell is %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
file mkdir build/layout
cd build/layout
save dac_unit
gds write dac_unit.gds
say [format "wrote build/layout/dac_unit.gds in %.1f s" [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]]
quit -noprompt
