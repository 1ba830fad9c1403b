# Switch roles and their power

namespace eval valdra::size {
    # Switch toggles a conversion, each an on and an off, by role: C1 to C8
    # take a reference or VMID on two plates, RS[5:0] joins six pairs on two
    # plates, and one of SAD or SAC of C1 to C7 connects seven units on two
    # plates. C0 is sampled by the sampler, and its own switches stay open
    # or strapped.
    variable toggles {reference 16 sharing 12 rail 14}

    # Switches that hang on one plate of a unit
    variable plate_switches 4

    # Inverter of every switch, the smallest gate
    variable inverter {wn 0.42 wp 0.84 l 0.15}
}

proc valdra::size::compare_candidates {one other} {
    foreach key {gate_ff wn l} {
        set one_value [dict get $one $key]
        set other_value [dict get $other $key]
        if {abs($one_value - $other_value) > 1e-9} {
            return [expr {$one_value < $other_value ? -1 : 1}]
        }
    }
    return 0
}

# Largest on-resistance of a candidate over a voltage band at a corner
proc valdra::size::peak {curve low high} {
    set worst 0
    set where ""
    foreach volts [dict get $curve volts] kohm [dict get $curve kohm] {
        if {$volts < $low - 1e-9 || $volts > $high + 1e-9} {
            continue
        }
        if {![string is double -strict $kohm]} {
            fail "process: on-resistance $kohm at $volts V is not a number"
        }
        if {$kohm > $worst} {
            set worst $kohm
            set where $volts
        }
    }
    if {$where eq ""} {
        fail "process: no on-resistance between $low and $high V"
    }
    list $worst $where
}


# Gate capacitance of an on switch device: channel over the oxide and the
# overlap at both ends
proc valdra::size::gate_ff {capacitance kind width length} {
    set cox [number $capacitance [list $kind cox_ff_um2] process]
    set overlap [number $capacitance [list $kind overlap_ff_um] process]
    expr {$cox * $width * $length + $overlap * $width}
}

# Gate and inverter of every switch charged once for each toggle of its role
proc valdra::size::switch_energy {capacitance switch supply period} {
    variable toggles
    variable inverter
    lassign [list [dict get $inverter wn] [dict get $inverter wp] [dict get $inverter l]] wn wp length
    set inverter_ff [expr {[gate_ff $capacitance nfet $wn $length] + [gate_ff $capacitance pfet $wp $length] + \
        [number $capacitance {nfet junction_ff_um} process] * $wn + \
        [number $capacitance {pfet junction_ff_um} process] * $wp}]
    set gate [expr {[gate_ff $capacitance nfet [dict get $switch wn] [dict get $switch l]] + \
        [gate_ff $capacitance pfet [dict get $switch wp] [dict get $switch l]]}]
    set roles {}
    set total 0
    dict for {role count} $toggles {
        set load [expr {$gate + $inverter_ff}]
        set energy [expr {$count * $load * 1e-15 * $supply * $supply}]
        set power [expr {1e6 * $energy / $period}]
        dict set roles $role [dict create toggles $count load_ff $load energy_pj [expr {1e12 * $energy}] power_uw $power]
        set total [expr {$total + $power}]
    }
    dict create roles $roles total_uw $total inverter_ff $inverter_ff
}

# Charge that the references deliver to C1 and C2 each conversion
proc valdra::size::reference_power {unit vref vmid period} {
    expr {1e6 * 2 * 1e-15 * $unit * $vref * ($vmid + $vref / 2.0) / $period}
}
