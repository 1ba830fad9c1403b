# Sizing tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::size
package require valdra::characterise
set cases tests/cases
set work build/tests/size
file delete -force $work
file mkdir $work

proc valdra {args} {
    global work
    set errors [file join $work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] bin/valdra {*}$args 2> $errors} output options]} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : -1}]
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $code $output $message]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set process [valdra::size::read_dict $cases/process_small.tcl process]
set targets [valdra::size::read_dict design/targets.tcl targets]
set limits [valdra::size::read_limits signoff/prs_core.limits.toml]
set context [valdra::size::context $targets $process $limits]
set small [lindex [dict get $context candidates] 0]
set wide [lindex [dict get $context candidates] 1]

# Bound of one design, by name
proc bound_of {design name} {
    foreach bound [dict get $design bounds] {
        if {[dict get $bound name] eq $name} {
            return $bound
        }
    }
    error "no bound $name"
}

# Peak on-resistance

test size-1.1 {the peak is found at either end of the band} -body {
    list [valdra::size::peak {volts {0.45 0.9 1.35} kohm {9 3 2}} 0.45 1.35] \
        [valdra::size::peak {volts {0.45 0.9 1.35} kohm {2 3 9}} 0.45 1.35]
} -result {{9 0.45} {9 1.35}}

test size-1.2 {points outside the band do not count} -body {
    valdra::size::peak {volts {0 0.45 0.9 1.35 1.8} kohm {50 2 3 2 50}} 0.45 1.35
} -result {3 0.9}

test size-1.3 {a garbled resistance fails} -body {
    valdra::size::peak {volts {0.45 0.9} kohm {2 x}} 0.45 1.35
} -returnCodes error -match glob -result {*x at 0.9 V is not a number*}

test size-1.4 {a band with no points fails} -body {
    valdra::size::peak {volts {0 1.8} kohm {2 2}} 0.45 1.35
} -returnCodes error -match glob -result {*no on-resistance between 0.45 and 1.35 V*}

# Rails' capacitance by hand

test size-3.1 {the gate and inverter load of a switch, by hand} -body {
    set energy [valdra::size::switch_energy [dict get $process capacitance] {wn 0.42 wp 0.84 l 0.15} 1.8 480e-9]
    # gates 8 x 0.42 x 0.15 + 0.5 x 0.42 and 8 x 0.84 x 0.15 + 0.5 x 0.84, the
    # inverter's gates alike and its junctions of 1 fF/um
    set load [expr {0.714 + 1.428 + 0.714 + 1.428 + 1.26}]
    list [near [dict get $energy roles reference load_ff] $load 1e-9] \
        [near [dict get $energy total_uw] [expr {42 * $load * 1e-15 * 1.8 * 1.8 / 480e-9 * 1e6}] 1e-9]
} -result {1 1}

test size-3.2 {a unit of the drawn size adds its bench figure and the plane} -body {
    set railcap [dict get $context railcap]
    list [near [valdra::size::unit_railcap $railcap tt_27 vcm connected 65 0.84] [expr {23.8 + 5.3}] 1e-9] \
        [near [valdra::size::unit_railcap $railcap ss_125 vcp open 65 0.84] [expr {8.8 + 1.2}] 1e-9]
} -result {1 1}

test size-3.3 {twice the switch and four times the unit, by hand} -body {
    set railcap [dict get $context railcap]
    # devices 11.06 twice, wiring 3.75, the MIM plate 1.0 four times and its
    # wiring 7.77 twice, scaled by 23.6 over the 23.58 of the shares
    set model [expr {2 * 11.06 + 3.75 + 4 * 1.0 + 2 * 7.77}]
    near [valdra::size::unit_railcap $railcap tt_27 vcp connected 260 1.68] [expr {$model * 23.6 / 23.58 + 4.5}] 1e-9
} -result 1

test size-3.4 {the split's error against a second unit picks the worst figure} -body {
    set railcap [dict get $context railcap]
    set estimate [expr {[valdra::size::unit_railcap $railcap ff_m40 vcm open 75 0.84] - 2.1}]
    set exact $railcap
    dict for {corner figures} [dict get $railcap check corners] {
        dict for {case rails} $figures {
            dict for {rail figure} $rails {
                dict set exact check corners $corner $case $rail \
                    [expr {[valdra::size::unit_railcap $railcap $corner $rail $case 75 0.84] - [dict get $railcap plane $case $rail]}]
            }
        }
    }
    set low $exact
    dict set low check corners ff_m40 open vcm [expr {$estimate / 1.1}]
    set high $exact
    dict set high check corners tt_27 connected vcp [expr {1.05 * [dict get $exact check corners tt_27 connected vcp]}]
    lassign [valdra::size::railcap_fit_error $exact] none
    lassign [valdra::size::railcap_fit_error $low] ten where
    lassign [valdra::size::railcap_fit_error $high] under under_where
    list [near $none 0 1e-9] [near $ten 10 1e-9] $where [near $under [expr {100 * (1 / 1.05 - 1)}] 1e-9] $under_where
} -result {1 1 {open vcm at ff_m40} 1 {connected vcp at tt_27}}

# Bounds, each just past its limit and just inside

test size-7.1 {a full scale 1 mV under +/-0.8 V is refused at its corner, in either order} -body {
    set one [valdra::size::full_scale_bound {tt_27 0.85 ff_m40 0.799} 0.8]
    set other [valdra::size::full_scale_bound {ff_m40 0.799 tt_27 0.85} 0.8]
    set inside [valdra::size::full_scale_bound {tt_27 0.85 ff_m40 0.8} 0.8]
    list [dict get $one met] [dict get $one where] [dict get $other where] [dict get $inside met] \
        [string match "full scale: +/-0.7990 V at ff_m40 is under the +/-0.8 V of the full_scale row" [dict get $one message]]
} -result {0 ff_m40 ff_m40 1 1}

test size-7.2 {a reference level or an input 1 mV outside the node window is refused} -body {
    set window {low 0.45 high 1.35}
    set reference [valdra::size::window_bound $window 0.9 0.902 {tt_27 0.8}]
    set input [valdra::size::window_bound $window 0.9 0.9 {tt_27 0.8 ss_125 0.902}]
    set inside [valdra::size::window_bound $window 0.9 0.9 {tt_27 0.9}]
    list [dict get $reference met] [dict get $reference message] \
        [dict get $input met] [dict get $input message] [dict get $inside met]
} -result {0 {node window: VREFP at 1.3510 V is outside the window of 0.45 to 1.35 V} 0 {node window: VIP at ss_125 at 1.3510 V is outside the window of 0.45 to 1.35 V} 1}

# A design with the small candidate in every role and the narrow sampler
# at 1.1 V, with one of its figures or limits set by the test
proc small_design {change} {
    global context small
    set here $context
    set candidate $small
    set width 0.5
    set boost 1.1
    eval $change
    set choice [dict create roles [dict create reference $candidate sharing $candidate rail $candidate] \
        sampler [dict create width $width boost $boost]]
    valdra::size::design $here $choice 80
}

# Set the leakage of one sampler width at one corner
proc sampler_leak {context width corner value} {
    set widths {}
    foreach entry [dict get $context sampler] {
        if {abs([dict get $entry w] - $width) < 1e-9} {
            dict set entry leakage $corner $value
        }
        lappend widths $entry
    }
    dict set context sampler $widths
    return $context
}

test size-7.3 {leakage 1 % over the ceiling is refused, 1 % under it is met, from a switch or the sampler} -body {
    set design [small_design {}]
    # 0.1 code step of 0.9 V / 64 on 80 fF over a conversion, four switches a plate
    set ceiling [expr {1e12 * 0.1 * 0.9 / 64 * 80e-15 / (8 / 16.67e6) / 4}]
    set over [small_design "dict set candidate figures ff_125 leakage_pa [expr {1.01 * $ceiling}]"]
    set under [small_design "dict set candidate figures ss_125 leakage_pa [expr {0.99 * $ceiling}]"]
    set sampler [small_design "set here \[sampler_leak \$here 0.5 ss_125 [expr {1.01 * $ceiling}]\]"]
    list [near [dict get $design ceiling_pa] $ceiling 1e-9] \
        [dict get [bound_of $over leakage] met] [dict get [bound_of $over leakage] where] \
        [string match "leakage: the open switch leaks * pA at ff_125 is over its bound of * pA" [dict get [bound_of $over leakage] message]] \
        [dict get [bound_of $under leakage] met] \
        [dict get [bound_of $sampler leakage] met] [dict get [bound_of $sampler leakage] where]
} -result {1 0 ff_125 1 1 0 ss_125}

test size-7.4 {a track time constant 1 % over its bound is refused, 1 % under it is met} -body {
    set design [small_design {}]
    set tau [dict get $design taus ss_125]
    set limit [dict get $design tau_limits ss_125]
    set track [dict get $context windows track]
    set over [small_design "dict set here windows track [expr {$track * $tau / $limit / 1.01}]"]
    set under [small_design "dict set here windows track [expr {$track * $tau / $limit / 0.99}]"]
    list [dict get [bound_of $over track] met] [dict get [bound_of $over track] where] \
        [string match "track: the sampler's track time constant of * ns at ss_125 is over its bound of * ns" [dict get [bound_of $over track] message]] \
        [dict get [bound_of $under track] met]
} -result {0 ss_125 1 1}

test size-7.5 {a switch power 1 % over the 3 uW share is refused, 1 % under it is met} -body {
    set power [dict get [small_design {}] power total_uw]
    set over [small_design "dict set here power_share [expr {$power / 1.01}]"]
    set under [small_design "dict set here power_share [expr {$power / 0.99}]"]
    list [dict get [bound_of $over power] met] \
        [string match "power: the switches and their inverters draw * uW, over their * uW share" [dict get [bound_of $over power] message]] \
        [dict get [bound_of $under power] met] [dict get [valdra::size::power_bound 3.03 3] met] \
        [dict get [valdra::size::power_bound 2.97 3] met]
} -result {0 1 1 0 1}

test size-7.6 {unequal candidates given in both orders pick the same sizes} -body {
    set reversed {}
    foreach {candidate figures} [lreverse [dict get $process switches]] {
        lappend reversed $figures $candidate
    }
    set sampler_reversed {}
    foreach {size figures} [lreverse [dict get $process sampler]] {
        lappend sampler_reversed $figures $size
    }
    set other $process
    dict set other switches $reversed
    dict set other sampler $sampler_reversed
    set one [valdra::size::compute $targets $process $limits]
    set two [valdra::size::compute $targets $other $limits]
    list [expr {[dict get $one design candidate] eq [dict get $two design candidate]}] \
        [expr {[dict get $one design roles] eq [dict get $two design roles]}] \
        [expr {[dict get $one design sampler] eq [dict get $two design sampler]}] \
        [expr {[dict get $one design unit] == [dict get $two design unit]}] \
        [expr {[lindex [dict keys [dict get $process switches]] 0] ne [lindex [dict keys $reversed] 0]}]
} -result {1 1 1 1 1}

test size-7.8 {the worst corner of the track is found in either order of the corners} -body {
    set one [valdra::size::ceiling_bound track {tt_27 2.0 ff_m40 3.5} {tt_27 3.0 ff_m40 3.0} ns "the track time constant"]
    set two [valdra::size::ceiling_bound track {ff_m40 3.5 tt_27 2.0} {ff_m40 3.0 tt_27 3.0} ns "the track time constant"]
    list [dict get $one where] [dict get $two where] [dict get $one met]
} -result {ff_m40 ff_m40 0}

test size-7.9 {a boost just over the device range or just under the floor is refused} -body {
    set design [small_design {}]
    set highest [dict get [bound_of $design stress] figure]
    set over [small_design "dict set here budgets stress_v [expr {$highest - 0.001}]"]
    set inside [small_design "dict set here budgets stress_v [expr {$highest + 0.001}]"]
    set low [small_design "dict set here budgets boost_floor_v 1.101"]
    list [dict get [bound_of $over stress] met] \
        [string match "stress: a boost of * V at the window's bottom puts more than the * V of the kit's device range*" [dict get [bound_of $over stress] message]] \
        [dict get [bound_of $inside stress] met] [dict get [bound_of $low boost] met] \
        [string match "boost: 1.1 V at the window's top is under the 1.101 V floor" [dict get [bound_of $low boost] message]]
} -result {0 1 1 0 1}

test size-7.10 {the sampler takes the least boost that meets the track, then the least width} -body {
    # At 80 fF the narrow switch misses the track with margin at every boost, the wide one meets it from 1.1 V
    set choice [valdra::size::sampler_choice [dict set context budgets boost_floor_v 1.1] 80 0.42]
    set floor [valdra::size::sampler_choice [dict set context budgets boost_floor_v 1.101] 80 0.42]
    list $choice $floor
} -result {{width 1 boost 1.1} {width 1 boost 1.4}}

test size-7.11 {the beta bound is refused just past the DNL row, and alpha lowers the DNL} -body {
    set design [small_design {}]
    set rails [valdra::size::rails $context 80 0.42 [valdra::size::sampler_rail_ff $context 0.5]]
    set bound [valdra::size::beta_bound $context 0.03 $rails 80]
    set dnl [dict get $bound figure]
    set over [valdra::size::beta_bound [dict set context dnl_limit [expr {$dnl - 0.001}]] 0.03 $rails 80]
    set plain [valdra::prs::worst [valdra::prs::linearity [valdra::prs::transitions 8 -beta 0.03] 1.0] dnl]
    list [dict get $bound met] [dict get $over met] [expr {$dnl < $plain}] \
        [string match "beta: the rail switch's gate, 0.0300 of the unit, gives a DNL of * LSB at *, over the * LSB of the DNL row" [dict get $over message]]
} -result {1 0 1 1}

# Figures by hand

test size-8.1 {the DNL of code 128 from an offset, by hand} -body {
    # 7 x 1 mV over 14.0625 mV with k = 0, and (7 + 2.134 - 1.228) x 1 mV with k
    list [format %.3f [valdra::prs::code_dnl 8 1e-3 0.9 0 0]] \
        [near [valdra::prs::code_dnl 8 1e-3 0.9 1.228 2.134] [expr {(7 + 2.134 - 1.228) / 14.0625}] 1e-12] \
        [near [valdra::prs::offset_for_code_dnl 8 0.9 0.9 0 0] [expr {0.9 * 14.0625e-3 / 7}] 1e-12]
} -result {0.498 1 1}

# A design with one candidate in every role and the narrow sampler at 1.1 V
proc role_design {context candidate unit} {
    set choice [dict create roles [dict create reference $candidate sharing $candidate rail $candidate] \
        sampler [dict create width 0.5 boost 1.1]]
    valdra::size::design $context $choice $unit
}

test size-8.2 {the full scale at the drawn unit and switch, by hand} -body {
    set candidate [dict create wn 0.84 wp 1.68 l 0.15 gate_ff 4.284 figures [dict get $wide figures]]
    set design [role_design $context $candidate 65]
    # VCM at tt 27 C: one connected unit 23.8 + 5.3, eight open 9.3 + 2.1, the
    # comparator's 33 fF and 25 fF outside, the open sampler's 0.5 um of
    # junction and overlap (1.0 + 0.5 fF/um), over two units of 65 fF
    set k1 [expr {(23.8 + 5.3 + 8 * (9.3 + 2.1) + 33 + 25 + 0.75) / 130.0}]
    list [near [dict get $design figures tt_27 k1] $k1 1e-9] [dict get $design vref] \
        [near [dict get $design figures tt_27 full_scale] [expr {2 * 0.9 / (1 + $k1)}] 1e-9] \
        [format %.4f [dict get $design figures tt_27 full_scale]]
} -result {1 0.9 1 0.7572}

test size-8.3 {the sampler's track time constant, by hand} -body {
    set candidate [dict create wn 0.84 wp 1.68 l 0.15 gate_ff 4.284 figures [dict get $wide figures]]
    set design [role_design $context $candidate 65]
    set cg [expr {23.8 + 5.3 + 8 * (9.3 + 2.1) + 33 + 25 + 0.75}]
    # the 0.5 um switch at 1.1 V peaks at 1.0 x 2 x 1.4 / 1.1 kOhm at tt 27 C
    set kohm [expr {1.0 * 2.0 * 1.4 / 1.1 * 2.0}]
    set tau [expr {$kohm * 1e3 * ($cg + 130) * 1e-15 * 1e9}]
    set k1 [expr {$cg / 130.0}]
    set limit [expr {24.4 / log((1.8 / (1 + $k1)) / (0.05 * 0.9 / 64 / (1 + $k1))) / 2}]
    # the process file keeps six digits of each resistance
    list [near [dict get $design taus tt_27] $tau [expr {1e-5 * $tau}]] [near [dict get $design tau_limits tt_27] $limit 1e-9]
} -result {1 1}

test size-8.4 {the noise unit and the rail settling bound, by hand} -body {
    set candidate [dict create wn 0.84 wp 1.68 l 0.15 gate_ff 4.284 figures [dict get $wide figures]]
    set design [role_design $context $candidate 65]
    set figures [dict get $design figures ss_125]
    set k1 [dict get $figures k1]
    set k8 [dict get $figures k8]
    set k2 [dict get $design figures ff_m40 k2]
    set fs [dict get $figures full_scale]
    # signal at -0.5 dBFS over 44 dB, less quantization and 0.5 mV of
    # comparator noise times (8 + k8)/(1 + k1), against g(8) kT/C with all
    # but C0's source divided by (1 + k1)^2, at 398.15 K
    set signal [expr {pow($fs * pow(10, -0.025), 2) / 2}]
    set lsb [expr {2 * $fs / 256}]
    set allowed [expr {$signal / pow(10, 4.4) - $lsb * $lsb / 12 - pow(0.5e-3 * (8 + $k8) / (1 + $k1), 2)}]
    set factor [expr {1 + ([valdra::prs::g 8] - 1) / pow(1 + $k1, 2)}]
    set unit [expr {1e15 * $factor * 1.380649e-23 * 398.15 / $allowed}]
    # the rail's 27.7 ns to 0.1 LSB of the input at step 2, at ff -40 C
    set rail_limit [expr {27.7 / log(64 * 10 * (2 + $k2))}]
    set rail_bound [bound_of $design rail]
    list [near [dict get $design noise_minimum ss_125] $unit 1e-9] \
        [near [dict get $rail_bound limit] $rail_limit 1e-9] [dict get $rail_bound where] \
        [near [dict get $rail_bound figure] [expr {2 * 4 * 65e-3}] 1e-9]
} -result {1 1 ff_m40 1}

# One step of equations 2.8 to 2.14 with the capacitors written out: at
# step 3 the new unit C carries alpha C on each plate, the two units on the
# rails 2 C with (i - 1) alpha C + (i - 2) beta C on each rail, and the
# switch's gates beta C in all, the n and p halves each in series between
# the rails
test size-8.5 {the attenuation with alpha from the rails, against a charge model of one step} -body {
    set alpha 1.2
    set beta 0.05
    set left [expr {1.0 + $alpha / 2}]
    set rail [expr {2 * $alpha + $beta}]
    set right [expr {2.0 + $rail / 2}]
    set total [expr {$left + $right + $beta / 2}]
    set hand [expr {$left / $total}]

    # The sizing's alphas at step 3 give the same attenuation in the loop
    set alphas [list 0 0 0 $alpha 0 0 0 0 0]
    set factors [valdra::prs::attenuations 8 [valdra::prs::settings [list -alpha $alphas -beta $beta]]]
    list [format %.6f $hand] [near [valdra::prs::h $alpha $beta 0 3] $hand 1e-12] \
        [near [lindex $factors 3] $hand 1e-12]
} -result {0.329897 1 1}

# C0 tracks a full-scale step through the sampler's switch, with its gate
# held at the input plus the boost as the bootstrap holds it, onto rails
# with the sizing's Cg to ground. The network has one pole, so the tail of
# the response gives Rs (Cg + 2 C0), with Rs the switch's on-resistance.
test size-8.6 {the track time constant against a transient of C0 and the rails} -body {
    set committed [valdra::size::read_dict design/process.tcl process]
    set here [valdra::size::context $targets $committed $limits]
    set design [dict get [valdra::size::compute $targets $committed $limits] design]
    set sampler [dict get $design sampler]
    set width [dict get $sampler width]
    set boost [dict get $sampler boost]
    set unit [dict get $design unit]
    lassign [dict get $sampler peaks tt_27] kohm volts
    set cg [dict get $design figures tt_27 cg1]
    set bound [dict get $design taus tt_27]

    # Step both plates by 5 mV about the peak's voltage
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set diffusion [valdra::characterise::diffusion $width]
    set low [expr {$volts - 0.005}]
    set lines [list "* C0 tracking through the sampler's switches" \
        ".lib \"$library\" tt" ".temp 27" ".option reltol=1e-6 abstol=1e-15 vntol=1e-12" \
        "vip inp 0 pwl(0 $low 1n $low 1.01n $volts)" \
        "vim inm 0 pwl(0 $low 1n $low 1.01n [expr {$low - 0.005}])" \
        "egp gate_p 0 inp 0 1" "vbp gate_p_boost gate_p $boost" \
        "egm gate_m 0 inm 0 1" "vbm gate_m_boost gate_m $boost"]
    foreach {name from gate to} {p inp gate_p_boost vcp m inm gate_m_boost vcm} {
        lappend lines "xs$name $from $gate $to 0 sky130_fd_pr__nfet_01v8 w=$width l=0.15 $diffusion"
    }
    lappend lines "c0 vcp vcm ${unit}f" "cgp vcp 0 ${cg}f" "cgm vcm 0 ${cg}f" \
        ".ic v(vcp)=$low v(vcm)=$low" \
        ".control" "set num_threads=1" "tran 0.002n 30n 0 0.002n uic" \
        "let difference = v(vcp) - v(vcm)" \
        "let settled = difference\[length(difference) - 1\]" \
        "let remaining = 1 - difference / settled" \
        "let early = vecmax(time * (remaining gt 0.1))" \
        "let late = vecmax(time * (remaining gt 0.001))" \
        "let tau_ns = 1e9 * (late - early) / ln(100)" \
        "print tau_ns" ".endc" ".end"
    set folder $work/track
    file mkdir $folder
    set channel [open $folder/deck.sp w]
    puts $channel [join $lines \n]
    close $channel
    set before [pwd]
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $before
    }
    if {![regexp -line {^tau_ns = (\S+)$} $log -> measured] || ![string is double -strict $measured]} {
        return "the transient printed no time constant:\n$log"
    }
    puts [format "  track at tt 27 C: time constant %.4f ns from the transient, %.4f ns from Rs (Cg + 2 C0) (%.3f kOhm at %g V, %g um at %g V, Cg %.1f fF)" \
        $measured $bound $kohm $volts $width $boost $cg]
    expr {abs($measured - $bound) <= 0.10 * $bound}
} -result 1

# The command

test size-4.1 {valdra size writes the sizes and the note, and prints the thesis case} -body {
    lassign [valdra size --process $cases/process_small.tcl --sizes $work/sizes.tcl --doc $work/sizing.md] \
        code output message
    set sizes [valdra::size::read_dict $work/sizes.tcl sizes]
    list $code [regexp {kT/C minimum 60\.9 fF} $output] [dict exists $sizes comparator pair] \
        [dict exists $sizes dac unit_cap_ff] [string match "<!-- Written by tclsh bin/valdra size*" [slurp $work/sizing.md]]
} -result {0 1 1 1 1}

test size-4.2 {the sizes keep the comparator roles of the targets} -body {
    set sizes [valdra::size::read_dict $work/sizes.tcl sizes]
    dict get $sizes comparator pair
} -result {w 36.0 l 0.15 segments 4 fingers 2}

# Copy the design targets with one railcap figure dropped or garbled
proc railcap_case {name from to} {
    global work
    set text [slurp design/targets.tcl]
    if {[string first $from $text] < 0} {
        error "design/targets.tcl has no '$from'"
    }
    set channel [open $work/targets_$name.tcl w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}
railcap_case railcap_missing "ss_125      {open {vcp 8.8 vcm 9.6}" "ss_125      {open {vcp 8.8}"
railcap_case high_floor "boost_floor_v 1.25" "boost_floor_v 1.5"

# Copy the small process with its sampler block dropped, or with one
# width short of a boost
proc process_case {name first last {past 0}} {
    global work cases
    set text [slurp $cases/process_small.tcl]
    set from [string first $first $text]
    set to [string first $last $text]
    if {$from < 0 || $to < $from} {
        error "process_small.tcl has no '$first' before '$last'"
    }
    set channel [open $work/process_$name.tcl w]
    puts -nonewline $channel [string replace $text $from [expr {$to - 1 + $past}]]
    close $channel
}
process_case no_sampler "    sampler \{" "\}\n\}\n" 2
process_case uneven_sampler "        \{w 0.5 l 0.15 boost 1.1\}" "        \{w 0.5 l 0.15 boost 1.4\}"
process_case no_typical_noise "                tt_27  \{temp 27" "                ss_125 \{temp 125"
railcap_case railcap_garbled "connected {vcp 23.6 vcm 23.8}" "connected {vcp 23,6 vcm 23.8}"

foreach {name arguments pattern} [list \
        missing [list --process $cases/process_absent.tcl] {*process_absent.tcl: no such file*} \
        garbled [list --process $cases/process_garbled.tcl] {*does not parse*} \
        limits [list --process $cases/process_small.tcl --limits $cases/limits_absent.toml] {*no such limits file*} \
        railcap_missing [list --process $cases/process_small.tcl --targets $work/targets_railcap_missing.tcl] {*measured railcap*no corners ss_125 open vcm*} \
        railcap_garbled [list --process $cases/process_small.tcl --targets $work/targets_railcap_garbled.tcl] {*measured railcap corners tt_27 connected vcp is 23,6, not a number*} \
        no_sampler [list --process $work/process_no_sampler.tcl] {*process has no sampler*} \
        uneven_sampler [list --process $work/process_uneven_sampler.tcl] {*process sampler: width * um has boosts *, not *} \
        no_typical_noise [list --process $work/process_no_typical_noise.tcl] {*process has no noise nfet corners tt_27} \
        high_floor [list --process $cases/process_small.tcl --targets $work/targets_high_floor.tcl] {*no boost of the sampler's sweep reaches the floor of 1.5 V*} \
        option [list --colour red] {*unknown option --colour*}] {
    test size-5.$name "valdra size fails on a $name input and writes nothing" -body {
        file delete -force $work/$name
        lassign [valdra size {*}$arguments --sizes $work/$name/sizes.tcl --doc $work/$name/sizing.md] \
            code output message
        list $code [string match $pattern $message] [file exists $work/$name]
    } -result {1 1 0}
}

# The noise figures of the note are those of tt 27 C

test size-7.1 {the note's gamma and gm are those of the tt 27 C corner, wherever it stands} -body {
    set noise {nfet {w 32.0 l 0.15 frequency 1e8 corners {ss_125 {temp 125 gm_us 900 gamma 0.9} typical {temp 27 gm_us 1000 gamma 1.0}}}}
    set first [dict create corners {ss_125 {process ss temp 125 vdd 1.8} typical {process tt temp 27 vdd 1.8}} noise $noise]
    set second [dict create corners {typical {process tt temp 27.0 vdd 1.8} ss_125 {process ss temp 125 vdd 1.8}} noise $noise]
    lmap record [list $first $second $process] {
        set figures [valdra::size::reference_noise $record]
        list [dict get $figures gamma] [dict get $figures gm_us]
    }
} -result {{1.0 1000} {1.0 1000} {1.0 1000}}

test size-7.2 {a process without a tt 27 C corner, or with a garbled entry for it, fails} -body {
    set noise {nfet {corners {tt_27 {temp 27 gm_us}}}}
    list [catch {valdra::size::reference_noise {corners {ss_125 {process ss temp 125 vdd 1.8}}}} message] $message \
        [catch {valdra::size::reference_noise [dict create corners {tt_27 {process tt temp 27 vdd 1.8}} noise $noise]} message] \
        $message
} -result {1 {process has no tt corner at 27 C for the comparator's noise} 1 {process noise nfet corners tt_27 is 'temp 27 gm_us', not a list of names and figures}}

# The offset model against the offset bench

test size-6.1 {the Pelgrom model with the characterised AVT is within 30 % of the measured offset} -body {
    set committed [valdra::size::read_dict design/process.tcl process]
    set design [dict get [valdra::size::compute $targets $committed $limits] design]
    set figures [valdra::size::comparator_figures $targets $committed $limits \
        [valdra::size::context $targets $committed $limits] $design]
    puts "  predicted [format %.2f [dict get $figures predicted_mv]] mV, measured [dict get $figures measured_mv] mV"
    expr {abs([dict get $figures error_pct]) <= 30}
} -result 1

cleanupTests
