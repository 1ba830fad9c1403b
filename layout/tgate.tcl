# Transmission gate layout

set started [::tcl::clock::milliseconds]
source design/sizes.tcl
source layout/devices.tcl

proc say {text} { puts "tgate: $text"; flush stdout }

# Read one device of the DAC from the sizes, each key a number of at least
# the kit's minimum
proc dac_device {path keys minimums} {
    global sizes
    if {![dict exists $sizes dac] || [catch {dict exists [dict get $sizes dac] {*}$path} found]} {
        error "tgate: design/sizes.tcl has no readable dac"
    }
    if {!$found} {
        error "tgate: design/sizes.tcl has no dac [join $path { }]"
    }
    set device [dict get $sizes dac {*}$path]
    if {![string is list $device] || [llength $device] % 2} {
        error "tgate: dac [join $path { }] is not a dict: $device"
    }
    foreach key $keys minimum $minimums {
        if {![dict exists $device $key]} {
            error "tgate: dac [join $path { }] has no $key"
        }
        set value [dict get $device $key]
        if {![string is double -strict $value] || $value < $minimum} {
            error "tgate: dac [join $path { }] has $key $value, not a number of at least $minimum um"
        }
        dict set checked $key $value
    }
    return $checked
}

# Check the switch roles, which all share this one cell
set roles {reference sharing rail}
set switch [dac_device {switches reference} {wn wp l} {0.42 0.42 0.15}]
foreach role [lrange $roles 1 end] {
    set other [dac_device [list switches $role] {wn wp l} {0.42 0.42 0.15}]
    dict for {key value} $switch {
        if {[dict get $other $key] != $value} {
            error "tgate: switch role $role is {$other} but reference is {$switch}, and the DAC unit\
                draws one tgate cell for every switch, so every role needs the same size"
        }
    }
}
set inverter [dac_device inverter {wn wp l} {0.42 0.42 0.15}]

set swn [dict get $switch wn]
set swp [dict get $switch wp]
set swl [dict get $switch l]
set invn [dict get $inverter wn]
set invp [dict get $inverter wp]
set invl [dict get $inverter l]

# Set the columns: the inverter's source (VDD and VSS, with EN between the
# rows) and drain (enb), then the switch's A and B
set E $dev::end
set xs 0.0
set xd [dev::pitch $invl]
set xa [expr {$xd + 2 * $E + $dev::gap}]
set xb [expr {$xa + [dev::pitch $swl]}]
set left [expr {$xs - $E - 0.2}]
set right [expr {$xb + $E + 0.2}]

# Set the rows from the VSS rail at y = 0. The 1.2 um between the rows
# holds the EN bar over the nfets and the enb bar under the switch pfet.
set rail 0.48
set yn [expr {$rail + 0.3 + max($swn, $invn)}]
set yp [expr {$yn + 1.2}]
set ytap [expr {$yp + max($swp, $invp) + 0.3}]
set top [expr {$ytap + $rail}]
set welltop [expr {$top + 0.18}]

drc off
cellname rename (UNNAMED) tgate
load tgate

# Draw the rails full width, so that abutted cells join. The n tap stops
# short of the sides, which the well must overlap by 0.18 um.
say "drawing the rails"
foreach {type y0 inset} [list p 0.0 0.0 n $ytap 0.18] {
    set y1 [expr {$y0 + $rail}]
    dev::tap $type [expr {$left + $inset}] $y0 [expr {$right - $inset}] $y1
    dev::rect locali $left [expr {$y0 + 0.04}] $right [expr {$y1 - 0.04}]
    dev::rect metal1 $left $y0 $right $y1
}
dev::rect nwell $left [expr {$yp - 0.5}] $right $welltop

# Draw the inverter, one gate from the nfet to the pfet
say [format "drawing the inverter, %.2f/%.2f um at L %.2f um" $invn $invp $invl]
dev::island n $xs $yn -1 [list $invn] -length $invl -reach [expr {$yp - $yn - 0.185}]
dev::island p $xs $yp 1 [list $invp] -length $invl
dev::vwire metal1 $xs [expr {$rail - 0.06}] [expr {$yn - $invn}]
dev::vwire metal1 $xs [expr {$yp + $invp}] [expr {$ytap + 0.06}]
dev::vwire metal1 $xd $yn $yp

# Draw the switch pair on columns A and B
say [format "drawing the switch, %.2f/%.2f um at L %.2f um" $swn $swp $swl]
dev::island n $xa $yn -1 [list $swn] -length $swl
dev::island p $xa $yp 1 [list $swp] -length $swl
foreach x [list $xa $xb] {
    dev::vwire metal1 $x $yn $yp
}

# Bar EN across the inverter gate and the switch nfet, with its pad on the
# source column between the rows
set gate0 [expr {$xa + 0.14 - 0.04}]
set gate1 [expr {$xa + 0.14 + $swl + 0.04}]
set ybar [dev::bar n $yn -1 [expr {$xs - 0.165}] $gate1 -metal [list [expr {$xs - 0.085}] [expr {$xs + 0.085}]]]
dev::rect metal1 [expr {$xs - 0.145}] [expr {$ybar - 0.055}] [expr {$xs + 0.145}] [expr {$yn + 0.85}]

# Bar enb over the switch pfet, joined to the inverter drain in local
# interconnect under column A. A short gate's bar is widened towards
# column A, because its poly contact needs 0.33 um of bar.
set gate0 [expr {min($gate0, $gate1 - 0.33)}]
set ybarp [dev::bar p $yp 1 $gate0 $gate1]
dev::rect locali [expr {$xd - 0.085}] [expr {$ybarp - 0.085}] $gate0 [expr {$ybarp + 0.085}]
dev::rect locali [expr {$xd - 0.085}] [expr {$ybarp - 0.085}] [expr {$xd + 0.085}] $yp

# Label the ports. B sits higher than A, so that the via pads of a short
# gate's columns keep the metal 2 spacing.
set ypin [expr {$yn + 0.6}]
set ypinb [expr {$ypin + 0.45}]
dev::pin VDD metal1 $left [expr {$ytap + 0.06}] $right [expr {$top - 0.06}] 1
dev::pin VSS metal1 $left 0.06 $right [expr {$rail - 0.06}] 2
dev::pin A metal1 [expr {$xa - 0.115}] [expr {$ypin - 0.2}] [expr {$xa + 0.115}] [expr {$ypin + 0.2}] 3
dev::pin B metal1 [expr {$xb - 0.115}] [expr {$ypinb - 0.2}] [expr {$xb + 0.115}] [expr {$ypinb + 0.2}] 4
dev::pin EN metal1 [expr {$xs - 0.145}] [expr {$ypin - 0.2}] [expr {$xs + 0.145}] [expr {$ypin + 0.2}] 5

# Pass the outline and pins on to the DAC unit
set tgate [dict create left $left right $right bottom 0.0 top $top welltop $welltop \
    rail $rail wellbottom [expr {$yp - 0.5}] \
    pins [dict create A [list $xa $ypin] B [list $xb $ypinb] EN [list $xs $ypin]]]
set width [expr {$right - $left}]
say [format "cell is %.2f x %.2f um, %.1f um2" $width $welltop [expr {$width * $welltop}]]

if {[info exists tgate_in_unit]} return

# Save the cell and write its GDS
file mkdir build/layout
cd build/layout
save tgate
gds write tgate.gds
say [format "wrote build/layout/tgate.gds in %.1f s" [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]]
quit -noprompt
