# Node window reaching below ground

set targets {
    converter {
        window {low -0.1 high 1.35}
    }

    corners {
        tt_27  {process tt temp 27  vdd 1.8}
        ss_125 {process ss temp 125 vdd 1.8}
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
}
