# Written by tclsh bin/valdra size from the design targets, the characterised process and the specification's limits. Do not edit.

# Widths and lengths are in um, the unit in fF and Vref in V. A pair width is the total of one side.
set sizes {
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
        trim_bits  5
    }
    dac {
        unit_cap_ff 75
        unit_half   {w 4.18 l 4.18}
        vref        0.9
        rail_ground_ff 185.3
        inverter    {wn 0.42 wp 0.84 l 0.15}
        switches {
            reference {wn 0.84 wp 1.68 l 0.15 fits 0}
            sharing   {wn 0.84 wp 1.68 l 0.15 fits 0}
            rail      {wn 0.84 wp 1.68 l 0.15 fits 0}
        }
    }
    sampler {
        switch    {w 0.75 l 0.15}
        boost_cap {w 4.16 l 4.16}
        devices {
            follow      {w 0.42 l 0.15}
            join        {w 1.0 l 0.15}
            keep        {w 0.42 l 0.15}
            start       {w 0.42 l 0.15}
            stop        {w 0.42 l 0.5}
            charge      {w 0.42 l 0.15}
            ground      {w 0.42 l 0.15}
            cascode     {w 0.84 l 0.15}
            release     {w 0.42 l 0.15}
            doubler     {w 0.42 l 0.15}
            prime       {w 0.42 l 0.15}
            doubler_cap {w 3.2 l 3.2}
            bottom_cap  {w 5.0 l 5.0}
            load_cap    {w 1.5 l 1.5}
            release_cap {w 3.0 l 3.0}
            inverter    {wn 0.42 wp 0.42 l 0.15}
            delay_stages 4
        }
    }
}
