# Comparator layout

set started [::tcl::clock::milliseconds]
source design/sizes.tcl
source layout/devices.tcl

set c [dict get $sizes comparator]
proc w {role} { dict get $::c $role w }
proc l {role} { dict get $::c $role l }
proc say {text} { puts "comparator: $text"; flush stdout }

# Check the sizes that the floorplan relies on, since rows share columns
set length [l pair]
foreach role {clock_n clock_p tail latch_p latch_n reset out_p out_n trim_inv_p trim_inv_n trim_unit} {
    if {[l $role] != $length} {
        error "comparator: $role has l = [l $role], but every device needs the pair's length ($length)"
    }
}
set segments [dict get $c pair segments]
set fingers [dict get $c pair fingers]
if {$segments % 4 || $fingers % 2} {
    error "comparator: the pair needs segments in fours (ABBA) and an even number of fingers"
}
set bits [dict get $c trim_bits]

# Check the cancellation capacitor against capm.1
set capw [w cancel_cap]
set capl [l cancel_cap]
if {$capw < 1.0 || $capl < 1.0} {
    error "comparator: cancel_cap is $capw x $capl um, but capm.1 needs at least 1.0 um on each side"
}

# Split each device into fingers
set wa [expr {[w pair] / ($segments / 2 * $fingers)}]
set wtail [expr {[w tail] / 4.0}]
set wclock [expr {[w clock_p] / 2.0}]
set wb [expr {max($wtail, $wclock)}]
set wbmin [expr {min($wtail, $wclock)}]
set wc [expr {[w latch_p] / 2.0}]
set wd [expr {[w latch_n] / 2.0}]
set wreset [w reset]
set wclockn [expr {[w clock_n] / 2.0}]
set we [expr {max($wreset, $wclockn)}]
set wn [expr {max([w out_n], [w trim_inv_n])}]
set wu [w trim_unit]
if {$wa < 1.2 || $wc < 0.8 || $wbmin < 0.4} {
    error "comparator: the pair, latch and tail fingers are too narrow for the tracks over them"
}

# Set the columns: P is the gate pitch, lpx the latch drain column, and the
# xp trunk, clock trunk and VSS strip lie between the core rows and the side
# rows. The left half is drawn at x < 0.
set P [dev::pitch $length]
set E $dev::end
set G $dev::gap
set lpx [expr {2.5 * $P}]
set trunk 3.4
set clocktrunk 2.4
set strip [expr {-($trunk + 0.6)}]
set step [expr {2 * $E + $P + $G}]

# Set the rows, from the top edge of the NMOS latch row at y = 0. The 1.3 um
# between the latch rows holds both rows' gate bars, the lp and lm tracks and
# the edge of the n-well.
set yd 0.0
set yc 1.30
set ylm 0.40
set ylp 0.86
set yb [expr {$yc + $wc + 1.15}]
set ybt [expr {$yb + $wb}]
set yclkb [expr {$ybt + 0.45}]
set ytail [expr {$yclkb + 0.50}]
set yab [expr {$ytail + 0.40}]
set ya [expr {$yab + $wa}]
set yclk [expr {$yb - 0.80}]
set ye [expr {$yd - $wd - 0.5 - $we}]
set yreset [expr {$ye - 0.70}]
set yclkn [expr {$ye - 1.15}]
set yvdd [expr {$yc + 0.21}]
set yvss -0.21
set ywell 0.70
set ytap [expr {$ya + 1.02}]
set capfirst [expr {$yd - $wn - 0.94}]
set cappitch 1.25

drc off
cellname rename (UNNAMED) comparator
load comparator

# Group the trim capacitor units in rows of at most a quarter of the range.
# The bits below that share one row when their islands fit under their
# strips, and take a row each otherwise.
set most [expr {1 << max($bits - 2, 0)}]
set big {}
set small {}
for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
    if {(1 << $k) >= $most} { lappend big $k } else { set small [linsert $small 0 [list $k [expr {1 << $k}]]] }
}

# Order the trim inverters so that the bits sharing a row have strips two
# places apart, which leaves room for their islands
set order {}
set spare $big
foreach island $small {
    lappend order [lindex $island 0]
    if {[llength $spare]} { lappend order [lindex $spare end]; set spare [lrange $spare 0 end-1] }
}
set order [concat $order [lreverse $spare]]
for {set i 0} {$i < $bits} {incr i} { set slot([lindex $order $i]) [expr {$i + 1}] }

# Find the source column of an inverter: 0 is the output inverter, then the
# trim inverters in slot order
proc source_x {index} {
    expr {$::strip - ($index + 1) * $::step}
}
proc drain_x {index} {
    expr {[source_x $index] - $::P}
}
proc bit_drain {k} {
    drain_x $::slot($k)
}

# Place a row of capacitor islands, inner first, each under its own bit's
# strip; returns the inner and outer edge of every island
proc cap_row_place {row} {
    set limit [expr {$::strip - $::P - $::E - $::G}]
    set edges {}
    foreach island $row {
        lassign $island k units
        set width [expr {$units * $::P + 2 * $::E}]
        set x [bit_drain $k]
        set inner [expr {min($x + $width - 0.2, $limit)}]
        if {$inner < $x + 0.2} { error "comparator: no place for trim bit $k in the row $row" }
        lappend edges [list $inner [expr {$inner - $width}]]
        set limit [expr {$inner - $width - $::G}]
    }
    return $edges
}

# Fill the rows, largest bit first
set caprows {}
foreach k $big {
    for {set r 0} {$r < (1 << $k) / $most} {incr r} { lappend caprows [list [list $k $most]] }
}
if {[llength $small]} {
    if {[catch {cap_row_place $small}]} {
        foreach island [lreverse $small] { lappend caprows [list $island] }
    } else {
        lappend caprows $small
    }
}

# Note the lowest row of each bit, which ends its strip
array set lowest {}
for {set r 0} {$r < [llength $caprows]} {incr r} {
    foreach island [lindex $caprows $r] { set lowest([lindex $island 0]) $r }
}
set caplast [expr {$capfirst - ([llength $caprows] - 1) * $cappitch}]

# Set the outer edges of the n-well taps and of the guard ring
set sideouter [expr {[source_x $bits] - $P - $E - $G - 2 * $E - $P}]
set ntapx [expr {$sideouter - 0.40 - 0.41}]
set wellx [expr {$ntapx - 0.18}]
set ringx [expr {$wellx - 0.25 - 0.41}]
set welltop [expr {$ytap + 0.41 + 0.18}]
set ringtop [expr {$welltop + 0.20 + 0.41}]
set bottom [expr {min($yclkn - 0.16, $caplast - 0.435)}]
set ringbottom [expr {$bottom - 0.30 - 0.41}]

# Land a trunk on each listed height, joining heights too close for two vias
proc trunk {x ys} {
    set ys [lsort -real $ys]
    dev::vwire metal3 $x [lindex $ys 0] [lindex $ys end] 0.40
    set last {}
    foreach y $ys {
        if {$last ne {} && $y - $last < 0.6} {
            dev::vwire metal2 $x $last $y 0.37
            continue
        }
        dev::via2 $x $y
        set last $y
    }
}

# Draw one half of the mirrored part; flip -1 gives the right half
proc half {flip} {
    global P E G lpx trunk clocktrunk strip bits caprows lowest order
    global yd yc yb yclk ye yreset yclkn yvdd yvss ytap ya wa wc wd wreset we wclock wtail wu
    global capfirst cappitch ringx ringbottom segments fingers
    set dev::flip $flip

    # Draw the latch PMOS and NMOS on shared columns, gate bars facing
    set x0 [expr {-$lpx - $P}]
    dev::island p $x0 $yc 1 [list $wc $wc]
    dev::bar p $yc 1 [expr {$x0 - 0.165}] [expr {$x0 + 2 * $P - 0.14}] -metal [list [expr {$x0 - 0.085}] [expr {$x0 + 0.085}]]
    dev::island n $x0 $yd -1 [list $wd $wd]
    dev::bar n $yd -1 [expr {$x0 - 0.165}] [expr {$x0 + 2 * $P - 0.14}] -metal [list [expr {$x0 - 0.085}] [expr {$x0 + 0.085}]]
    dev::vwire metal1 $x0 [dev::barcentre p $yc 1] [dev::barcentre n $yd -1]

    # Draw the xp and lp resets below, on the latch's source and drain columns
    set xr [expr {-$lpx - 2 * $P}]
    dev::island n $xr $ye 1 [list $wreset $wreset]
    dev::bar n $ye 1 [expr {$xr + 0.14}] [expr {$xr + 2 * $P - 0.14}] -metal [list [expr {$x0 - 0.085}] [expr {$x0 + 0.085}]]
    dev::vwire metal1 $x0 [dev::barcentre n $ye 1] [expr {$yreset - 0.16}] 0.29
    dev::via1 $x0 $yreset
    dev::vwire metal1 $x0 $ye $yd
    dev::vwire metal1 [expr {-$lpx}] $ye [expr {$yc + $wc}]

    # Join the inner latch source to the clock inverter's source
    set inner [expr {-$lpx + $P}]
    dev::rect metal1 [expr {$inner - 0.115}] [expr {$ye + $we}] [expr {-$P + 0.115}] [expr {$yd - $wd}]

    # Take xp of the latch and the reset to the trunk, and the sources to VSS
    dev::via1 $x0 [expr {$yc + 0.63}]
    dev::via1 $inner [expr {$yc + 0.63}]
    dev::hwire metal2 [expr {$yc + 0.63}] $inner [expr {-$trunk}]
    dev::via1 $xr [expr {$ye + $wreset / 2.0}]
    dev::hwire metal2 [expr {$ye + $wreset / 2.0}] $xr [expr {-$trunk}]
    dev::via1 $x0 $yvss
    dev::via1 $inner $yvss

    # End the latch and reset rows with dummies
    set dummy [expr {$x0 - 2 * $E - $G - $P}]
    dev::dummy p $dummy $yc 1 $wc
    dev::dummy n $dummy $yd -1 $wd
    foreach x [list $dummy [expr {$dummy + $P}]] {
        dev::via1 $x $yvdd
        dev::via1 $x $yvss
    }
    set edummy [expr {$dummy - $P}]
    if {$xr - $E - ($edummy + $P + $E) < 0.27} { error "comparator: the reset row dummy is too close" }
    dev::dummy n $edummy $ye 1 $wreset -bare 0
    dev::vwire metal1 $dummy $ye $yd

    # End the tail and pair rows with dummies, the pair's tied up to the well tap
    set bdummy [expr {-3 * $P - 2 * $E - $G - $P}]
    dev::dummy p $bdummy $yb 1 $wclock
    set ymid [expr {$yb + min($wtail, $wclock) / 2.0}]
    dev::via1 $bdummy $ymid
    dev::via1 [expr {$bdummy + $P}] $ymid
    set count [expr {$segments * $fingers}]
    set adummy [expr {-$count / 2.0 * $P - 2 * $E - $G - $P}]
    dev::dummy p $adummy $ya -1 $wa -bare all
    dev::rect locali [expr {$adummy - 0.085}] [expr {$ya + 0.2}] [expr {$adummy + $P + 0.085}] [expr {$ytap + 0.2}]

    # Draw the inverter rows beside the latch, the output inverter innermost.
    # Each drain strip runs from the PMOS through the NMOS, and a trim
    # inverter's strip goes on down to its capacitor rows.
    dev::dummy p [expr {$strip - $P}] $yc 1 [w out_p]
    dev::dummy n [expr {$strip - $P}] $yd -1 [w out_n]
    foreach x [list $strip [expr {$strip - $P}]] {
        dev::via1 $x $yvdd
        dev::via1 $x $yvss
    }
    for {set i 0} {$i <= $bits} {incr i} {
        set xs [source_x $i]
        set xd [drain_x $i]
        set pw [expr {$i ? [w trim_inv_p] : [w out_p]}]
        set nw [expr {$i ? [w trim_inv_n] : [w out_n]}]
        dev::island p $xd $yc 1 [list $pw]
        dev::bar p $yc 1 [expr {$xd + 0.14}] [expr {$xs + 0.165}] -metal [list [expr {$xs - 0.085}] [expr {$xs + 0.085}]]
        dev::island n $xd $yd -1 [list $nw]
        dev::bar n $yd -1 [expr {$xd + 0.14}] [expr {$xs + 0.165}] -metal [list [expr {$xs - 0.085}] [expr {$xs + 0.085}]]
        dev::vwire metal1 $xs [dev::barcentre p $yc 1] [dev::barcentre n $yd -1]
        dev::via1 $xs $yvdd
        dev::via1 $xs $yvss
        if {$i == 0} {
            dev::vwire metal1 $xd [expr {$yd - $nw}] [expr {$yc + $pw}]
            set name [expr {$flip > 0 ? "OUTP" : "OUTM"}]
            dev::pin $name metal1 [expr {$xd - 0.115}] 0.4 [expr {$xd + 0.115}] 0.9 [expr {$flip > 0 ? 6 : 7}]
            continue
        }
        set k [lindex $order [expr {$i - 1}]]
        set bottom [expr {$capfirst - $lowest($k) * $cappitch + $wu - 0.06}]
        dev::vwire metal1 $xd $bottom [expr {$yc + $pw}]
        set name [expr {$flip > 0 ? "TRIMP" : "TRIMN"}]\[$k\]
        set index [expr {($flip > 0 ? 8 : 13) + $bits - 1 - $k}]
        dev::pin $name metal1 [expr {$xs - 0.115}] 0.4 [expr {$xs + 0.115}] 0.9 $index
    }
    set last [source_x $bits]
    set outer [expr {$last - $P - $E - $G - $E - $P}]
    dev::dummy p $outer $yc 1 [w trim_inv_p]
    dev::dummy n $outer $yd -1 [w trim_inv_n]
    foreach x [list $outer [expr {$outer + $P}]] {
        dev::via1 $x $yvdd
        dev::via1 $x $yvss
    }

    # Draw the trim capacitor rows: gates on xp, sources and drains joined in
    # local interconnect and reached by the bit's strip
    set landings {}
    for {set r 0} {$r < [llength $caprows]} {incr r} {
        set row [lindex $caprows $r]
        set edge [expr {$capfirst - $r * $cappitch}]
        set edges [cap_row_place $row]
        foreach island $row span $edges {
            lassign $island k units
            lassign $span inner outeredge
            dev::island n [expr {$outeredge + $E}] $edge 1 [lrepeat $units $wu] -bare all
            dev::rect locali [expr {$outeredge + $E - 0.085}] [expr {$edge + $wu}] [expr {$inner - $E + 0.085}] [expr {$edge + $wu + 0.17}]
            dev::square viali [bit_drain $k] [expr {$edge + $wu + 0.085}] 0.17
        }
        set start [lindex $edges 0 0]
        set inner [expr {[lindex $edges end 1] - $G}]
        set barright [expr {$start + 0.12}]
        set barleft [expr {$inner + $G - 0.12}]

        # Choose a gate pad clear of every strip that runs on past this row
        set blocked [list $strip]
        foreach k [array names lowest] {
            if {$lowest($k) > $r} { lappend blocked [bit_drain $k] }
        }
        set pad {}
        for {set x [expr {$barright - 0.165}]} {$x > $barleft + 0.165} {set x [expr {$x - 0.005}]} {
            set clear 1
            foreach b $blocked {
                if {abs($x - $b) < 0.45} { set clear 0; break }
            }
            if {$clear} { set pad $x; break }
        }
        if {$pad eq {}} { error "comparator: no gate pad in trim row $r" }
        set ybar [dev::bar n $edge 1 $barleft $barright -metal [list [expr {$pad - 0.085}] [expr {$pad + 0.085}]]]
        dev::via1 $pad $ybar
        dev::hwire metal2 $ybar $pad [expr {-$trunk}]
        lappend landings $ybar

        # End the row with dummies, tied to the VSS strip and to the ring
        set ymid [expr {$edge + $wu / 2.0}]
        set innerdummy [expr {$start + $G + $E}]
        dev::dummy n $innerdummy $edge 1 $wu -bare all
        dev::rect locali [expr {$innerdummy + $P}] [expr {$ymid - 0.085}] [expr {$strip + 0.085}] [expr {$ymid + 0.085}]
        dev::square viali $strip $ymid 0.17
        set outerdummy [expr {$inner - $E - $P}]
        dev::dummy n $outerdummy $edge 1 $wu -bare all
        dev::rect locali [expr {$ringx + 0.2}] [expr {$ymid - 0.085}] $outerdummy [expr {$ymid + 0.085}]
        if {$outerdummy - $E < $ringx + 0.41 + 0.3} { error "comparator: trim row $r runs into the guard ring" }
    }
    dev::vwire metal1 $strip [expr {$ringbottom + 0.2}] $yd

    # Run the trunks of xp and of the clock input. The xm track of the pair
    # lies below the xp track, so the trunk is carried up to the higher one
    # on both sides.
    set ypair [expr {$ya - $wa / 2.0 + ($flip > 0 ? 0.25 : -0.25)}]
    set landings [concat $landings [list $ypair [expr {$yc + 0.63}] [expr {$ye + $wreset / 2.0}]]]
    trunk [expr {-$trunk}] $landings
    dev::vwire metal3 [expr {-$trunk}] $ypair [expr {$ya - $wa / 2.0 + 0.45}] 0.40
    trunk [expr {-$clocktrunk}] [list $yclk $yclkn]
    set dev::flip 1
}

half 1
half -1

# Draw the input pair in ABBA segments, A on xp and VIP, B on xm and VIM.
# The xp and xm tracks both span every drain column, so their loads match.
set count [expr {$segments * $fingers}]
say "drawing the pair, $count fingers of $wa um"
set x0 [expr {-$count / 2.0 * $P}]
set pair [dev::island p $x0 $ya -1 [lrepeat $count $wa]]
set cols [dict get $pair cols]
set pattern {}
for {set s 0} {$s < $segments} {incr s} {
    lappend pattern [lindex {A B B A} [expr {$s % 4}]]
}
set ytrack(A) [expr {$ya - $wa / 2.0 + 0.25}]
set ytrack(B) [expr {$ya - $wa / 2.0 - 0.25}]
set reach 0.0
for {set i 1} {$i < $count} {incr i 2} {
    set device [lindex $pattern [expr {$i / $fingers}]]
    set x [lindex $cols $i]
    dev::via1 $x $ytrack($device)
    set reach [expr {max($reach, abs($x))}]
}
dev::hwire metal2 $ytrack(A) $reach -$trunk
dev::hwire metal2 $ytrack(B) -$reach $trunk
for {set i 0} {$i <= $count} {incr i 2} {
    dev::vwire metal1 [lindex $cols $i] $ytail $yab
}
dev::hwire metal1 $ytail [lindex $cols 0] [lindex $cols end] 0.23

# Bar the pair's gates in runs of equal segments, VIP joined in metal 2
set ygate [dev::barcentre p $ya -1]
set groups {}
set f 0
while {$f < $count} {
    set device [lindex $pattern [expr {$f / $fingers}]]
    set g $f
    while {$g + 1 < $count && [lindex $pattern [expr {($g + 1) / $fingers}]] eq $device} { incr g }
    lappend groups [list $device $f $g]
    set f [expr {$g + 1}]
}
set vip {}
set vim {}
foreach group $groups {
    lassign $group device f g
    set bx0 [expr {[lindex $cols $f] + 0.14}]
    set bx1 [expr {[lindex $cols $g] + 0.14 + $length}]
    dev::bar p $ya -1 $bx0 $bx1 -metal [list [expr {$bx0 + 0.08}] [expr {$bx1 - 0.08}]]
    set xm [expr {($bx0 + $bx1) / 2.0}]
    if {$device eq "A"} {
        dev::via1 $xm $ygate
        lappend vip $xm
    } else {
        dev::vwire metal1 $xm $ygate [expr {$ya + 0.93}]
        dev::via1 $xm [expr {$ya + 0.77}]
        lappend vim $xm
    }
}
dev::hwire metal2 $ygate [lindex $vip 0] [lindex $vip end]
dev::hwire metal2 [expr {$ya + 0.77}] [lindex $vip 0] [lindex $vip end]
dev::pin VIP metal2 -0.14 [expr {$ygate - 0.14}] 0.14 [expr {$ygate + 0.14}] 3
dev::pin VIM metal2 -0.14 [expr {$ya + 0.63}] 0.14 [expr {$ya + 0.91}] 4

# Draw the tail and clock PMOS row: clkb, CLKC, VDD, four tail fingers on
# clkb, VDD, CLKC, clkb
say "drawing the tail and clock rows"
set widths [list $wclock $wtail $wtail $wtail $wtail $wclock]
set row [dev::island p [expr {-3 * $P}] $yb 1 $widths]
set cols [dict get $row cols]
set ymid [expr {$yb + $wbmin / 2.0}]
foreach i {1 3 5} { dev::via1 [lindex $cols $i] $ymid }
foreach i {2 4} {
    dev::vwire metal1 [lindex $cols $i] [expr {$yb + $wtail}] $ytail
}
foreach i {0 6} {
    set x [lindex $cols $i]
    dev::vwire metal1 $x [expr {$yb + $wclock}] [expr {$yclkb + 0.16}]
    dev::via1 $x $yclkb
}
dev::hwire metal2 $yclkb [lindex $cols 0] [lindex $cols 6]

# Bar the clock gates: CLKC at the two outer fingers, clkb on the tail
set ybar [dev::barcentre p $yb 1]
foreach sign {-1 1} {
    set dev::flip $sign
    set x [lindex $cols 0]
    dev::bar p $yb 1 [expr {$x - 0.04}] [expr {$x + 0.29}] -metal [list [expr {$x + 0.04}] [expr {$x + 0.21}]]
    dev::vwire metal1 [expr {$x + 0.125}] $ybar [expr {$yclk - 0.16}] 0.29
    dev::via1 [expr {$x + 0.125}] $yclk
}
set dev::flip 1
dev::bar p $yb 1 [expr {[lindex $cols 1] + 0.14}] [expr {[lindex $cols 5] - 0.14}] -metal {-0.085 0.085}
dev::via1 0 $ybar
dev::hwire metal2 $yclk -$clocktrunk $clocktrunk
dev::pin CLKC metal2 -0.14 [expr {$yclk - 0.14}] 0.14 [expr {$yclk + 0.14}] 5

# Draw the clock inverter NMOS on the axis: VSS, CLKC, clkb, CLKC, VSS
set row [dev::island n [expr {-$P}] $ye 1 [list $wclockn $wclockn]]
dev::bar n $ye 1 [expr {-$P + 0.14}] [expr {0.14 + $length}] -metal {-0.085 0.085}
dev::vwire metal1 0 [dev::barcentre n $ye 1] [expr {$yclkn - 0.16}] 0.29
dev::via1 0 $yclkn
dev::via1 0 [expr {$ye + $wclockn / 2.0}]
dev::hwire metal2 $yclkn -$clocktrunk $clocktrunk
dev::hwire metal2 $yreset [expr {-$lpx - $P}] [expr {$lpx + $P}]

# Run the clkb trunk down the axis
dev::vwire metal3 0 $yreset $yclkb 0.40
foreach y [list $yclkb $ybar [expr {$ye + $wclockn / 2.0}] $yreset] { dev::via2 0 $y }

# Draw the kickback cancellation capacitors over the trunk columns, CKP on
# the VIP side and CKM mirrored on the VIM side. They hang from just under
# the top n-tap and grow down and out, so that the plate covers both gate
# tracks even at the 1.0 um minimum.
say [format "drawing the kickback capacitors, %.2f x %.2f um" $capw $capl]
set capinner [expr {-$trunk}]
set capouter [expr {$capinner - $capw}]
set captop [expr {$ya + 1.25}]
set capbottom [expr {$captop - $capl}]
set capx [expr {($capinner + $capouter) / 2.0}]
set platevia [expr {$capinner + 0.25}]
if {$capbottom - ($ya - $wa / 2.0 + 0.45) < 1.34} {
    error "comparator: cancel_cap comes within 1.34 um (capm.11) of the xp and xm trunks"
}
if {$capouter - 0.14 < $ringx + 0.41} {
    error "comparator: cancel_cap is too wide for the cell"
}

# Both gate tracks span the axis, so exact mirror routes would land on the
# same net. Each plate meets its own track level instead, and the two routes
# differ only by the 0.45 um between the tracks.
foreach side {1 -1} track [list $ygate [expr {$ya + 0.77}]] {
    set dev::flip $side
    dev::mim $capouter $capbottom $capinner $captop

    # Widen the bottom plate towards the pair for its via 2, which must keep
    # 0.1 um from capm, and take it down to the end of its gate track
    dev::rect metal3 $capinner [expr {$capbottom - 0.14}] [expr {$platevia + 0.2}] [expr {$captop + 0.14}]
    dev::via2 $platevia $track
    dev::hwire metal2 $track $platevia [lindex $vip 0]

    # Bring clkb from the trunk round the pair to the top plate
    dev::hwire metal4 $yclkb 0 $capx 0.40
    dev::vwire metal4 $capx $yclkb [expr {$capbottom + 0.3}] 0.40
}
set dev::flip 1
dev::via3 0 $yclkb

# Cross-couple the latch between the PMOS and NMOS rows
dev::hwire metal2 $ylp [source_x 0] [expr {$lpx + $P}]
dev::hwire metal2 $ylm [expr {-$lpx - $P}] [expr {-[source_x 0]}]
foreach x [list -$lpx [expr {$lpx + $P}] [source_x 0]] { dev::via1 $x $ylp }
foreach x [list $lpx [expr {-$lpx - $P}] [expr {-[source_x 0]}]] { dev::via1 $x $ylm }

# Run the supply tracks to the well taps and the guard ring
dev::hwire metal2 $yvdd [expr {$ntapx + 0.205}] [expr {-$ntapx - 0.205}]
dev::hwire metal2 $ymid [expr {$ntapx + 0.205}] [expr {-$ntapx - 0.205}]
dev::hwire metal2 $yvss [expr {$ringx + 0.205}] [expr {-$ringx - 0.205}]
foreach x [list [expr {$ntapx + 0.205}] [expr {-$ntapx - 0.205}]] {
    dev::via1 $x $yvdd
    dev::via1 $x $ymid
}
foreach x [list [expr {$ringx + 0.205}] [expr {-$ringx - 0.205}]] { dev::via1 $x $yvss }

# Draw the n-well with its taps on three sides
say "drawing the well and the guard ring"
dev::rect nwell $wellx $ywell [expr {-$wellx}] $welltop
dev::tap n $ntapx $ytap [expr {-$ntapx}] [expr {$ytap + 0.41}]
foreach x [list $ntapx [expr {-$ntapx - 0.41}]] {
    dev::tap n $x $yc [expr {$x + 0.41}] [expr {$ytap + 0.41}] -cut 0.58
}
dev::pin VDD metal1 -0.5 [expr {$ytap + 0.06}] 0.5 [expr {$ytap + 0.35}] 1

# Close a guard ring of substrate taps around the whole comparator
dev::ring p $ringx $ringbottom [expr {-$ringx}] $ringtop 0.41
dev::pin VSS metal1 -0.5 [expr {$ringbottom + 0.06}] 0.5 [expr {$ringbottom + 0.35}] 2

# Save the cell and write its GDS
set width [expr {-2 * $ringx}]
set height [expr {$ringtop - $ringbottom}]
say [format "cell is %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
file mkdir build/layout
cd build/layout
save comparator
gds write comparator.gds
say [format "wrote build/layout/comparator.gds in %.1f s" [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]]
quit -noprompt
