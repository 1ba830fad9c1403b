# Process constants with a brace left open

set process {
    kit sky130A
    mismatch {
        pfet {w 44.0 l 0.15 samples 200 seed 1 avt_mv_um 6.0
    }
}
