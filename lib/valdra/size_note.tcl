# Sizes and sizing note writers

proc valdra::size::header {sources} {
    return "Written by tclsh bin/valdra size from the design targets, the characterised process and the specification's limits. Do not edit."
}

proc valdra::size::sizes_text {result sources} {
    set design [dict get $result design]
    set switch [dict get $design candidate]
    set text "# [header $sources]\n\n"
    append text "# Widths and lengths are in um, the unit in fF and Vref in V. A pair width is the total of one side.\n"
    append text "set sizes {\n    comparator {\n"
    dict for {role size} [dict get $result comparator_roles] {
        append text [format "        %-10s {%s}\n" $role $size]
    }
    append text [format "        %-10s %d\n" trim_bits [dict get $result comparator trim bits]]
    append text "    }\n    dac {\n"
    append text [format "        unit_cap_ff %g\n" [dict get $design unit]]
    set half [dict get $result half]
    append text [format "        unit_half   {w %g l %g}\n" [dict get $half w] [dict get $half l]]
    append text [format "        vref        %g\n" [dict get $design vref]]
    lassign [extreme $design cg1 greatest] rail_ground
    append text [format "        rail_ground_ff %.1f\n" $rail_ground]
    variable inverter
    append text "        inverter    {$inverter}\n"
    append text "        switches {\n"
    foreach role {reference sharing rail} {
        append text [format "            %-9s {wn %g wp %g l %g fits %d}\n" $role \
            [dict get $switch wn] [dict get $switch wp] [dict get $switch l] [dict get $design fits]]
    }
    append text "        }\n    }\n"
    set sampler [dict get $design sampler]
    set cap [dict get $result boost_cap]
    append text "    sampler {\n"
    append text [format "        switch    {w %g l %g}\n" [dict get $sampler width] [dict get $sampler l]]
    append text [format "        boost_cap {w %g l %g}\n" [dict get $cap w] [dict get $cap l]]
    append text "        devices {\n"
    dict for {role size} [dict get $result sampler_devices] {
        append text [format "            %-11s %s\n" $role [expr {[llength $size] > 1 ? "{$size}" : $size}]]
    }
    append text "        }\n    }\n}\n"
    return $text
}

proc valdra::size::fmt {value {digits 3}} {
    if {$value eq ""} {
        return ""
    }
    format %.${digits}g $value
}

proc valdra::size::size_name {size} {
    return "[fmt [dict get $size wn]]/[fmt [dict get $size wp]] um at L [fmt [dict get $size l]] um"
}

# The least or greatest figure over the locked corners, and where
proc valdra::size::extreme {design key sense} {
    set found ""
    foreach corner {tt_27 ss_125 ff_m40} {
        set value [dict get $design figures $corner $key]
        if {$found eq "" || ($sense eq "least" ? $value < $found : $value > $found)} {
            set found $value
            set where $corner
        }
    }
    list $found $where
}

# The sky130 case beside the thesis's: the kT/C minimum by the thesis's
# rule with the corner's LSB and temperature, and by the SNDR row
proc valdra::size::thesis_comparison {result} {
    set context [dict get $result context]
    set design [dict get $result design]
    set bits [dict get $context bits]
    set rows {}
    foreach corner [dict get $context locked] {
        set lsb [dict get $design figures $corner lsb]
        set kelvin [kelvin [dict get $context corners $corner temp]]
        lappend rows [dict create corner $corner kelvin $kelvin lsb_mv [expr {1e3 * $lsb}] \
            rule_ff [expr {1e15 * [valdra::prs::ktc_minimum $bits $lsb $kelvin]}] \
            sndr_ff [dict get $design noise_minimum $corner]]
    }
    return $rows
}

proc valdra::size::summary_text {result} {
    set thesis [dict get $result thesis]
    set design [dict get $result design]
    set context [dict get $result context]
    set deciding [dict get $result deciding]
    set bits [dict get $context bits]
    set lines {}
    lappend lines "thesis case: kT/C minimum [format %.1f [dict get $thesis minimum_ff]] fF (quoted [dict get $thesis quoted_ff] fF), f([dict get $thesis bits]) = [format %.3f [dict get $thesis f]], g = [format %.2f [dict get $thesis g]], choice [dict get $thesis choice_ff] fF"
    foreach row [thesis_comparison $result] {
        lappend lines [format "sky130 at %g V, %s: kT/C minimum %.1f fF by the thesis's rule at an LSB of %.3f mV and %.0f K, %.1f fF by the SNDR row with the comparator's budget, against the thesis's %g fF" \
            [dict get $context supply] [dict get $row corner] [dict get $row rule_ff] [dict get $row lsb_mv] \
            [dict get $row kelvin] [dict get $row sndr_ff] [dict get $thesis quoted_ff]]
    }
    lappend lines "sky130 unit [fmt [dict get $design unit]] fF against the thesis's [fmt [dict get $thesis choice_ff]] fF, set by the next smaller unit's miss: [dict get $deciding unit]"
    lappend lines "window [fmt [dict get $context window low]] to [fmt [dict get $context window high]] V, Vref [fmt [dict get $design vref]] V, code step [format %.4f [expr {1e3 * [dict get $design code_step]}]] mV"
    lassign [extreme $design full_scale least] full_scale where
    lassign [extreme $design lsb least] lsb lsb_where
    lassign [extreme $design k1 greatest] k1 k1_where
    lassign [extreme $design k$bits greatest] kb kb_where
    lappend lines "unit [fmt [dict get $design unit]] fF, k1 [format %.3f $k1] and k$bits [format %.3f $kb] at worst, full scale +/-[format %.4f $full_scale] V at $where, LSB [format %.4f [expr {1e3 * $lsb}]] mV"
    lassign [railcap_fit_error [dict get $context railcap]] fit_error fit_where
    lappend lines "railcap split against the [fmt [dict get $context railcap check unit_ff]] fF unit: [format %+.1f $fit_error] % at worst ($fit_where)"
    set sampler [dict get $design sampler]
    lappend lines [format "sampler: switch %g/%g um, boost %g V, gate node %.2f fF, boost capacitor %.2f fF, %.3f uW" \
        [dict get $sampler width] [dict get $sampler l] [dict get $sampler boost] [dict get $sampler node_ff] \
        [dict get $sampler cap_ff] [dict get $design power sampler power_uw]]
    foreach corner [dict get $context locked] {
        lassign [dict get $sampler peaks $corner] kohm volts
        lappend lines [format "sampler passes %g to %g V, peak %.3f kOhm at %g V at %s" \
            [dict get $context window low] [dict get $context window high] $kohm $volts $corner]
    }
    dict for {role size} [dict get $design roles] {
        lappend lines "role $role: own least switch [size_name $size]"
    }
    lappend lines "switch drawn in every role [size_name [dict get $design candidate]], [format %.3f [dict get $design power total_uw]] uW with the sampler"
    foreach corner [concat [dict get $context locked] [dict get $context crossings]] {
        lassign [dict get $design peaks $corner] kohm volts
        lappend lines "every role passes [fmt [dict get $context window low]] to [fmt [dict get $context window high]] V, peak [format %.2f $kohm] kOhm at [fmt $volts 4] V at $corner"
    }
    dict for {name text} $deciding {
        lappend lines "$name decided by: $text"
    }
    foreach bound [dict get $design bounds] {
        lappend lines [format "bound %-10s %s figure %.4g limit %.4g at %s" [dict get $bound name] \
            [expr {[dict get $bound met] ? "met   " : "missed"}] [dict get $bound figure] [dict get $bound limit] [dict get $bound where]]
    }
    if {![dict get $design fits]} {
        lappend lines "no design fits every bound; the nearest is written with fits 0"
    }
    set comparator [dict get $result comparator]
    lappend lines "comparator offset: predicted [format %.2f [dict get $comparator predicted_mv]] mV, measured [dict get $comparator measured_mv] mV ([format %+.0f [dict get $comparator error_pct]] %), [format %.3f [dict get $comparator dnl_per_mv]] LSB of DNL a mV, trim [dict get $comparator trim bits] bits"
    join $lines \n
}

proc valdra::size::bound_title {name} {
    dict get {window "Node window" full_scale "Full scale" track "Track" boost "Sampler boost" stress "Sampler stress"
        reference "Reference settling" sharing "Sharing settling" rail "Rail settling" leakage "Leakage"
        beta "Switch parasitic ratio" noise "Noise" power "Switch power"} $name
}

proc valdra::size::doc_text {result sources} {
    set context [dict get $result context]
    set design [dict get $result design]
    set thesis [dict get $result thesis]
    set comparator [dict get $result comparator]
    set trim [dict get $comparator trim]
    set bits [dict get $context bits]
    set railcap [dict get $context railcap]
    set switch [dict get $design candidate]
    set code_step_mv [expr {1e3 * [dict get $design code_step]}]

    set text "<!-- [header $sources] -->\n\n"
    append text "# Sizing\n\n"
    append text "This note is written by `tclsh bin/valdra size` from the process constants that `tclsh bin/valdra characterise` measures with ngspice on the kit's models, so every figure below comes from that run. Equation and section numbers are those of \"Passive Reference-Sharing SAR ADC for Ultra Low Power Applications\" (Jara Toro, 2016).\n\n"

    append text "## Result\n\n"
    lassign [extreme $design full_scale least] full_scale fs_where
    lassign [extreme $design lsb least] lsb lsb_where
    lassign [extreme $design k1 greatest] k1 k1_where
    lassign [extreme $design k$bits greatest] kb kb_where
    append text "| Quantity | Value | Set by |\n|---|---|---|\n"
    append text "| Node window | [fmt [dict get $context window low]] to [fmt [dict get $context window high]] V | the converter's targets |\n"
    append text "| Vref | [fmt [dict get $design vref]] V (VREFP [fmt [expr {[dict get $context vmid] + [dict get $design vref] / 2.0}] 4] V, VREFN [fmt [expr {[dict get $context vmid] - [dict get $design vref] / 2.0}] 4] V) | the largest that keeps both levels and the input inside the window |\n"
    append text "| Code step | [format %.4f $code_step_mv] mV | Vref/64 |\n"
    append text "| Unit capacitor | [fmt [dict get $design unit]] fF, two MIM halves of [fmt [dict get $result half w]] um square | [dict get $result deciding unit] |\n"
    append text "| k1, k$bits | [format %.3f $k1] at $k1_where, [format %.3f $kb] at $kb_where | the rails' capacitance to ground over 2 Cunit |\n"
    append text "| Full scale | +/-[format %.4f $full_scale] V at $fs_where | 2 Vref/(1 + k1) |\n"
    append text "| LSB | [format %.4f [expr {1e3 * $lsb}]] mV at $lsb_where | the full scale's span over 2^$bits |\n"
    set sampler [dict get $design sampler]
    set deciding [dict get $result deciding]
    append text "| Sampler | switch [fmt [dict get $sampler width]]/[fmt [dict get $sampler l]] um, boost [fmt [dict get $sampler boost]] V, boost capacitor [format %.2f [dict get $sampler cap_ff]] fF ([fmt [dict get $result boost_cap w]] um square) | the least boost whose track meets its bound with the margin, then the least width; the next lower boost: [dict get $deciding boost] |\n"
    dict for {role size} [dict get $design roles] {
        append text "| Switch, $role | [size_name $size] by its own bounds | [dict get $deciding $role] |\n"
    }
    append text "| Switch, drawn | [size_name $switch] in every role | the largest of the roles' own sizes, because the DAC unit has one `tgate` cell |\n\n"
    if {[dict get $design fits]} {
        append text "The design meets every bound below at the three locked corners.\n\n"
    } else {
        append text "No design of the grid meets every bound. The one written to the sizes, with fits 0, misses its bounds by the least fraction of their limits, and these bounds are not met:\n\n"
        foreach misfit [dict get $result misfits] {
            append text "- [string toupper [string index $misfit 0]][string range $misfit 1 end].\n"
        }
        append text "\n"
    }

    append text "## Bounds\n\n"
    append text "Every bound is taken at the three locked corners (tt 27 C, ss 125 C, ff -40 C), the leakage at ss 125 C and ff 125 C. The table gives the worst corner of each.\n\n"
    append text "| Bound | Rule | Figure | Limit | Where | Met |\n|---|---|---|---|---|---|\n"
    set margin [fmt [dict get $context budgets track_margin]]
    set rules [dict create \
        window "VREFP, VREFN and the input at full scale inside the node window (distance outside, V)" \
        full_scale "2 Vref/(1 + k1) against the full_scale row (V)" \
        track "Rs (Cg + 2 C0) (ns) through the sampler, to 0.05 LSB of the input from a full-scale step in the 24.4 ns track, over a margin of $margin" \
        boost "the sampler's boost at the window's top (V), the least gate-to-input voltage, against the floor of the targets" \
        stress "the sampler's boost at the window's bottom (V), the largest gate-to-channel voltage of its switch, against the kit's device range" \
        reference "2 R C0 (ns) to 0.1 code step from Vref in the 24.4 ns that SAMPLE is high" \
        sharing "R C0 (ns) to 0.1 code step from Vref in the 25.7 ns of RS" \
        rail "2 R C0 (ns) to 0.1 LSB of the input at step 2, e (2 + k2)/(Vref/64), in the rails' 27.7 ns" \
        leakage "an open switch or the open sampler at the window's edges (pA) against 0.1 code step of droop over a conversion, four switches a plate" \
        beta "the worst DNL (LSB) that the rail switch's gate gives, with alpha from the rails' capacitance to ground at every step (equation 2.16)" \
        noise "the least unit (fF) for the SNDR row with kT/C and the comparator's budget" \
        power "every switch with its inverter, and the sampler (uW), against the 3 uW share"]
    foreach bound [dict get $design bounds] {
        set name [dict get $bound name]
        append text "| [bound_title $name] | [dict get $rules $name] | [format %.4g [dict get $bound figure]] | [format %.4g [dict get $bound limit]] | [dict get $bound where] | [expr {[dict get $bound met] ? "yes" : "no"}] |\n"
    }

    append text "\n## Rails and full scale\n\n"
    append text "C0's plates are strapped to the rails, so the rails' capacitance to ground Cg is sampled with C0 and the full scale shrinks to +/-2 Vref/(1 + k1), with k = Cg/(2 Cunit) at the step. Cg at step i holds i connected units, the other [expr {$bits + 1}] - i open, the comparator's [fmt [dict get $railcap comparator_ff]] fF and [fmt [dict get $railcap outside_ff]] fF of wiring outside the units, and the open sampler's junction and gate overlap ([format %.2f [sampler_rail_ff $context [dict get $sampler width]]] fF), on the larger rail.\n\n"
    append text "A unit's share comes from the `railcap` bench on the extracted unit of [fmt [dict get $railcap unit_ff]] fF with [fmt [dict get $railcap wn]] um nfets, split at tt 27 C into the switches' devices, the rail wiring and the plates. The devices' share is scaled with the switch width, the plates' wiring with the unit's side and the MIM plate with its area, and each corner and rail keeps the ratio of its own bench figure. The VSS plane under the rails adds its measured increment to every unit. The split reproduces the extracted figures of that unit. Against the extracted [fmt [dict get $railcap check unit_ff]] fF unit with [fmt [dict get $railcap check wn]] um nfets at L = 0.15 um, at the three locked corners on both rails, open and connected, it is [format %+.1f [lindex [railcap_fit_error $railcap] 0]] % off at worst ([lindex [railcap_fit_error $railcap] 1]). It reads high, because the channel share of a shorter switch is taken in proportion to width alone. The split has not been held against a wider switch.\n\n"
    append text "| Corner | Cg step 1 (fF) | k1 | Cg step $bits (fF) | k$bits | Full scale (V) | LSB (mV) |\n|---|---|---|---|---|---|---|\n"
    foreach corner [concat [dict get $context locked] [dict get $context crossings]] {
        set figures [dict get $design figures $corner]
        set source [dict get $railcap source $corner]
        set name [expr {$source eq $corner ? $corner : "$corner (railcap of $source)"}]
        append text "| $name | [format %.1f [dict get $figures cg1]] | [format %.3f [dict get $figures k1]] | [format %.1f [dict get $figures cg$bits]] | [format %.3f [dict get $figures k$bits]] | +/-[format %.4f [dict get $figures full_scale]] | [format %.4f [expr {1e3 * [dict get $figures lsb]}]] |\n"
    }

    append text "\n## Sampler\n\n"
    append text "C0 is sampled by a bootstrapped `nfet_01v8` on each plate (Abo and Gray), whose gate sits at the input plus the boost while SAMPLE is high. `valdra characterise` sweeps each width of the main switch over the window at every boost with its gate held at the input plus the boost. The track bound takes the peak over the window at each locked corner. The sizing takes the least boost whose track meets its bound with a margin of $margin, then the least width at that boost. The boost capacitor follows from VDD Cb/(Cb + Cp), with Cp the gate node of the drawn sampler ([fmt [dict get $context sampler_cell gate_node_ff]] fF at a [fmt [dict get $context sampler_cell width]] um switch, from the stress bench on its extraction) moved by the change of the switch's gate.\n\n"
    set entry [sampler_entry $context [dict get $sampler width]]
    set low [dict get $context window low]
    set high [dict get $context window high]
    append text "| Boost (V) | Peak tt 27 C | Peak ss 125 C | Peak ff -40 C | Peak ss -40 C | Peak ff 125 C, 1.62 V |\n|---|---|---|---|---|---|\n"
    foreach boost [lsort -real [dict keys [dict get $entry boosts]]] {
        set row "| [fmt $boost] |"
        foreach corner {tt_27 ss_125 ff_m40 ss_m40 ff_125_1v62} {
            append row " [format %.3f [lindex [peak [dict get $entry boosts $boost $corner] $low $high] 0]] kOhm |"
        }
        append text $row\n
    }
    append text "\nThe table is the [fmt [dict get $sampler width]] um switch. Open, with its gate at VSS and the window's edges on its terminals, it leaks [format %.3g [dict get $entry leakage ss_125]] pA at ss 125 C and [format %.3g [dict get $entry leakage ff_125]] pA at ff 125 C. "
    set power [dict get $design power sampler]
    append text [format "A conversion recharges both boost capacitors from the boost to VDD (%.3f pJ) and drives the control and the clock doubler (%.3f pJ), so the sampler draws %.3f uW.\n" \
        [dict get $power recharge_pj] [dict get $context sampler_cell overhead_pj] [dict get $power power_uw]]

    append text "\n## Switch candidates\n\n"
    append text "Each candidate is a transmission gate of nfet_01v8 and pfet_01v8 with its bodies at VSS and VDD, measured directly at every corner over the window. The last column gives the roles whose own settling, or the leakage, it misses at the chosen unit of [fmt [dict get $design unit]] fF.\n\n"
    append text "| Switch | Peak tt 27 C | Peak ss 125 C | Peak ff -40 C | Peak ss -40 C | Leakage ss 125 C | Leakage ff 125 C | Leakage ff 125 C, 1.62 V | Misses at the chosen unit |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach missed [dict get $result candidates] candidate [dict get $context candidates] {
        set figures [dict get $candidate figures]
        set row "| [size_name $candidate] |"
        foreach corner {tt_27 ss_125 ff_m40 ss_m40} {
            append row " [format %.1f [lindex [peak [dict get $figures $corner] $low $high] 0]] kOhm |"
        }
        foreach corner {ss_125 ff_125 ff_125_1v62} {
            append row " [format %.3g [dict get $figures $corner leakage_pa]] pA |"
        }
        append row " [expr {[llength $missed] ? [join $missed ", "] : "nothing"}] |"
        append text $row\n
    }
    append text "\nThe crossings bound nothing. At ss -40 C every gate peaks far above the settling limits, and at ff 125 C with 1.62 V the pfet's gate is only 0.27 V above the window's top, so it leaks far more.\n\n"

    append text "The switch power counts each switch's gate and its inverter ([format %.2f [dict get $design power inverter_ff]] fF) charged once a conversion for every toggle of its role, and the sampler.\n\n"
    append text "| Role | Toggles a conversion | Load (fF) | Energy (pJ) | Power (uW) |\n|---|---|---|---|---|\n"
    dict for {role figures} [dict get $design power roles] {
        append text "| $role | [dict get $figures toggles] | [format %.2f [dict get $figures load_ff]] | [format %.3f [dict get $figures energy_pj]] | [format %.3f [dict get $figures power_uw]] |\n"
    }
    append text "| sampler | 1 | | [format %.3f [dict get $power energy_pj]] | [format %.3f [dict get $power power_uw]] |\n"

    append text "\n## Thesis case\n\n"
    append text "With Vref = [fmt [dict get $thesis lsb] 4] x 2^[dict get $thesis bits] V, LSB = Vref/2^[dict get $thesis bits], T = [fmt [dict get $thesis kelvin]] K and f([dict get $thesis bits]) = [format %.3f [dict get $thesis f]], g = [format %.2f [dict get $thesis g]], the kT/C minimum is [format %.1f [dict get $thesis minimum_ff]] fF against the thesis's [fmt [dict get $thesis quoted_ff]] fF (section 2.2.4). The thesis chose [fmt [dict get $thesis choice_ff]] fF. The sky130 core differs in its reference, its LSB (the full scale's span over 2^$bits, with the rails' capacitance), its temperature and its unit, which the full scale and the track set rather than the noise. Its noise rule is the SNDR row with the comparator's budget, because equation 2.28 adds B^2 times the comparator's noise, which the thesis's rule leaves out. C0's own kT/C reaches the input as sampled, and every other source is a voltage across a unit, divided by 1 + k1 at the input.\n\n"
    append text "| Corner | Temperature (K) | LSB (mV) | kT/C minimum by the thesis's rule (fF) | Least unit by the SNDR row (fF) |\n|---|---|---|---|---|\n"
    foreach row [thesis_comparison $result] {
        append text [format "| %s | %.0f | %.3f | %.1f | %.1f |\n" [dict get $row corner] [dict get $row kelvin] \
            [dict get $row lsb_mv] [dict get $row rule_ff] [dict get $row sndr_ff]]
    }
    append text "\nThe unit of [fmt [dict get $design unit]] fF against the thesis's [fmt [dict get $thesis choice_ff]] fF is set by the next smaller unit's miss: [dict get $deciding unit].\n\n"
    append text "The largest switch parasitic ratio beta and cross-parasitic ratio gamma that keep every DNL within the row (section 2.1.6) are [format %.3f [dict get $result beta_max]] and [format %.3f [dict get $result gamma_max]] with alpha taken from the rails' capacitance to ground at every step, at the corner where they are least, against [format %.3f [dict get $result beta_plain]] for beta at alpha = 0. The ground capacitance mitigates both (section 2.1.4). The drawn rail switch gives beta = [format %.3f [dict get $design beta]]. Gamma needs the core's layout and bounds nothing yet.\n\n"

    append text "## Comparator\n\n"
    append text "The offset model is Pelgrom's, with the input nfet's AVT of [format %.2f [dict get $comparator avt_mv_um]] mV um from the device pairs of the characterisation and the pair's share of the variance measured on the extracted cell ([format %.2f [dict get $comparator share]]). It predicts [format %.2f [dict get $comparator predicted_mv]] mV for the drawn pair, against [fmt [dict get $comparator measured_mv]] mV on the 40 sign-off samples ([format %+.0f [dict get $comparator error_pct]] %). For the aim of [fmt [dict get $comparator aim_mv]] mV the model asks for a pair of [format %.1f [dict get $comparator model_width]] um a side.\n\n"
    append text "The pair's input-referred noise density at 100 MHz is [format %.3g [dict get $comparator density_v2hz]] V^2/Hz at mid-integration (gm [fmt [dict get $comparator gm_us]] uS, channel noise factor [format %.2f [dict get $comparator gamma]] from the .noise run at tt 27 C).\n\n"
    append text "An offset Vos gives code 128 a DNL of (7 + k8 - k1) Vos/(Vref/64), because its lower edge is decided at step 1 and its upper at step 8. That is [format %.3f [dict get $comparator dnl_per_mv]] LSB a millivolt at [dict get $comparator slope_corner], so [format %.2f [dict get $comparator offset_dnl_mv]] mV reaches the DNL row and [format %.2f [dict get $comparator offset_missing_mv]] mV loses a code. The trim residual may cost [fmt [dict get $trim share_lsb]] LSB, so it must stay within [format %.2f [dict get $trim residual_mv]] mV and the step within [format %.2f [dict get $trim step_mv]] mV. In the model one trim unit steps [fmt [dict get $trim step_hot_mv]] mV at its hottest, and a range of [format %.1f [dict get $trim range_mv]] mV, [fmt [expr {[dict get $trim range_mv] / [dict get $comparator measured_mv]}]] times the measured offset, takes [dict get $trim units] units at its coldest step of [fmt [dict get $trim step_cold_mv]] mV, so [dict get $trim bits] bits on each side. The drawn trim falls short of this sizing. A unit steps about half the [fmt [dict get $trim step_hot_mv]] mV that the model gives, inside the [format %.2f [dict get $trim step_mv]] mV bound, and code 31 reaches the [format %.1f [dict get $trim range_mv]] mV range at tt and ss 125 C and falls short at tt 27 C and most in the cold (the comparator design note, section Offset trim).\n\n"

    append text "## Power budget\n\n"
    append text "| Part | Budget | Figure |\n|---|---|---|\n"
    dict for {part figures} [dict get $result power] {
        set figure [dict get $figures figure]
        set shown [expr {$figure eq "" ? "" : "[format %.2f $figure] uW"}]
        append text "| $part | [fmt [dict get $figures budget]] uW | $shown |\n"
    }
    append text "\nThe comparator's figure is its measured energy a decision at the worst locked corner, eight decisions a conversion. The references' figure is the charge of C1 and C2 from VREFP and VREFN.\n"
    return $text
}
