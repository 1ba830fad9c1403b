# Bootstrapped sampler

package require Tcl 8.6
package require valdra::options

namespace eval valdra::sampler {
    # Device kind of each sized role, the first two at the top of the sampler dict
    variable roles {
        switch nfet boost_cap mim
        follow nfet join pfet keep nfet start nfet stop pfet charge nfet ground nfet
        cascode nfet release nfet doubler nfet prime nfet doubler_cap mim
        bottom_cap mim load_cap mim release_cap mim
    }

    # Smallest drawn W and L of each kind, in um (the MIM's from capm.1)
    variable minimums {nfet {0.42 0.15} pfet {0.42 0.15} mim {1.0 1.0}}

    # Each half passes its input to its rail
    variable halves {p {VIP VCP} m {VIM VCM}}
}

proc valdra::sampler::fail {message} {
    valdra::fail $message
}

proc valdra::sampler::ports {} {
    return {VDD VSS VIP VIM VCP VCM SAMPLE}
}

# List the nets inside the cell
proc valdra::sampler::inner_nets {stages} {
    set nets {}
    foreach half {p m} {
        foreach net {gate top bottom drive middle} {
            lappend nets ${net}_$half
        }
    }
    for {set stage 1} {$stage <= $stages + 2} {incr stage} {
        lappend nets [expr {$stage == $stages ? "sample_delayed" : $stage == $stages + 2 ? "sample_late" : "delay_$stage"}]
    }
    lappend nets sample_bar nand_middle nor_middle release release_bar release_late \
        boosted boosted_bar
    return $nets
}

# Check the sampler dict and return its sizes by role
proc valdra::sampler::check {sizes} {
    variable roles
    variable minimums
    if {![is_dict $sizes]} {
        fail "sampler is not a dict"
    }
    if {![dict exists $sizes devices]} {
        fail "sampler has no devices"
    }
    set inner [dict get $sizes devices]
    if {![is_dict $inner]} {
        fail "sampler devices is not a dict"
    }
    set checked [dict create]
    dict for {role kind} $roles {
        set parent [expr {$role in {switch boost_cap} ? $sizes : $inner}]
        dict set checked $role [size $parent $role {w l} [dict get $minimums $kind]]
    }
    set fet [dict get $minimums nfet]
    dict set checked inverter [size $inner inverter {wn wp l} [list {*}$fet 0.15]]

    if {![dict exists $inner delay_stages]} {
        fail "sampler role delay_stages is missing"
    }
    set stages [dict get $inner delay_stages]
    if {![string is integer -strict $stages] || $stages < 2 || $stages % 2} {
        fail "sampler role delay_stages is $stages, not an even number of at least 2"
    }
    dict set checked delay_stages $stages
    return $checked
}

proc valdra::sampler::size {parent role keys minimums} {
    valdra::device_size "sampler role $role" $parent $role $keys $minimums
}

proc valdra::sampler::is_dict {value} {
    valdra::is_dict $value
}

proc valdra::sampler::devices {sizes} {
    variable halves
    set checked [check $sizes]
    set table {}

    # Build both halves
    dict for {half pair} $halves {
        lassign $pair input output
        set suffix [string toupper $half]
        foreach net {gate top bottom drive middle} {
            set $net ${net}_$half
        }
        foreach {role drain control source body} [list \
                switch $input $gate $output VSS \
                follow $input $gate $bottom VSS \
                join $gate $drive $top $top \
                keep $drive $gate $bottom VSS \
                start $drive sample_delayed $bottom VSS \
                stop $drive sample_delayed VDD VDD \
                charge VDD boosted $top VSS \
                ground $bottom sample_bar VSS VSS \
                cascode $gate VDD $middle VSS \
                release $middle release VSS VSS] {
            lappend table [fet $checked $role M[string toupper $role]_$suffix $drain $control $source $body]
        }
        lappend table [mim $checked boost_cap CBOOST_$suffix $top $bottom]

        # Slow the bottom plate's rise, so that a rail left at the window's far
        # edge catches up before the gate reaches the input plus the boost
        lappend table [mim $checked bottom_cap CBOTTOM_$suffix $bottom VSS]
    }

    # Delay SAMPLE to sample_delayed, and two stages more to sample_late
    set inverter [dict get $checked inverter]
    set stages [dict get $checked delay_stages]
    set from SAMPLE
    for {set stage 1} {$stage <= $stages + 2} {incr stage} {
        set to delay_$stage
        if {$stage == $stages} {
            set to sample_delayed
        } elseif {$stage == $stages + 2} {
            set to sample_late
        }
        lappend table {*}[inverter $inverter MDELAY$stage $from $to]
        set from $to
    }

    # Ground the bottom plates as SAMPLE falls, and free them only once the join has
    # shared the top plate's charge with the gate, which would otherwise pull them below VSS
    set wn [dict get $inverter wn]
    set wp [dict get $inverter wp]
    set l [dict get $inverter l]
    lappend table \
        [device inverter pfet MNAND_PA $wp $l sample_bar SAMPLE VDD VDD] \
        [device inverter pfet MNAND_PB $wp $l sample_bar sample_late VDD VDD] \
        [device inverter nfet MNAND_NA $wn $l sample_bar sample_late nand_middle VSS] \
        [device inverter nfet MNAND_NB $wn $l nand_middle SAMPLE VSS VSS]

    # Hold release low while SAMPLE or sample_delayed is high
    lappend table \
        [device inverter pfet MNOR_PA $wp $l nor_middle SAMPLE VDD VDD] \
        [device inverter pfet MNOR_PB $wp $l release sample_delayed nor_middle VDD] \
        [device inverter nfet MNOR_NA $wn $l release SAMPLE VSS VSS] \
        [device inverter nfet MNOR_NB $wn $l release sample_delayed VSS VSS]

    # Drive the doubler from release_bar and release_late, which rises only after
    # release_bar has fallen, so that neither doubler nfet clamps the node being lifted
    lappend table {*}[inverter $inverter MRELEASE_BAR release release_bar]
    lappend table {*}[inverter $inverter MRELEASE_LATE release_bar release_late]

    # Boost the charge nfets' gates with a clock doubler. The prime nfets hold both
    # of its nodes a threshold below VDD at reset, where the operating point leaves
    # them near VSS and the first open phase would not charge the boost capacitors.
    lappend table \
        [fet $checked doubler MDOUBLER_A VDD boosted_bar boosted VSS] \
        [fet $checked doubler MDOUBLER_B VDD boosted boosted_bar VSS] \
        [fet $checked prime MPRIME_A VDD VDD boosted VSS] \
        [fet $checked prime MPRIME_B VDD VDD boosted_bar VSS] \
        [mim $checked doubler_cap CDOUBLER_A boosted release_late] \
        [mim $checked doubler_cap CDOUBLER_B boosted_bar release_bar]

    # Load every logic node. A fast edge on a light node couples through the
    # next gate's overlap and lifts a held output past the rail, which forward
    # biases the pfet's drain. The release node gets more, so that its nfets
    # turn off slowly and leave little channel charge on the main gates.
    for {set stage 1} {$stage <= $stages + 2} {incr stage} {
        set net [expr {$stage == $stages ? "sample_delayed" : $stage == $stages + 2 ? "sample_late" : "delay_$stage"}]
        lappend table [mim $checked load_cap CLOAD_[string toupper $net] $net VSS]
    }
    foreach net {sample_bar release_bar release_late} {
        lappend table [mim $checked load_cap CLOAD_[string toupper $net] $net VSS]
    }
    lappend table [mim $checked release_cap CRELEASE release VSS]
    return $table
}

proc valdra::sampler::device {role kind name w l drain gate source body} {
    dict create name $name role $role kind $kind \
        terminals [dict create d $drain g $gate s $source b $body] w $w l $l
}

proc valdra::sampler::fet {checked role name drain gate source body} {
    variable roles
    device $role [dict get $roles $role] $name [dict get $checked $role w] [dict get $checked $role l] \
        $drain $gate $source $body
}

proc valdra::sampler::mim {checked role name top bottom} {
    dict create name $name role $role kind mim terminals [dict create top $top bottom $bottom] \
        w [dict get $checked $role w] l [dict get $checked $role l]
}

proc valdra::sampler::inverter {sizes name input output} {
    set l [dict get $sizes l]
    list \
        [device inverter pfet ${name}_P [dict get $sizes wp] $l $output $input VDD VDD] \
        [device inverter nfet ${name}_N [dict get $sizes wn] $l $output $input VSS VSS]
}

package provide valdra::sampler 0.1
