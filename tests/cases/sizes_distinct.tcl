# Sizes with a width or length of its own for every comparator role, three trim bits, and DAC
# switches, inverter and MIM halves unlike the reference's

set sizes {
    comparator {
        clock_n    {w 1.01 l 0.15}
        clock_p    {w 2.02 l 0.15}
        tail       {w 4.04 l 0.5}
        pair       {w 30.3 l 0.15 segments 2 fingers 3}
        latch_p    {w 8.08 l 0.15}
        latch_n    {w 2.22 l 0.15}
        reset      {w 0.5  l 0.15}
        out_p      {w 0.9  l 0.15}
        out_n      {w 0.6  l 0.15}
        trim_inv_p {w 0.7  l 0.15}
        trim_inv_n {w 0.55 l 0.15}
        trim_unit  {w 0.45 l 0.18}
        cancel_cap {w 1.6  l 1.7}
        trim_bits  3
    }
    dac {
        unit_cap_ff 100
        unit_half   {w 5.1 l 4.7}
        vref        0.9
        rail_ground_ff 185.6
        inverter    {wn 0.5 wp 1.1 l 0.18}
        switches {
            reference {wn 1.3 wp 2.6 l 0.3 fits 1}
            sharing   {wn 1.3 wp 2.6 l 0.3 fits 1}
            rail      {wn 1.3 wp 2.6 l 0.3 fits 1}
        }
    }
    sampler {
        switch    {w 1.0 l 0.15}
        boost_cap {w 3.5 l 3.5}
        devices {
            follow       {w 0.42 l 0.15}
            join         {w 2.0  l 0.15}
            keep         {w 0.42 l 0.15}
            start        {w 0.42 l 0.15}
            stop         {w 0.42 l 0.15}
            charge       {w 0.42 l 0.15}
            ground       {w 0.84 l 0.15}
            cascode      {w 0.84 l 0.15}
            release      {w 0.84 l 0.15}
            doubler      {w 0.42 l 0.15}
            prime        {w 0.42 l 0.15}
            doubler_cap  {w 1.4  l 1.4}
            bottom_cap   {w 3.0  l 3.0}
            load_cap     {w 1.4  l 1.4}
            release_cap  {w 3.0  l 3.0}
            inverter     {wn 0.42 wp 0.42 l 0.15}
            delay_stages 4
        }
    }
}
