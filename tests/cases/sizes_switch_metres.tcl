# Sizes of the reference with the reference switch's nfet width written in metres

set sizes {
    comparator {
        clock_n    {w 1.0  l 0.15}
        clock_p    {w 2.0  l 0.15}
        tail       {w 4.0  l 0.15}
        pair       {w 32.0 l 0.15 segments 4 fingers 2}
        latch_p    {w 8.0  l 0.15}
        latch_n    {w 2.0  l 0.15}
        reset      {w 0.42 l 0.15}
        out_p      {w 0.84 l 0.15}
        out_n      {w 0.42 l 0.15}
        trim_inv_p {w 0.42 l 0.15}
        trim_inv_n {w 0.42 l 0.15}
        trim_unit  {w 0.42 l 0.15}
        cancel_cap {w 1.5  l 1.5}
        trim_bits  5
    }
    dac {
        unit_half {w 3.88 l 3.88}
        inverter  {wn 0.42 wp 0.84 l 0.15}
        switches {
            reference {wn 8.4e-7 wp 1.68 l 0.25 fits 0}
            sharing   {wn 0.84 wp 1.68 l 0.25 fits 0}
            rail      {wn 0.84 wp 1.68 l 0.25 fits 0}
        }
    }
}
