# Process constants with two switch candidates and two sampler widths, for the sizing tests

set process {
    kit sky130A
    corners {
        tt_27  {process tt temp 27  vdd 1.8}
        ss_125 {process ss temp 125 vdd 1.8}
        ff_m40 {process ff temp -40 vdd 1.8}
        ss_m40 {process ss temp -40 vdd 1.8}
        ff_125 {process ff temp 125 vdd 1.8}
        ff_125_1v62 {process ff temp 125 vdd 1.62}
    }
    mismatch {
        pfet {w 4.0 l 0.15 samples 200 seed 1 avt_mv_um 5.0 abeta_pct_um 0.0}
        nfet {w 32.0 l 0.15 samples 200 seed 1 avt_mv_um 6.0 abeta_pct_um 0.0}
    }
    capacitance {
        nfet {l 0.15 cox_ff_um2 8.0 gate_ff_um 1.5 overlap_ff_um 0.5 junction_ff_um 1.0}
        pfet {l 0.15 cox_ff_um2 8.0 gate_ff_um 1.5 overlap_ff_um 0.5 junction_ff_um 1.0}
    }
    mim {area_ff_um2 2.0 perimeter_ff_um 0.2}
    noise {
        nfet {
            w 32.0 l 0.15 vs 0.14 vg 0.9 vd 0.93 frequency 1e8
            corners {
                tt_27  {temp 27 id_ua 100 gm_us 1000 density_a2hz 1e-23 gamma 1.0}
                ss_125 {temp 125 id_ua 110 gm_us 900 density_a2hz 1.2e-23 gamma 0.9}
                ff_m40 {temp -40 id_ua 105 gm_us 1400 density_a2hz 2.5e-23 gamma 1.4}
                ss_m40 {temp -40 id_ua 30 gm_us 400 density_a2hz 4e-24 gamma 0.8}
                ff_125 {temp 125 id_ua 250 gm_us 1600 density_a2hz 3e-23 gamma 1.2}
                ff_125_1v62 {temp 125 id_ua 250 gm_us 1600 density_a2hz 3e-23 gamma 1.2}
            }
        }
    }
    switches {
        {wn 0.42 wp 0.84 l 0.15} {
            tt_27  {volts {0.45 0.9 1.35} kohm {6 10 6} leakage_pa 1}
            ss_125 {volts {0.45 0.9 1.35} kohm {6 10 6} leakage_pa 10}
            ff_m40 {volts {0.45 0.9 1.35} kohm {6 12 6} leakage_pa 1}
            ss_m40 {volts {0.45 0.9 1.35} kohm {6 40 6} leakage_pa 1}
            ff_125 {volts {0.45 0.9 1.35} kohm {6 10 6} leakage_pa 10}
            ff_125_1v62 {volts {0.45 0.9 1.35} kohm {6 10 6} leakage_pa 100}
        }
        {wn 0.84 wp 1.68 l 0.15} {
            tt_27  {volts {0.45 0.9 1.35} kohm {2 3 2} leakage_pa 4}
            ss_125 {volts {0.45 0.9 1.35} kohm {2 3 2} leakage_pa 20}
            ff_m40 {volts {0.45 0.9 1.35} kohm {2 4 2} leakage_pa 4}
            ss_m40 {volts {0.45 0.9 1.35} kohm {2 9 2} leakage_pa 4}
            ff_125 {volts {0.45 0.9 1.35} kohm {2 3 2} leakage_pa 20}
            ff_125_1v62 {volts {0.45 0.9 1.35} kohm {2 3 2} leakage_pa 400}
        }
    }
    sampler {
        {w 0.5 l 0.15 boost 1} {
            tt_27       {volts {0.45 0.9 1.35} kohm {4.48 5.04 5.6} leakage_pa 0.5}
            ss_125      {volts {0.45 0.9 1.35} kohm {6.272 7.056 7.84} leakage_pa 2.5}
            ff_m40      {volts {0.45 0.9 1.35} kohm {3.136 3.528 3.92} leakage_pa 0.5}
            ss_m40      {volts {0.45 0.9 1.35} kohm {4.928 5.544 6.16} leakage_pa 0.5}
            ff_125      {volts {0.45 0.9 1.35} kohm {4.032 4.536 5.04} leakage_pa 4}
            ff_125_1v62 {volts {0.45 0.9 1.35} kohm {4.032 4.536 5.04} leakage_pa 4}
        }
        {w 0.5 l 0.15 boost 1.1} {
            tt_27       {volts {0.45 0.9 1.35} kohm {4.07273 4.58182 5.09091} leakage_pa 0.5}
            ss_125      {volts {0.45 0.9 1.35} kohm {5.70182 6.41455 7.12727} leakage_pa 2.5}
            ff_m40      {volts {0.45 0.9 1.35} kohm {2.85091 3.20727 3.56364} leakage_pa 0.5}
            ss_m40      {volts {0.45 0.9 1.35} kohm {4.48 5.04 5.6} leakage_pa 0.5}
            ff_125      {volts {0.45 0.9 1.35} kohm {3.66545 4.12364 4.58182} leakage_pa 4}
            ff_125_1v62 {volts {0.45 0.9 1.35} kohm {3.66545 4.12364 4.58182} leakage_pa 4}
        }
        {w 0.5 l 0.15 boost 1.4} {
            tt_27       {volts {0.45 0.9 1.35} kohm {3.2 3.6 4} leakage_pa 0.5}
            ss_125      {volts {0.45 0.9 1.35} kohm {4.48 5.04 5.6} leakage_pa 2.5}
            ff_m40      {volts {0.45 0.9 1.35} kohm {2.24 2.52 2.8} leakage_pa 0.5}
            ss_m40      {volts {0.45 0.9 1.35} kohm {3.52 3.96 4.4} leakage_pa 0.5}
            ff_125      {volts {0.45 0.9 1.35} kohm {2.88 3.24 3.6} leakage_pa 4}
            ff_125_1v62 {volts {0.45 0.9 1.35} kohm {2.88 3.24 3.6} leakage_pa 4}
        }
        {w 1 l 0.15 boost 1} {
            tt_27       {volts {0.45 0.9 1.35} kohm {2.24 2.52 2.8} leakage_pa 1}
            ss_125      {volts {0.45 0.9 1.35} kohm {3.136 3.528 3.92} leakage_pa 5}
            ff_m40      {volts {0.45 0.9 1.35} kohm {1.568 1.764 1.96} leakage_pa 1}
            ss_m40      {volts {0.45 0.9 1.35} kohm {2.464 2.772 3.08} leakage_pa 1}
            ff_125      {volts {0.45 0.9 1.35} kohm {2.016 2.268 2.52} leakage_pa 8}
            ff_125_1v62 {volts {0.45 0.9 1.35} kohm {2.016 2.268 2.52} leakage_pa 8}
        }
        {w 1 l 0.15 boost 1.1} {
            tt_27       {volts {0.45 0.9 1.35} kohm {2.03636 2.29091 2.54545} leakage_pa 1}
            ss_125      {volts {0.45 0.9 1.35} kohm {2.85091 3.20727 3.56364} leakage_pa 5}
            ff_m40      {volts {0.45 0.9 1.35} kohm {1.42545 1.60364 1.78182} leakage_pa 1}
            ss_m40      {volts {0.45 0.9 1.35} kohm {2.24 2.52 2.8} leakage_pa 1}
            ff_125      {volts {0.45 0.9 1.35} kohm {1.83273 2.06182 2.29091} leakage_pa 8}
            ff_125_1v62 {volts {0.45 0.9 1.35} kohm {1.83273 2.06182 2.29091} leakage_pa 8}
        }
        {w 1 l 0.15 boost 1.4} {
            tt_27       {volts {0.45 0.9 1.35} kohm {1.6 1.8 2} leakage_pa 1}
            ss_125      {volts {0.45 0.9 1.35} kohm {2.24 2.52 2.8} leakage_pa 5}
            ff_m40      {volts {0.45 0.9 1.35} kohm {1.12 1.26 1.4} leakage_pa 1}
            ss_m40      {volts {0.45 0.9 1.35} kohm {1.76 1.98 2.2} leakage_pa 1}
            ff_125      {volts {0.45 0.9 1.35} kohm {1.44 1.62 1.8} leakage_pa 8}
            ff_125_1v62 {volts {0.45 0.9 1.35} kohm {1.44 1.62 1.8} leakage_pa 8}
        }
    }
}
