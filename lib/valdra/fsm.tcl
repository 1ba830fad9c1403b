# PRS SAR sequencer in XSPICE

package require Tcl 8.6

namespace eval valdra::fsm {
    # Delays in ns. The low-phase clock is the master clock inverted with a
    # slow rising edge, so that every register on it switches after CLKC has
    # fallen, and a fast falling edge, so that SAMPLE and RS open well before
    # CLKC rises. A flop's clock-to-output delay is flop_clock plus
    # flop_output, because XSPICE adds the two.
    variable timing {
        input_bridge_ns 0.1
        output_edge_ns 0.2
        clkc_rise_ns 2.5
        clkc_fall_ns 2.5
        low_rise_ns 4.5
        low_fall_ns 0.2
        gate_ns 0.2
        flop_clock_ns 0.2
        flop_output_ns 0.1
        sample_rise_ns 1.5
        sample_fall_ns 0.2
        share_rise_ns 0.2
        share_fall_ns 0.2
    }
    variable supply 1.8
}

proc valdra::fsm::timing {} {
    variable timing
    return $timing
}

proc valdra::fsm::delay {name} {
    variable timing
    return [dict get $timing ${name}_ns]n
}

proc valdra::fsm::ports {} {
    set ports {CLK OUTP OUTM SAMPLE SCMP}
    foreach {group top} {SAD 6 SAC 6 RS 5} {
        for {set i $top} {$i >= 0} {incr i -1} {
            lappend ports $group\[$i\]
        }
    }
    lappend ports CLKC
    for {set i 7} {$i >= 0} {incr i -1} {
        lappend ports B\[$i\]
    }
    return $ports
}

proc valdra::fsm::subcircuit {} {
    set lines [list "* Written by tclsh bin/valdra bench. Do not edit." ""]
    lappend lines ".subckt prs_fsm [join [ports] { }]" ""
    lappend lines {*}[clocks] {*}[registers] {*}[controls] {*}[outputs] {*}[models]
    lappend lines ".ends prs_fsm"
    return [join $lines \n]\n
}

proc valdra::fsm::clocks {} {
    return {
        "* bridge the master clock and the comparator outputs"
        "ainputs [CLK OUTP OUTM] [clock plus minus] input_bridge"
        ""
        "* clock the decisions when the comparator outputs part"
        "adecided [plus minus] decided xor_gate"
        ""
        "* derive the comparator clock and the low-phase clock"
        "aclkc clock evaluate clkc_buffer"
        "alow clock low low_inverter"
        ""
    }
}

# State and decision registers on the decision clock, and the state decode
proc valdra::fsm::registers {} {
    set lines {
        "* count the states"
        "astate0 next0 decided null null state0 state0_n state_flop"
        "astate1 next1 decided null null state1 state1_n state_flop"
        "astate2 next2 decided null null state2 state2_n state_flop"
        "anext0 state0 next0 inverter"
        "anext1 [state1 state0] next1 xor_gate"
        "acarry [state1 state0] carry and_gate"
        "anext2 [state2 carry] next2 xor_gate"
        ""
        "* store each decision, 1 when OUTP stays high"
        "adecision plus decided null null decision decision_n state_flop"
        ""
        "* decode the states"
    }
    for {set state 0} {$state < 8} {incr state} {
        set inputs {}
        foreach bit {2 1 0} {
            lappend inputs [expr {($state >> $bit) & 1 ? "state$bit" : "state${bit}_n"}]
        }
        lappend lines "ais$state \[[join $inputs { }]\] is$state and_gate"
    }
    lappend lines ""
    return $lines
}

# Controls and stored bits, all set in the low phase
proc valdra::fsm::controls {} {
    set lines {
        "* track in the low phase of S0"
        "asample [is0 low] track sample_gate"
        ""
        "* share C(i+2) with C(i+3) in the low phase of S(i+1)"
    }
    for {set i 0} {$i < 6} {incr i} {
        lappend lines "ashare$i \[is[expr {$i + 1}] low\] share$i share_gate"
    }

    lappend lines "" "* connect C(i+1) in S(i+1), direct after a high decision, and open it in S0"
    for {set i 0} {$i < 7} {incr i} {
        set select is[expr {$i + 1}]
        foreach {name wanted} {direct decision crossed decision_n} {
            lappend lines \
                "a${name}_set$i \[$select $wanted\] ${name}_set$i and_gate" \
                "a${name}_keep$i \[$select is0 ${name}${i}_n\] ${name}_keep$i nor_gate" \
                "a${name}_next$i \[${name}_set$i ${name}_keep$i\] ${name}_next$i or_gate" \
                "a$name$i ${name}_next$i low null null $name$i ${name}${i}_n low_flop"
        }
    }

    # C0 stays on the rails in every state, the track phase included, so the
    # rails are sampled with it and the MSB is decided from it
    lappend lines "" "* keep C0 on the rails"
    lappend lines "aconnect0 connect0 high_tie"

    lappend lines "" "* store bit j in the low phase after its decision, bit 0 in S0"
    for {set j 7} {$j >= 0} {incr j -1} {
        set select is[expr {(8 - $j) % 8}]
        lappend lines \
            "abit_set$j \[$select decision\] bit_set$j and_gate" \
            "abit_keep$j \[$select bit${j}_n\] bit_keep$j nor_gate" \
            "abit_next$j \[bit_set$j bit_keep$j\] bit_next$j or_gate" \
            "abit$j bit_next$j low null null bit$j bit${j}_n low_flop"
    }
    lappend lines ""
    return $lines
}

proc valdra::fsm::outputs {} {
    set digital {track connect0}
    set analog {SAMPLE SCMP}
    foreach {name pin top} {direct SAD 6 crossed SAC 6 share RS 5} {
        for {set i $top} {$i >= 0} {incr i -1} {
            lappend digital $name$i
            lappend analog ${pin}_$i
        }
    }
    lappend digital evaluate
    lappend analog CLKC
    for {set j 7} {$j >= 0} {incr j -1} {
        lappend digital bit$j
        lappend analog B_$j
    }

    set lines [list "* drive the pins"]
    lappend lines "aoutputs \[[join $digital { }]\] \[[join $analog { }]\] output_bridge"
    lappend lines "" "* bring the state out for testbenches"
    lappend lines "aprobes \[state2 state1 state0\] \[probe_state2 probe_state1 probe_state0\] output_bridge"

    # XSPICE reads a bracket in a vector port as a nested vector, so each
    # bracketed pin is joined to its bridge output through a 0 V source
    lappend lines "" "* join the bracketed pins to their bridges"
    foreach pin $analog {
        if {[regexp {^([A-Z]+)_(\d+)$} $pin -> group index]} {
            lappend lines "v[string tolower $group]$index $group\[$index\] $pin 0"
        }
    }
    lappend lines ""
    return $lines
}

proc valdra::fsm::models {} {
    variable supply
    set half [expr {$supply / 2}]
    set lines [list "* models, every register starting at 0, which is S0 with every switch open"]
    lappend lines ".model input_bridge adc_bridge (in_low=$half in_high=$half\
        rise_delay=[delay input_bridge] fall_delay=[delay input_bridge])"
    lappend lines ".model output_bridge dac_bridge (out_low=0 out_high=$supply out_undef=$half\
        t_rise=[delay output_edge] t_fall=[delay output_edge])"
    foreach {model kind rise fall} {
        clkc_buffer d_buffer clkc_rise clkc_fall
        low_inverter d_inverter low_rise low_fall
        sample_gate d_and sample_rise sample_fall
        share_gate d_and share_rise share_fall
        inverter d_inverter gate gate
        and_gate d_and gate gate
        or_gate d_or gate gate
        nor_gate d_nor gate gate
        xor_gate d_xor gate gate
    } {
        lappend lines ".model $model $kind (rise_delay=[delay $rise] fall_delay=[delay $fall])"
    }
    lappend lines ".model high_tie d_pullup (load=1e-12)"
    foreach model {state_flop low_flop} {
        lappend lines ".model $model d_dff (clk_delay=[delay flop_clock]\
            rise_delay=[delay flop_output] fall_delay=[delay flop_output] ic=0)"
    }
    return $lines
}

package provide valdra::fsm 0.1
