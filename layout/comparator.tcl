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
foreach role {clock_n clock_p tail latch_p reset out_p out_n trim_inv_p trim_inv_n trim_unit} {
    if {[l $role] != $length} {
        error "comparator: $role has l = [l $role], but every device but latch_n needs the pair's length ($length)"
    }
}

# Check the latch NMOS length. Its drain shares a column with the PMOS
# drain and its inner column keeps the gap to MCBN, so a length under the
# pair's would push the PMOS into MCBP.
set lengthn [l latch_n]
if {![string is double -strict $lengthn] || $lengthn < $length} {
    error "comparator: latch_n has l = $lengthn, but the latch rows need at least the pair's length ($length)"
}
if {abs($lengthn * 200 - round($lengthn * 200)) > 1e-6} {
    error "comparator: latch_n has l = $lengthn, which is off the 5 nm grid"
}
set segments [dict get $c pair segments]
set fingers [dict get $c pair fingers]
if {$segments % 4 || $fingers % 2} {
    error "comparator: the pair needs segments in fours (ABBA) and an even number of fingers"
}
set bits [dict get $c trim_bits]
if {![string is integer -strict $bits] || $bits < 1} {
    error "comparator: trim_bits is $bits, but the trim array needs a whole number of bits"
}

# Check the cancellation capacitor against capm.1
set capw [w cancel_cap]
set capl [l cancel_cap]
if {$capw < 1.0 || $capl < 1.0} {
    error "comparator: cancel_cap is $capw x $capl um, but capm.1 needs at least 1.0 um on each side"
}

# Split each device into fingers. Each clock inverter device is split in two
# fingers astride the axis, MCBP and MCBN between the latch halves, MCKP in
# the reset row and MCKN in the tail row.
set wa [expr {[w pair] / ($segments / 2 * $fingers)}]
set wtail [expr {[w tail] / 4.0}]
set wclockn [expr {[w clock_n] / 2.0}]
set wclockp [expr {[w clock_p] / 2.0}]
set wc [expr {[w latch_p] / 2.0}]
set wd [expr {[w latch_n] / 2.0}]
set wreset [w reset]
set wbmin [expr {min($wtail, $wclockn)}]
set wr [expr {max($wreset, $wclockp)}]
set wn [expr {max([w out_n], [w trim_inv_n])}]
set wu [w trim_unit]
foreach {name value} [list pair $wa tail $wtail clock_n $wclockn clock_p $wclockp latch_p $wc latch_n $wd] {
    if {$value < 0.42} {
        error "comparator: $name fingers are $value um wide, under the kit's 0.42 um"
    }
}
if {$wa < 1.2 || $wd < 0.85} {
    error "comparator: the pair and latch fingers are too narrow for the tracks over them"
}
if {$wclockp > $wc || $wclockn > $wd} {
    error "comparator: the clock inverter between the latch halves is taller than the latch"
}

# Set the columns: P is the gate pitch, Pn the latch NMOS pitch and apart
# the step from one island's last column to the next one's first. xo, xl and
# xi are the latch PMOS outer, drain and inner columns on the left half at
# x < 0, and xno and xni the NMOS outer and inner ones. Both share the drain
# column xl, so that the lp strap runs straight.
set P [dev::pitch $length]
set Pn [dev::pitch $lengthn]
set E $dev::end
set G $dev::gap
set apart [expr {2 * $E + $G}]
set xni [expr {-($P + $apart)}]
set xl [expr {$xni - $Pn}]
set xno [expr {$xl - $Pn}]
set xi [expr {$xl + $P}]
set xo [expr {$xl - $P}]
set xr [expr {$xo - $P}]

# Put the xp trunk past the outer end of the reset and latch NMOS dummies
set trunk [expr {$E - min($xr - $apart - $P, $xno - $apart - $Pn)}]
set strip [expr {-($trunk + 0.6)}]
set step [expr {2 * $E + $P + $G}]

# Set the rows from the top edge of the NMOS latch row at y = 0. The 1.3 um
# between the latch rows holds both rows' gate bars, the lp and lm tracks and
# the edge of the n-well.
set yd 0.0
set yc 1.30
set ylm 0.40
set ylp 0.86
set ywell 0.70
set yvss -0.21
set yvdd [expr {$yc + 0.21}]
set yxp -0.65
set yr [expr {$yc + $wc + 0.80}]
set yrbar [dev::barcentre p $yr 1]
set ytap [expr {$yr + $wr + 0.45}]
set ytr [expr {$yd - $wd - 0.75}]
set ytbar [dev::barcentre n $ytr -1]
set ytv [expr {$ytr - $wbmin + 0.16}]
set yclk [expr {$ytr - $wclockn - 0.30}]
set ytail [expr {min($ytr - $wtail - 0.255, $yclk - 0.415)}]
set yat [expr {$ytail - 0.40}]
set ya [expr {$yat - $wa}]
set ygate [expr {[dev::barcentre n $ya 1] - 0.03}]
set yvim [expr {$ya - 0.77}]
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
for {set i 0} {$i < $bits} {incr i} { set slot([lindex $order $i]) [expr {$i + 2}] }

# Find the source column of a side inverter: 0 and 1 are the output
# inverters, then the trim inverters in slot order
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

# Check that the tail row's VSS track passes between the trim rows' gate
# tracks on its way to the strips
for {set r 0} {$r < [llength $caprows]} {incr r} {
    if {abs([dev::barcentre n [expr {$capfirst - $r * $cappitch}] 1] - $ytv) < 0.42} {
        error "comparator: the tail row's VSS track runs into the gate track of trim row $r"
    }
}

# Put both drain tracks of the pair under the lowest trim landing, far
# enough for a via of their own, so that the xp and xm trunks are alike
set ytrack(A) [expr {[dev::barcentre n $caplast 1] - 0.65}]
set ytrack(B) [expr {$ytrack(A) - 0.45}]
if {$ytrack(B) < $ya + 0.3} {
    error "comparator: the pair is too short for its drain tracks under the trim rows"
}

# Place the kickback capacitors in the corners beside the pair, 1.34 um
# (capm.11) under the xp and xm trunks. Beside a short pair they drop below
# its gate tracks, and the plate via keeps 0.1 um from capm (capm.8).
set count [expr {$segments * $fingers}]
set adummy [expr {-$count / 2.0 * $P - $apart - $P}]
set pairedge [expr {-$adummy + $E}]
set capinner [expr {$pairedge + 0.2}]
set capouter [expr {$capinner + $capw}]
set platevia [expr {$capinner + 0.25}]
set captop [expr {min($ya + 0.2 + $capl, $ytrack(B) - 0.2 - 1.34)}]
if {$captop > $ygate - 0.24 && $captop - $capl < $ygate + 0.24} {
    set captop [expr {$ygate - 0.24}]
}
set capbottom [expr {$captop - $capl}]

# Set the outer edges of the n-well taps and of the guard ring
set sideouter [expr {[source_x [expr {$bits + 1}]] - $P - $E - $G - 2 * $E - $P}]
set ntapx [expr {$sideouter - 0.40 - 0.41}]
set wellx [expr {$ntapx - 0.18}]
set ringx [expr {$wellx - 0.25 - 0.41}]
set welltop [expr {$ytap + 0.41 + 0.18}]
set ringtop [expr {$welltop + 0.20 + 0.41}]
set bottom [expr {min($yvim - 0.16, $caplast - 0.435, $capbottom - 0.14)}]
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
    global P Pn E G apart xo xl xi xno xni xr trunk strip bits caprows lowest order slot length lengthn
    global yd yc ylm ylp yvss yvdd yxp yr yrbar ytap ytr ytv ya wa wc wd wreset wtail wu
    global capfirst cappitch ringx ringbottom adummy ytrack
    set dev::flip $flip

    # Draw the latch NMOS and PMOS with their gate bars facing, joined by a
    # link on the PMOS outer column. The NMOS sources (xp) get metal 1 only at
    # their via, as the pair's drains do.
    dev::island n $xno $yd -1 [list $wd $wd] -length $lengthn -bare {0 2}
    set barleft [expr {min($xno + 0.14, $xo - 0.165)}]
    dev::bar n $yd -1 $barleft [expr {$xni - 0.14}] -metal [list [expr {$xo - 0.085}] [expr {$xo + 0.085}]]
    dev::island p $xo $yc 1 [list $wc $wc] -length $length
    dev::bar p $yc 1 [expr {$xo - 0.165}] [expr {$xi - 0.14}] -metal [list [expr {$xo - 0.085}] [expr {$xo + 0.085}]]
    dev::vwire metal1 $xo [dev::barcentre p $yc 1] [dev::barcentre n $yd -1]

    # Take the latch sources to the xp trunk and the PMOS sources to VDD
    foreach x [list $xno $xni] {
        dev::rect viali [expr {$x - 0.085}] [expr {$yxp - 0.16}] [expr {$x + 0.085}] [expr {$yxp + 0.16}]
        dev::via1 $x $yxp
    }
    dev::hwire metal2 $yxp $xni [expr {-$trunk}]
    dev::via1 $xo $yvdd
    dev::via1 $xi $yvdd

    # Draw the xp and lp resets above, on the latch's VDD and lp columns
    dev::island p $xr $yr 1 [list $wreset $wreset] -length $length
    dev::bar p $yr 1 [expr {$xr - 0.165}] [expr {$xl - 0.14}] -metal [list [expr {$xr - 0.085}] [expr {$xr + 0.085}]]
    dev::via1 $xr $yrbar
    set yreset [expr {$yr + $wreset / 2.0}]
    dev::via1 $xr $yreset
    dev::hwire metal2 $yreset $xr [expr {-$trunk}]
    dev::vwire metal1 $xo [expr {$yr + $wreset}] [expr {$ytap + 0.2}]
    dev::vwire metal1 $xl [expr {$yd - $wd}] [expr {$yr + $wreset}]

    # End the latch and reset rows with dummies, the NMOS one at the latch
    # NMOS length
    set dummy [expr {$xno - $apart - $Pn}]
    dev::dummy n $dummy $yd -1 $wd -length $lengthn
    foreach x [list $dummy [expr {$dummy + $Pn}]] { dev::via1 $x $yvss }
    set dummy [expr {$xo - $apart - $P}]
    dev::dummy p $dummy $yc 1 $wc -length $length
    foreach x [list $dummy [expr {$dummy + $P}]] { dev::via1 $x $yvdd }
    set rdummy [expr {$xr - $apart - $P}]
    dev::dummy p $rdummy $yr 1 $wreset -length $length
    foreach x [list $rdummy [expr {$rdummy + $P}]] {
        dev::vwire metal1 $x [expr {$yr + $wreset}] [expr {$ytap + 0.2}]
    }

    # End the tail row with a dummy on the VSS track
    set tdummy [expr {-$P - 2 * $apart - 4 * $P}]
    dev::dummy n $tdummy $ytr -1 $wtail -length $length
    foreach x [list $tdummy [expr {$tdummy + $P}]] { dev::via1 $x $ytv }

    # End the pair row with a dummy, tied down to the guard ring
    dev::dummy n $adummy $ya 1 $wa -bare all -length $length
    dev::rect locali [expr {$adummy - 0.085}] [expr {$ringbottom + 0.2}] [expr {$adummy + $P + 0.085}] [expr {$ya - 0.2}]

    # Draw the inverter rows beside the latch, the output inverters
    # innermost. Each drain strip runs from the PMOS through the NMOS, and a
    # trim inverter's strip goes on down to its capacitor rows.
    dev::dummy p [expr {$strip - $P}] $yc 1 [w out_p] -length $length
    dev::dummy n [expr {$strip - $P}] $yd -1 [w out_n] -length $length
    foreach x [list $strip [expr {$strip - $P}]] {
        dev::via1 $x $yvdd
        dev::via1 $x $yvss
    }
    # Join the output inverters at the height of the track that has already
    # ended on this side, lm on the left and lp on the right
    set yjog [expr {$flip > 0 ? $ylm : $ylp}]
    for {set i 0} {$i <= $bits + 1} {incr i} {
        set xs [source_x $i]
        set xd [drain_x $i]
        set pw [expr {$i > 1 ? [w trim_inv_p] : [w out_p]}]
        set nw [expr {$i > 1 ? [w trim_inv_n] : [w out_n]}]
        dev::island p $xd $yc 1 [list $pw] -length $length
        dev::bar p $yc 1 [expr {$xd + 0.14}] [expr {$xs + 0.165}] -metal [list [expr {$xs - 0.085}] [expr {$xs + 0.085}]]
        dev::island n $xd $yd -1 [list $nw] -length $length
        dev::bar n $yd -1 [expr {$xd + 0.14}] [expr {$xs + 0.165}] -metal [list [expr {$xs - 0.085}] [expr {$xs + 0.085}]]
        dev::vwire metal1 $xs [dev::barcentre p $yc 1] [dev::barcentre n $yd -1]
        dev::via1 $xs $yvdd
        dev::via1 $xs $yvss
        if {$i == 0} {
            dev::vwire metal1 $xd [expr {$yd - $nw}] [expr {$yc + $pw}]
            dev::via1 $xd $yjog
            continue
        }
        if {$i == 1} {
            dev::vwire metal1 $xd [expr {$yd - $nw}] [expr {$yc + $pw}]
            dev::via1 $xs $yjog
            dev::hwire metal2 $yjog $xs [drain_x 0]
            set name [expr {$flip > 0 ? "OUTM" : "OUTP"}]
            dev::pin $name metal1 [expr {$xd - 0.115}] 0.4 [expr {$xd + 0.115}] 0.9 [expr {$flip > 0 ? 7 : 6}]
            continue
        }
        set k [lindex $order [expr {$i - 2}]]
        set bottom [expr {$capfirst - $lowest($k) * $cappitch + $wu - 0.06}]
        dev::vwire metal1 $xd $bottom [expr {$yc + $pw}]
        set name [expr {$flip > 0 ? "TRIMP" : "TRIMN"}]\[$k\]
        set index [expr {($flip > 0 ? 8 : 13) + $bits - 1 - $k}]
        dev::pin $name metal1 [expr {$xs - 0.115}] 0.4 [expr {$xs + 0.115}] 0.9 $index
    }
    set last [source_x [expr {$bits + 1}]]
    set outer [expr {$last - $P - $E - $G - $E - $P}]
    dev::dummy p $outer $yc 1 [w trim_inv_p] -length $length
    dev::dummy n $outer $yd -1 [w trim_inv_n] -length $length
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
            dev::island n [expr {$outeredge + $E}] $edge 1 [lrepeat $units $wu] -bare all -length $length
            dev::rect locali [expr {$outeredge + $E - 0.085}] [expr {$edge + $wu}] [expr {$inner - $E + 0.085}] [expr {$edge + $wu + 0.17}]
            dev::square viali [bit_drain $k] [expr {$edge + $wu + 0.085}] 0.17
        }
        set start [lindex $edges 0 0]
        set inner [expr {[lindex $edges end 1] - $G}]
        set barright [expr {$start + 0.12}]
        set barleft [expr {$inner + $G - 0.12}]

        # Choose a gate pad clear of every strip that runs on past this row.
        # The bar is poly alone but for its pad, to keep xp light.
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
        set ybar [dev::gatebar n $edge 1 $barleft $barright $pad]
        dev::via1 $pad $ybar
        dev::hwire metal2 $ybar $pad [expr {-$trunk}]
        lappend landings $ybar

        # End the row with dummies, tied to the VSS strip and to the ring
        set ymid [expr {$edge + $wu / 2.0}]
        set innerdummy [expr {$start + $G + $E}]
        dev::dummy n $innerdummy $edge 1 $wu -bare all -length $length
        dev::rect locali [expr {$innerdummy + $P}] [expr {$ymid - 0.085}] [expr {$strip + 0.085}] [expr {$ymid + 0.085}]
        dev::square viali $strip $ymid 0.17
        set outerdummy [expr {$inner - $E - $P}]
        dev::dummy n $outerdummy $edge 1 $wu -bare all -length $length
        dev::rect locali [expr {$ringx + 0.2}] [expr {$ymid - 0.085}] $outerdummy [expr {$ymid + 0.085}]
        if {$outerdummy - $E < $ringx + 0.41 + 0.3} { error "comparator: trim row $r runs into the guard ring" }
    }
    dev::vwire metal1 $strip [expr {$ringbottom + 0.2}] $yd

    # Run the xp trunk from the reset down to the pair. Both trunks reach the
    # lower drain track, so they are alike though each lands on its own.
    set ypair [expr {$flip > 0 ? $ytrack(A) : $ytrack(B)}]
    trunk [expr {-$trunk}] [concat $landings [list $ypair $yxp [expr {$yr + $wreset / 2.0}]]]
    dev::vwire metal3 [expr {-$trunk}] $ytrack(B) $ytrack(A) 0.40
    set dev::flip 1
}

say [format "drawing the latch halves, the NMOS at L %.2f um" $lengthn]
half 1
half -1

# Draw the input pair in ABBA segments, A on xp and VIP, B on xm and VIM.
# The xp and xm tracks both span every drain column, so their loads match.
# The drain columns get metal 1 only at their via, because a full-height
# strap beside the tail columns added about 3 fF to each integration net.
say "drawing the pair, $count fingers of $wa um"
set x0 [expr {-$count / 2.0 * $P}]
set drains {}
for {set i 1} {$i < $count} {incr i 2} { lappend drains $i }
set pair [dev::island n $x0 $ya 1 [lrepeat $count $wa] -bare $drains -length $length]
set cols [dict get $pair cols]
set pattern {}
for {set s 0} {$s < $segments} {incr s} {
    lappend pattern [lindex {A B B A} [expr {$s % 4}]]
}
set reach 0.0
for {set i 1} {$i < $count} {incr i 2} {
    set device [lindex $pattern [expr {$i / $fingers}]]
    set x [lindex $cols $i]
    dev::rect viali [expr {$x - 0.085}] [expr {$ytrack($device) - 0.16}] [expr {$x + 0.085}] [expr {$ytrack($device) + 0.16}]
    dev::via1 $x $ytrack($device)
    set reach [expr {max($reach, abs($x))}]
}
dev::hwire metal2 $ytrack(A) $reach -$trunk
dev::hwire metal2 $ytrack(B) -$reach $trunk
for {set i 0} {$i <= $count} {incr i 2} {
    dev::vwire metal1 [lindex $cols $i] $yat $ytail
}
dev::hwire metal1 $ytail [lindex $cols 0] [lindex $cols end] 0.23

# Bar the pair's gates in runs of equal segments. The via on an nfet bar is
# set 30 nm off its centre, away from the diffusion, to keep its metal 1
# clear of the columns.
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
    dev::bar n $ya 1 $bx0 $bx1 -metal [list [expr {$bx0 + 0.08}] [expr {$bx1 - 0.08}]]
    set xm [expr {($bx0 + $bx1) / 2.0}]
    if {$device eq "A"} {
        dev::via1 $xm $ygate
        lappend vip $xm
    } else {
        dev::vwire metal1 $xm [dev::barcentre n $ya 1] [expr {$yvim - 0.16}]
        dev::via1 $xm $yvim
        lappend vim $xm
    }
}

# Draw the kickback cancellation capacitors, CKP on the VIP side and CKM
# mirrored on the VIM side. The VIM track steps up past the end of the VIP
# track, so that both plates meet their tracks at the same height.
say [format "drawing the kickback capacitors, %.2f x %.2f um" $capw $capl]
set stepx [expr {[lindex $vip end] + 0.45}]
if {$capouter + 0.14 > -$ringx - 0.41} {
    error "comparator: cancel_cap is too wide for the cell"
}
dev::hwire metal2 $ygate -$platevia [lindex $vip end]
dev::hwire metal2 $yvim [lindex $vip 0] $stepx
dev::vwire metal2 $stepx $yvim $ygate 0.28
dev::hwire metal2 $ygate $stepx $platevia
dev::pin VIP metal2 -0.14 [expr {$ygate - 0.14}] 0.14 [expr {$ygate + 0.14}] 3
dev::pin VIM metal2 -0.14 [expr {$yvim - 0.14}] 0.14 [expr {$yvim + 0.14}] 4

# Bring clk down on metal 4 beside the pair to each top plate
set clkx [expr {$capinner - 0.6}]
set capmid [expr {($capbottom + $captop) / 2.0}]
foreach side {1 -1} {
    set dev::flip $side
    dev::mim [expr {-$capouter}] $capbottom [expr {-$capinner}] $captop
    dev::rect metal3 [expr {-$platevia - 0.2}] [expr {$ygate - 0.2}] [expr {-$platevia + 0.2}] $capbottom
    dev::via2 [expr {-$platevia}] $ygate
    dev::vwire metal4 [expr {-$clkx}] $yclk $capmid 0.40
    dev::hwire metal4 $capmid [expr {-$clkx}] [expr {-$capinner - 0.3}] 0.40
}
set dev::flip 1
dev::hwire metal4 $yclk -$clkx $clkx 0.40

# Draw the tail row: a tail half on each side, VSS, tail, VSS, and MCKN on
# the axis, VSS, clk, VSS. They are separate islands, because a step in the
# diffusion this close to a gate breaks poly.7.
say "drawing the tail and clock rows"
set xt [expr {-$P - $apart - 2 * $P}]
foreach side {1 -1} {
    set dev::flip $side
    dev::island n $xt $ytr -1 [list $wtail $wtail] -length $length
    dev::bar n $ytr -1 [expr {$xt + 0.14}] [expr {$xt + $P + 0.14 + $length}] -metal [list [expr {$xt + $P - 0.085}] [expr {$xt + $P + 0.085}]]
    dev::via1 [expr {$xt + $P}] [expr {$ytbar + 0.03}]
    dev::vwire metal1 [expr {$xt + $P}] [expr {$ytr - $wtail}] $ytail
    foreach x [list $xt [expr {$xt + 2 * $P}]] { dev::via1 $x $ytv }
}
set dev::flip 1
dev::island n -$P $ytr -1 [list $wclockn $wclockn] -length $length
dev::bar n $ytr -1 [expr {-$P + 0.14}] [expr {$P - 0.14}] -metal {-0.085 0.085}
foreach x [list -$P $P] { dev::via1 $x $ytv }
dev::hwire metal2 $ytv $strip [expr {-$strip}]
foreach x [list $strip [expr {-$strip}]] { dev::via1 $x $ytv }

# Join the tail bars on metal 2 and take clk down to the MCKN drain
dev::hwire metal2 [expr {$ytbar + 0.03}] [expr {$xt + $P}] [expr {-$xt - $P}]
dev::via2 0 [expr {$ytbar + 0.03}]
dev::vwire metal1 0 [expr {$ytr - $wclockn}] [expr {$yclk + 0.16}]
dev::via1 0 $yclk

# Draw MCBP and MCBN between the latch halves: VDD or VSS, clkb, VDD or VSS
# under one CLKC bar, with the gate links on both sides
dev::island n -$P $yd -1 [list $wclockn $wclockn] -length $length
dev::island p -$P $yc 1 [list $wclockp $wclockp] -length $length
set links [list [expr {-$P - 0.085}] [expr {-$P + 0.085}] [expr {$P - 0.085}] [expr {$P + 0.085}]]
dev::bar n $yd -1 [expr {-$P - 0.165}] [expr {$P + 0.165}] -metal $links
dev::bar p $yc 1 [expr {-$P - 0.165}] [expr {$P + 0.165}] -metal $links
foreach x [list -$P $P] {
    dev::vwire metal1 $x [dev::barcentre p $yc 1] [dev::barcentre n $yd -1]
    dev::via1 $x $yvss
    dev::via1 $x $yvdd
}
dev::pin CLKC metal1 [expr {-$P - 0.115}] 0.45 [expr {-$P + 0.115}] 0.8 5

# Run clkb down the axis from the MCKP bar to the MCKN bar
dev::vwire metal1 0 $ytbar $yrbar

# Draw MCKP on the axis of the reset row: VDD, clk, VDD under one clkb bar
dev::island p -$P $yr 1 [list $wclockp $wclockp] -length $length
dev::bar p $yr 1 [expr {-$P + 0.14}] [expr {$P - 0.14}] -metal {-0.085 0.085}
foreach x [list -$P $P] {
    dev::vwire metal1 $x [expr {$yr + $wclockp}] [expr {$ytap + 0.2}]
}
set yk [expr {$yr + $wclockp / 2.0}]
dev::via1 0 $yk
dev::via2 0 $yk
dev::hwire metal2 $yrbar $xr [expr {-$xr}]
dev::via2 0 $yrbar

# Run clk down the axis to the tail row, and on to metal 4 for the capacitors
dev::vwire metal3 0 $yclk $yk 0.40
dev::via2 0 $yclk
dev::via3 0 $yclk

# Cross-couple the latch between the PMOS and NMOS rows
dev::hwire metal2 $ylp [source_x 0] [expr {-$xo}]
dev::hwire metal2 $ylm $xo [expr {-[source_x 0]}]
foreach x [list $xl [expr {-$xo}] [source_x 0]] { dev::via1 $x $ylp }
foreach x [list [expr {-$xl}] $xo [expr {-[source_x 0]}]] { dev::via1 $x $ylm }

# Run the supply tracks to the well taps and the guard ring
dev::hwire metal2 $yvdd [expr {$ntapx + 0.205}] [expr {-$ntapx - 0.205}]
dev::hwire metal2 $yvss [expr {$ringx + 0.205}] [expr {-$ringx - 0.205}]
foreach x [list [expr {$ntapx + 0.205}] [expr {-$ntapx - 0.205}]] { dev::via1 $x $yvdd }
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
