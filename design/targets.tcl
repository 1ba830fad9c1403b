# Converter targets and design choices

# Read by valdra characterise and valdra size. Voltages in V, lengths in um,
# capacitances in fF. The specification's limits are read from the locked
# limits file, not from here. No comment may stand inside the braces, because
# the file is one Tcl dict.
#
# mismatch names the geometries whose AVT is measured: the input pair's
# nfet and the latch's pfet. noise_bias is one nfet of the input pair at
# mid-integration (tail 0.17 V, integration nets 0.94 V), from a decision
# transient of the comparator's schematic at tt 27 C, where the extracted
# cell gives 0.18 V and 0.94 V. comparator holds the
# roles closed on the offset, decision and noise benches of the extracted
# cell (a pair width is the total of one side, and the cancellation
# capacitor's W and L are the sides of its capm). measured holds figures
# of the drawn comparator from the sign-off run of make on its extracted
# netlist, the pair's share of the offset variance from 160 samples with
# and without the pair's mismatch, and the trim step of one unit from
# exploratory runs on the first-cut comparator. Its railcap holds the
# railcap bench on the extracted 65 fF unit with 0.84/1.68 um switches at
# L = 0.25 um, split into shares at tt 27 C on VCP, with ff_125 taking the
# 1.62 V figures, the VSS plane's increments at tt 27 C, and under check
# the same bench on the extracted 75 fF unit with L = 0.15 um switches,
# which the split is held against.
#
# sampler_devices holds the sampler's devices other than its main switch
# and boost capacitor, which valdra size chooses. Its grounded MIM loads
# slow the logic's edges, because a fast edge on a lightly loaded node
# overshoots the rails and forward biases a junction. The doubler's
# capacitors carry the 12 fF of wiring of its output, which spans the
# cell, and must lift it by more than a threshold, or the doubler never
# charges itself back to VDD. The bottom plate capacitors slow the gate's
# rise enough for a rail at the window's far edge to follow a boost that
# the schematic, without the layout's wiring, reads about 0.3 V higher.
# The stop pfets are long to limit the current they draw through the
# keep nfets after SAMPLE falls, until the gate is released.
# measured sampler holds the stress bench's figures on the extracted
# sampler at tt 27 C with a 0.75 um switch: the gate node Cb (VDD/boost - 1)
# from the boost at the window's top, the boost's droop from the window's
# bottom to its top, and the energy from VDD over the second conversion
# less the recharge of the boost capacitors. The boost floor is
# 1.25 V at the window's top, because the boost at ff 125 C and 1.62 V is
# about 0.82 of the one at 1.8 V, and the stress and track benches demand
# 1.0 V there.
set targets {
    converter {
        bits 8
        supply 1.8
        vmid 0.9
        window {low 0.45 high 1.35}
        clock_hz 16.67e6
        cycles 8
        evaluate_ns 30
        windows_ns {track 24.4 sharing 25.7 rail 27.7}
    }

    sizing {
        unit_ff {min 20 max 300 step 5}
    }

    thesis {
        vref 1.2
        bits 8
        temperature_k 300
        noise_min_ff 60
        unit_cap_ff 100
    }

    budgets {
        comparator_noise_mv 0.5
        residual_dnl_lsb 0.35
        trim_range_sigma 3.5
        track_lsb 0.05
        track_margin 2
        boost_floor_v 1.25
        stress_v 1.95
        reference_code_steps 0.1
        sharing_code_steps 0.1
        rail_lsb 0.1
        droop_code_steps 0.1
        power_uw {comparator 8 switches 3 references 1 margin 3}
    }

    corners {
        tt_27  {process tt temp 27  vdd 1.8}
        ss_125 {process ss temp 125 vdd 1.8}
        ff_m40 {process ff temp -40 vdd 1.8}
        ss_m40 {process ss temp -40 vdd 1.8}
        ff_125 {process ff temp 125 vdd 1.8}
        ff_125_1v62 {process ff temp 125 vdd 1.62}
    }

    mismatch {
        pfet {w 4.0 l 0.15}
        nfet {w 36.0 l 0.15}
        samples 200
        seed 1
    }

    noise_bias {kind nfet w 36.0 l 0.15 vs 0.17 vg 0.9 vd 0.94 frequency 1e8}

    switches {
        roles {
            sampling  {low 0.45 high 1.35}
            reference {low 0.45 high 1.35}
            sharing   {low 0.45 high 1.35}
            rail      {low 0.45 high 1.35}
        }
        nfet_widths {0.42 0.84 1.26 1.68 2.52 3.36}
        pfet_ratio 2
        lengths {0.15 0.18}
        step 0.025
    }

    sampler {
        widths {0.5 0.75 1.0 1.5 2.0}
        l 0.15
        boosts {1.0 1.1 1.2 1.25 1.3 1.4 1.5 1.6}
        step 0.025
    }

    sampler_devices {
        follow       {w 0.42 l 0.15}
        join         {w 1.0 l 0.15}
        keep         {w 0.42 l 0.15}
        start        {w 0.42 l 0.15}
        stop         {w 0.42 l 0.5}
        charge       {w 0.42 l 0.15}
        ground       {w 0.42 l 0.15}
        cascode      {w 0.84 l 0.15}
        release      {w 0.42 l 0.15}
        doubler      {w 0.42 l 0.15}
        prime        {w 0.42 l 0.15}
        doubler_cap  {w 3.2 l 3.2}
        bottom_cap   {w 5.0 l 5.0}
        load_cap     {w 1.5 l 1.5}
        release_cap  {w 3.0 l 3.0}
        inverter     {wn 0.42 wp 0.42 l 0.15}
        delay_stages 4
    }

    comparator {
        clock_n    {w 1.0  l 0.15}
        clock_p    {w 2.0  l 0.15}
        tail       {w 2.0  l 0.15}
        pair       {w 36.0 l 0.15 segments 4 fingers 2}
        latch_p    {w 4.0  l 0.15}
        latch_n    {w 2.0  l 0.3}
        reset      {w 0.42 l 0.15}
        out_p      {w 0.84 l 0.15}
        out_n      {w 0.42 l 0.15}
        trim_inv_p {w 0.42 l 0.15}
        trim_inv_n {w 0.42 l 0.15}
        trim_unit  {w 0.42 l 0.15}
        cancel_cap {w 1.5  l 1.5}
    }

    measured {
        offset_sigma_mv 3.39
        pair_share 0.87
        energy_pj {tt_27 0.537 ss_125 0.589 ff_m40 0.500}
        sampler {width 0.75 gate_node_ff 16.35 overhead_pj 0.92 boost_droop_v 0.078}
        trim_step_mv {-40 0.46 27 0.57 125 0.77}
        railcap {
            unit_ff 65
            switch {wn 0.84 wp 1.68 l 0.25}
            comparator_ff 33
            outside_ff 25
            corners {
                tt_27       {open {vcp 8.6 vcm 9.3} connected {vcp 23.6 vcm 23.8}}
                ss_125      {open {vcp 8.8 vcm 9.6} connected {vcp 25.0 vcm 25.2}}
                ff_m40      {open {vcp 8.3 vcm 9.1} connected {vcp 22.2 vcm 22.4}}
                ss_m40      {open {vcp 8.7 vcm 9.5} connected {vcp 22.9 vcm 23.1}}
                ff_125_1v62 {open {vcp 8.5 vcm 9.3} connected {vcp 24.3 vcm 24.5}}
            }
            stands_in {ff_125 ff_125_1v62}
            shares {
                open {devices 2.75 wiring 3.75 plates 2.06}
                connected {devices 11.06 wiring 3.75 mim 1.0 plate_wiring 7.77}
            }
            plane {open {vcp 1.2 vcm 2.1} connected {vcp 4.5 vcm 5.3}}
            check {
                unit_ff 75
                switch {wn 0.84 wp 1.68 l 0.15}
                corners {
                    tt_27  {open {vcp 8.514 vcm 9.297} connected {vcp 22.881 vcm 23.076}}
                    ss_125 {open {vcp 8.755 vcm 9.545} connected {vcp 23.825 vcm 24.020}}
                    ff_m40 {open {vcp 8.270 vcm 9.050} connected {vcp 21.881 vcm 22.076}}
                }
            }
        }
    }
}
