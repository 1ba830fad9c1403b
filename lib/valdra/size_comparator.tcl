# Comparator offset, noise and trim

# Offset, noise and trim of the comparator at the chosen design
proc valdra::size::comparator_figures {targets process limits context chosen} {
    set bits [dict get $context bits]
    set dnl_limit [dict get $context dnl_limit]
    set pair [need $targets {comparator pair} targets]
    set mismatch [need $process {mismatch nfet} process]
    set avt [number $mismatch avt_mv_um process]
    set share [number $targets {measured pair_share} targets]
    set measured [number $targets {measured offset_sigma_mv} targets]

    # Offset from the Pelgrom model, with the measured share of the pair
    set width [expr {1e-6 * [number $pair w "comparator pair"]}]
    set length [expr {1e-6 * [number $pair l "comparator pair"]}]
    set predicted [valdra::comparator::pelgrom_sigma $avt $width $length $share]
    set error [expr {100.0 * ($predicted - $measured) / $measured}]
    set aim 3.4
    set model_width [expr {1e6 * [valdra::comparator::pair_width $avt $length $aim $share]}]

    # Noise density of the pair at its mid-integration bias
    set noise [reference_noise $process]
    set temperature [kelvin [number $noise temp process]]
    set density [valdra::comparator::noise_density [expr {1e-6 * [number $noise gm_us process]}] \
        [number $noise gamma process] $temperature]

    # Middle code's DNL slope at the corner where k8 - k1 is largest
    set vref [dict get $chosen vref]
    set slope 0
    foreach corner [dict get $context locked] {
        set k1 [dict get $chosen figures $corner k1]
        set kb [dict get $chosen figures $corner k$bits]
        set value [valdra::prs::code_dnl $bits 1e-3 $vref $k1 $kb]
        if {$value > $slope} {
            set slope $value
            set worst [list $corner $k1 $kb]
        }
    }
    lassign $worst slope_corner k1 kb

    # Trim: the residual's share of the DNL row sets the step, the measured
    # offset the range. The cold step sizes the range and the hot one the residual.
    set residual_share [number $targets {budgets residual_dnl_lsb} targets]
    set residual_mv [expr {1e3 * [valdra::prs::offset_for_code_dnl $bits $residual_share $vref $k1 $kb]}]
    set step_mv [expr {2.0 * $residual_mv}]
    set steps [need $targets {measured trim_step_mv} targets]
    set smallest 1e99
    set largest 0
    dict for {celsius step} $steps {
        set smallest [expr {min($smallest, $step)}]
        set largest [expr {max($largest, $step)}]
    }
    if {$largest > $step_mv} {
        fail [format "the trim step of %.3g mV a unit at its hottest is over the %.3g mV that a residual costing %g LSB allows" \
            $largest $step_mv $residual_share]
    }
    set range_mv [expr {[number $targets {budgets trim_range_sigma} targets] * $measured}]
    set units [expr {int(ceil($range_mv / $smallest - 1e-9))}]
    set trim_bits 1
    while {(1 << $trim_bits) - 1 < $units} {
        incr trim_bits
    }

    dict create avt_mv_um $avt share $share predicted_mv $predicted measured_mv $measured \
        error_pct $error aim_mv $aim model_width $model_width \
        density_v2hz $density gamma [dict get $noise gamma] gm_us [dict get $noise gm_us] \
        dnl_per_mv $slope slope_corner $slope_corner \
        offset_dnl_mv [expr {1e3 * [valdra::prs::offset_for_code_dnl $bits $dnl_limit $vref $k1 $kb]}] \
        offset_missing_mv [expr {1e3 * [valdra::prs::offset_for_code_dnl $bits 1.0 $vref $k1 $kb]}] \
        trim [dict create residual_mv $residual_mv step_mv $step_mv range_mv $range_mv units $units \
            bits $trim_bits share_lsb $residual_share step_cold_mv $smallest step_hot_mv $largest]
}

# Noise figures of the pair device at the tt 27 C corner, which the note quotes
proc valdra::size::reference_noise {process} {
    set reference ""
    dict for {name corner} [need $process corners process] {
        if {[dict exists $corner process] && [dict get $corner process] eq "tt"
                && [dict exists $corner temp] && [string is double -strict [dict get $corner temp]]
                && [dict get $corner temp] == 27} {
            set reference $name
            break
        }
    }
    if {$reference eq ""} {
        fail "process has no tt corner at 27 C for the comparator's noise"
    }
    set figures [need $process [list noise nfet corners $reference] process]
    if {![valdra::is_dict $figures]} {
        fail "process noise nfet corners $reference is '$figures', not a list of names and figures"
    }
    return $figures
}
