# Sampler boost with a unit on it

set targets {
    converter {
        window {low 0.45 high 1.35}
    }

    corners {
        tt_27  {process tt temp 27  vdd 1.8}
        ff_125_1v62 {process ff temp 125 vdd 1.62}
    }

    mismatch {
        pfet {w 4.0 l 0.15}
        nfet {w 32.0 l 0.15}
        samples 20
        seed 1
    }

    noise_bias {kind nfet w 32.0 l 0.15 vs 0.14 vg 0.9 vd 0.93 frequency 1e8}

    switches {
        nfet_widths {0.42}
        pfet_ratio 2
        lengths {0.15}
        step 0.05
    }

    sampler {
        widths {1.0}
        l 0.15
        boosts {1.2 1.4V}
        step 0.05
    }
}
