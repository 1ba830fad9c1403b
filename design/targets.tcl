# Converter targets and design choices

# Read by valdra characterise and valdra size. Voltages in V, lengths in um,
# capacitances in fF. The specification's limits are read from the locked
# limits file, not from here. No comment may stand inside the braces, because
# the file is one Tcl dict.
#
# noise_bias is one side of the input pair at mid-integration (tail 1.70 V,
# integration nets 0.79 V), from the noise_model bench's transient on the
# extracted comparator at tt 27 C. comparator holds the roles closed on the offset and
# decision benches of the extracted cell (a pair width is the total of one
# side, and the cancellation capacitor's W and L are the sides of its capm).
# measured holds figures of the drawn comparator from the sign-off run of
# make on its extracted netlist, and the trim step of one unit from
# exploratory runs on the first-cut comparator.
set targets {
    converter {
        bits 8
        supply 1.8
        vrefp 1.35
        vrefn 0.45
        vmid 0.9
        full_scale 3.6
        clock_hz 16.67e6
        cycles 8
        evaluate_ns 30
    }

    thesis {
        vref 1.2
        bits 8
        temperature_k 300
        noise_min_ff 60
        unit_cap_ff 100
    }

    budgets {
        comparator_noise_mv 0.6
        residual_dnl_lsb 0.35
        trim_range_sigma 3.5
        droop_lsb 0.1
        settling_lsb 0.1
        track_mv 0.7
        sharing_mv 1.4
        rail_ff 25
        power_uw {comparator 8 switches 4 references 1 margin 2}
    }

    corners {
        tt_27  {process tt temp 27  vdd 1.8}
        ss_125 {process ss temp 125 vdd 1.8}
        ff_m40 {process ff temp -40 vdd 1.8}
        ss_m40 {process ss temp -40 vdd 1.8}
        ff_125 {process ff temp 125 vdd 1.62}
    }

    mismatch {
        pfet {w 44.0 l 0.15}
        nfet {w 2.0 l 0.15}
        samples 200
        seed 1
    }

    noise_bias {w 44.0 l 0.15 vs 1.70 vg 0.9 vd 0.79 frequency 1e8}

    switches {
        roles {
            sampling  {low 0.0   high 1.8}
            reference {low 0.45  high 1.35}
            sharing   {low 0.675 high 1.125}
            rail      {low 0.45  high 1.35}
        }
        nfet_widths {0.42 0.84 1.68 3.36}
        pfet_ratio 2
        lengths {0.15 0.18 0.2 0.25 0.3}
        step 0.025
    }

    comparator {
        clock_n    {w 1.0  l 0.15}
        clock_p    {w 4.0  l 0.15}
        tail       {w 8.0  l 0.15}
        pair       {w 44.0 l 0.15 segments 4 fingers 2}
        latch_p    {w 8.0  l 0.15}
        latch_n    {w 2.0  l 0.15}
        reset      {w 0.42 l 0.15}
        out_p      {w 0.84 l 0.15}
        out_n      {w 0.42 l 0.15}
        trim_inv_p {w 0.42 l 0.15}
        trim_inv_n {w 0.42 l 0.15}
        trim_unit  {w 0.42 l 0.15}
        cancel_cap {w 1.5  l 1.5}
    }

    measured {
        offset_sigma_mv 3.30
        pair_share 0.89
        energy_pj {tt_27 0.585 ss_125 0.654 ff_m40 0.540}
        trim_step_mv {-40 0.46 27 0.57 125 0.77}
    }
}
