# Drawing procedures for sky130 analog cells

namespace eval dev {
    # x is mirrored about 0 while flip is -1
    variable flip 1

    # Column centre to diffusion end, and the space between islands
    variable end 0.125
    variable gap 0.32

    # Distance from a diffusion edge to the start of a gate bar, by type
    variable barstart {n 0.14 p 0.185}
}

# Round to the 5 nm grid
proc dev::snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

# Give the gate pitch with one diffusion contact between gates
proc dev::pitch {length} {
    expr {$length + 0.28}
}

# Set the box, mirrored about x = 0 while flip is -1
proc dev::setbox {x0 y0 x1 y1} {
    variable flip
    if {$flip < 0} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
}

proc dev::rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# Draw wires from their centre line and width
proc dev::hwire {layer y x0 x1 {width 0.28}} {
    set half [expr {$width / 2.0}]
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    rect $layer [expr {$x0 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]
}

proc dev::vwire {layer x y0 y1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Draw a square about its centre
proc dev::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw via 1 with its metal 1 reaching past it up and down and its metal 2
# left and right, so that vias on neighbouring columns or tracks keep their
# spacing
proc dev::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# Draw via 2 with its metal 2 reaching past it left and right
proc dev::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square metal3 $x $y 0.40
    square via2 $x $y 0.28
}

# Draw via 3 with its metal 3 and metal 4 reaching past it on every side
proc dev::via3 {x y} {
    square metal3 $x $y 0.40
    square metal4 $x $y 0.40
    square via3 $x $y 0.32
}

# Draw a MIM capacitor from its capm box: the metal 3 bottom plate around it,
# and the top plate contact with its metal 4. The contact is inset by the
# 0.08 um of capm.4, which also gives the kit deck's 0.14 um around each cut.
proc dev::mim {x0 y0 x1 y1} {
    rect metal3 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    rect mimcap $x0 $y0 $x1 $y1
    rect metal4 [expr {$x0 + 0.02}] [expr {$y0 + 0.02}] [expr {$x1 - 0.02}] [expr {$y1 - 0.02}]
    rect mimcapcontact [expr {$x0 + 0.08}] [expr {$y0 + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
}

# Label a port on metal, with its place in the port order
proc dev::pin {text layer x0 y0 x1 y1 index} {
    setbox $x0 $y0 $x1 $y1
    label $text center $layer
    port make $index
}

# Draw one diffusion island of fingers side by side
#   type      n or p
#   x0        centre of the first source or drain column
#   edge, dir diffusion grows up (+1) or down (-1) from edge, so gate bars
#             lie on the other side of edge
#   widths    width of each finger
#   -length   gate length
#   -bare     columns that get no mcon and metal 1
#   -reach    poly reach past edge towards the bars (default: a bar's start)
# Returns a dict: cols (column centres), heights (diffusion at each column),
# fingers (left and right edge of each gate).
proc dev::island {type x0 edge dir widths args} {
    variable end
    variable barstart
    array set option [list -length 0.15 -bare {} -reach [dict get $barstart $type]]
    array set option $args
    set length $option(-length)
    set step [pitch $length]
    set count [llength $widths]
    set diffusion [dict get {n ndiffusion p pdiffusion} $type]
    set contact [dict get {n ndcontact p pdcontact} $type]

    # Paint the diffusion finger by finger, then the two ends
    set cols {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend cols [expr {$x0 + $i * $step}]
    }
    for {set i 0} {$i < $count} {incr i} {
        set w [lindex $widths $i]
        rect $diffusion [lindex $cols $i] $edge [lindex $cols $i+1] [expr {$edge + $dir * $w}]
    }
    rect $diffusion [expr {$x0 - $end}] $edge $x0 [expr {$edge + $dir * [lindex $widths 0]}]
    set last [lindex $cols end]
    rect $diffusion $last $edge [expr {$last + $end}] [expr {$edge + $dir * [lindex $widths end]}]

    # Paint the gates from the bar side to the far end cap
    set fingers {}
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {[lindex $cols $i] + 0.14}]
        set right [expr {$left + $length}]
        set w [lindex $widths $i]
        rect poly $left [expr {$edge - $dir * $option(-reach)}] $right [expr {$edge + $dir * ($w + 0.13)}]
        lappend fingers [list $left $right]
    }

    # Contact each column, with metal 1 unless it is bare
    set heights {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [lindex $cols $i]
        set neighbours [lrange $widths [expr {max($i - 1, 0)}] [expr {min($i, $count - 1)}]]
        set h [tcl::mathfunc::min {*}$neighbours]
        lappend heights $h
        rect $contact [expr {$x - 0.085}] [expr {$edge + $dir * 0.06}] [expr {$x + 0.085}] [expr {$edge + $dir * ($h - 0.06)}]
        rect locali [expr {$x - 0.085}] [expr {$edge - $dir * 0.02}] [expr {$x + 0.085}] [expr {$edge + $dir * ($h + 0.02)}]
        if {$option(-bare) eq "all" || $i in $option(-bare)} continue
        rect viali [expr {$x - 0.085}] [expr {$edge + $dir * 0.06}] [expr {$x + 0.085}] [expr {$edge + $dir * ($h - 0.06)}]
        rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] [expr {$edge + $dir * $h}]
    }
    return [dict create cols $cols heights $heights fingers $fingers]
}

# Draw a gate bar from x0 to x1 on the bar side of edge: poly, contacts and
# local interconnect, with mcon and metal 1 over each range in -metal.
# Returns the bar's centre line.
proc dev::bar {type edge dir x0 x1 args} {
    variable barstart
    array set option {-metal {}}
    array set option $args
    set start [dict get $barstart $type]
    rect poly $x0 [expr {$edge - $dir * $start}] $x1 [expr {$edge - $dir * ($start + 0.27)}]
    set y0 [expr {$edge - $dir * ($start + 0.05)}]
    set y1 [expr {$edge - $dir * ($start + 0.22)}]
    rect pc [expr {$x0 + 0.08}] $y0 [expr {$x1 - 0.08}] $y1
    rect locali $x0 $y0 $x1 $y1
    foreach {m0 m1} $option(-metal) {
        rect viali $m0 $y0 $m1 $y1
        rect metal1 [expr {$m0 - 0.06}] [expr {$y0 + $dir * 0.03}] [expr {$m1 + 0.06}] [expr {$y1 - $dir * 0.03}]
    }
    return [barcentre $type $edge $dir]
}

# Find the centre line of a gate bar
proc dev::barcentre {type edge dir} {
    variable barstart
    expr {$edge - $dir * ([dict get $barstart $type] + 0.135)}
}

# Draw a single-finger dummy whose gate, source and drain are joined in
# local interconnect. Its columns get metal 1 unless -bare says otherwise.
proc dev::dummy {type x0 edge dir width args} {
    array set option {-length 0.15 -bare {}}
    array set option $args
    set island [island $type $x0 $edge $dir [list $width] -length $option(-length) -bare $option(-bare)]
    lassign [dict get $island cols] c0 c1
    bar $type $edge $dir [expr {$c0 - 0.085}] [expr {$c1 + 0.085}]
    variable barstart
    set start [dict get $barstart $type]
    foreach x [list $c0 $c1] {
        rect locali [expr {$x - 0.085}] $edge [expr {$x + 0.085}] [expr {$edge - $dir * ($start + 0.1)}]
    }
    return $island
}

# Draw a substrate or well tap strip with contacts, local interconnect and
# metal 1. -cut shortens the contact row at both ends, so that strips can
# overlap at corners without their contacts merging.
proc dev::tap {type x0 y0 x1 y1 args} {
    array set option {-cut 0}
    array set option $args
    set diffusion [dict get {n nsubstratendiff p psubstratepdiff} $type]
    set contact [dict get {n nsubstratencontact p psubstratepcontact} $type]
    rect $diffusion $x0 $y0 $x1 $y1
    set cx0 [expr {$x0 + 0.12}]
    set cy0 [expr {$y0 + 0.12}]
    set cx1 [expr {$x1 - 0.12}]
    set cy1 [expr {$y1 - 0.12}]
    if {$x1 - $x0 > $y1 - $y0} {
        set cx0 [expr {$cx0 + $option(-cut)}]
        set cx1 [expr {$cx1 - $option(-cut)}]
    } else {
        set cy0 [expr {$cy0 + $option(-cut)}]
        set cy1 [expr {$cy1 - $option(-cut)}]
    }
    rect $contact $cx0 $cy0 $cx1 $cy1
    rect locali [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] [expr {$x1 - 0.04}] [expr {$y1 - 0.04}]
    rect viali $cx0 $cy0 $cx1 $cy1
    rect metal1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
}

# Draw a closed tap ring inside the given box, with strips of the given width
proc dev::ring {type x0 y0 x1 y1 width} {
    tap $type $x0 $y0 $x1 [expr {$y0 + $width}]
    tap $type $x0 [expr {$y1 - $width}] $x1 $y1
    set inner [expr {$width + 0.17}]
    tap $type $x0 $y0 [expr {$x0 + $width}] $y1 -cut $inner
    tap $type [expr {$x1 - $width}] $y0 $x1 $y1 -cut $inner
}

# Draw a poly gate bar from x0 to x1 with one contact, centred on x. It
# leaves out the bar's local interconnect, whose fringe would load the gate.
proc dev::gatebar {type edge dir x0 x1 x} {
    variable barstart
    set start [dict get $barstart $type]
    rect poly $x0 [expr {$edge - $dir * $start}] $x1 [expr {$edge - $dir * ($start + 0.27)}]
    set y0 [expr {$edge - $dir * ($start + 0.05)}]
    set y1 [expr {$edge - $dir * ($start + 0.22)}]
    rect pc [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect locali [expr {$x - 0.165}] $y0 [expr {$x + 0.165}] $y1
    rect viali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect metal1 [expr {$x - 0.145}] [expr {$y0 + $dir * 0.03}] [expr {$x + 0.145}] [expr {$y1 - $dir * 0.03}]
    return [barcentre $type $edge $dir]
}
