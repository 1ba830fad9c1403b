# Targets with a brace left open

set targets {
    corners {
        tt_27  {process tt temp 27  vdd 1.8}
        ss_125 {process ss temp 125 vdd 1.8
    }

    mismatch {
        pfet {w 4.0 l 0.15}
        nfet {w 32.0 l 0.15}
        samples 20
        seed 1
    }
}
