# Comparator sizes with a brace left open

set sizes {
    comparator {
        clock_n    {w 1.0  l 0.15}
        clock_p    {w 2.0  l 0.15
        tail       {w 4.0  l 0.15}
        trim_bits  5
    }
}
