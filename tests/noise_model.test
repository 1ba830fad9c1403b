# Static noise bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require valdra::subcircuit
package require valdra::noise_model
package require valdra::characterise
package require valdra::comparator

set cases tests/cases
set work build/tests/noise_model
file delete -force $work
file mkdir $work

set boltzmann 1.380649e-23
set kelvin 300.15

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Subcircuits

test noise_model-1.1 {roles of the schematic comparator} -body {
    set subcircuit [valdra::subcircuit::read build/netlist/comparator.spice comparator]
    set roles [valdra::subcircuit::comparator_roles $subcircuit]
    list [llength [dict get $subcircuit ports]] [dict map {role devices} $roles {
        lmap device $devices {dict get $device name}
    }]
} -result {17 {tail XMT pair_p XMIP pair_m XMIM latch_pp XMLPP latch_mp XMLMP latch_pn XMLPN latch_mn XMLMN}}

test noise_model-1.2 {fingers with swapped drains and sources, and the probed copy} -body {
    set subcircuit [valdra::subcircuit::read $cases/comparator_fingers.spice comparator]
    set roles [valdra::subcircuit::comparator_roles $subcircuit]
    set text [valdra::subcircuit::probed $subcircuit comparator_probed {{* extra card}}]
    set lines [split [string trim $text] \n]
    list [dict map {role devices} $roles {llength $devices}] \
        [lindex $lines 0] \
        [lsearch -all -inline -regexp $lines {tail_sense}] \
        [expr {[llength $lines] - [llength [dict get $subcircuit cards]]}] \
        [lrange $lines end-1 end]
} -result [list {tail 2 pair_p 2 pair_m 2 latch_pp 1 latch_mp 1 latch_pn 1 latch_mn 1} \
    {.subckt comparator_probed VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[0] TRIMN[0] xp xm} \
    [list {X2 tail_sense clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15} \
        {X3 VSS clk tail_sense VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15} \
        {vtail_sense tail tail_sense 0}] \
    4 {{* extra card} {.ends comparator_probed}}]

test noise_model-1.3 {ngspice name of an inner device} -body {
    set subcircuit [valdra::subcircuit::read $cases/comparator_fingers.spice comparator]
    set device [lindex [dict get [valdra::subcircuit::comparator_roles $subcircuit] pair_m] 1]
    valdra::subcircuit::inner xdut $device gm
} -result {@m.xdut.x7.msky130_fd_pr__nfet_01v8[gm]}

test noise_model-1.4 {a missing netlist fails} -body {
    valdra::subcircuit::read $cases/comparator_absent.spice comparator
} -returnCodes error -match glob -result {*no such netlist*}

test noise_model-1.5 {a garbled transistor fails} -body {
    valdra::subcircuit::devices [valdra::subcircuit::read $cases/comparator_garbled.spice comparator]
} -returnCodes error -match glob -result {*XMIP has no valid l*}

test noise_model-1.6 {a subcircuit without .ends fails} -body {
    set text [slurp $cases/comparator_fingers.spice]
    valdra::subcircuit::read [spit $work/open.spice [string map {.ends *} $text]] comparator
} -returnCodes error -match glob -result {*has no .ends*}

test noise_model-1.7 {a comparator without xm fails} -body {
    set text [slurp $cases/comparator_fingers.spice]
    set path [spit $work/no_xm.spice [regsub -all {\mxm\M} $text xn]]
    valdra::subcircuit::probed [valdra::subcircuit::read $path comparator] comparator_probed
} -returnCodes error -match glob -result {*comparator has no net xm}

test noise_model-1.8 {a comparator without its tail device fails} -body {
    set text [slurp $cases/comparator_fingers.spice]
    set path [spit $work/no_tail.spice [regsub -all -line {^X[23] .*$} $text {}]]
    valdra::subcircuit::probed [valdra::subcircuit::read $path comparator] comparator_probed
} -returnCodes error -match glob -result {*no nfet of role tail*}

test noise_model-1.9 {a missing cell fails} -body {
    valdra::subcircuit::read $cases/comparator_fingers.spice latch
} -returnCodes error -match glob -result {*no subcircuit latch}

# Run valdra noise-model alone with signoff's process, temperature and
# supply set from a list (an empty item leaves its variable unset), and
# return its exit code and message
proc command {corner args} {
    set environment [list env -u SIGNOFF_NETLIST -u SIGNOFF_HEADER -u SIGNOFF_DIR \
        -u SIGNOFF_PROCESS -u SIGNOFF_TEMP -u SIGNOFF_VDD]
    foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} value $corner {
        if {$value ne ""} {
            lappend environment $name=$value
        }
    }
    set code 0
    if {[catch {exec {*}$environment [info nameofexecutable] bin/valdra noise-model {*}$args} message details]} {
        set reason [dict get $details -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : -1}]
    }
    list $code $message
}

set typical {tt 27 1.8}

test noise_model-1.10 {the command fails on a missing netlist, header or deck, and without sign-off's settings} -body {
    set header [spit $work/header.spice ".temp 27\n"]
    set bare [spit $work/bare_header.spice "* no temperature\n"]
    set runs [list \
        [command $typical --netlist $cases/comparator_absent.spice --header $header --work $work/command] \
        [command $typical --netlist $cases/comparator_fingers.spice --header $work/absent.spice --work $work/command] \
        [command $typical --netlist $cases/comparator_fingers.spice --header $bare --work $work/command] \
        [command $typical --deck $work/absent.sp --netlist $cases/comparator_fingers.spice --header $header \
            --work $work/command] \
        [command $typical]]
    lmap run $runs {
        lassign $run code message
        list $code [lindex [regexp -inline {(no such \w+|sets no .temp|is not set)} $message] 1]
    }
} -result {{1 {no such netlist}} {1 {no such header}} {1 {sets no .temp}} {1 {no such bench}} {1 {is not set}}}

test noise_model-1.11 {the command fails before any run without signoff's corner, or at one that was not characterised} -body {
    set header [spit $work/header.spice ".temp 27\n"]
    set common [list --netlist $cases/comparator_fingers.spice --header $header --work $work/uncharacterised]
    set runs [list [command {{} 27 1.8} {*}$common] [command {tt 27 {}} {*}$common] [command {tt 0 1.8} {*}$common]]
    list {*}[lmap run $runs {
        lassign $run code message
        list $code [lindex [regexp -inline {(SIGNOFF_\w+ is not set|no characterised corner is tt at 0 C and 1.8 V)} $message] 1]
    }] [string match "*(corners: tt_27 (tt 27 C 1.8 V), ss_125 (ss 125 C 1.8 V), ff_m40 (ff -40 C 1.8 V),*" \
        [lindex $runs 2 1]] [file exists $work/uncharacterised/transient]
} -result {{1 {SIGNOFF_PROCESS is not set}} {1 {SIGNOFF_VDD is not set}} {1 {no characterised corner is tt at 0 C and 1.8 V}} 1 0}

# Mid-integration on waveforms drawn by hand. The clock rises through half
# supply at 1.1 ns and the mean of xp and xm falls 0.5 V/ns from 1.8 V there.
# The first output falls through half supply at 3.1 ns, where the mean is
# 0.8 V, so the midpoint is 1.3 V at 2.1 ns, with the current 100 uA +
# 10 uA/ns. With falls 0 the nets rise from VSS instead, as in a PMOS pair.
proc table {args} {
    set options [dict merge {first outp late 4.1 rises 1 reset 1 decides 1 falls 1} $args]
    set table [dict create time {} supply {} clock {} xp {} xm {} outp {} outm {} current {}]
    for {set step 0} {$step <= 1000} {incr step} {
        set t [expr {$step * 0.01}]
        dict lappend table time [expr {$t * 1e-9}]
        dict lappend table supply 1.8
        set clock [expr {min(1.8, max(0.0, ($t - 1.0) * 9.0))}]
        dict lappend table clock [expr {[dict get $options rises] ? $clock : 0.0}]
        set elapsed [expr {max(0.0, $t - 1.1)}]
        if {[dict get $options falls]} {
            dict lappend table xp [expr {1.8 - 0.6 * $elapsed}]
            dict lappend table xm [expr {1.8 - 0.4 * $elapsed}]
        } else {
            dict lappend table xp [expr {0.6 * $elapsed}]
            dict lappend table xm [expr {0.4 * $elapsed}]
        }
        set early [expr {min(1.8, max(0.0, 1.8 - ($t - 3.0) * 9.0))}]
        set late [expr {min(1.8, max(0.0, 1.8 - ($t - [dict get $options late] + 0.1) * 9.0))}]
        if {![dict get $options decides]} {
            lassign {1.8 1.8} early late
        }
        if {![dict get $options reset] && $t < 2.0} {
            set early 0.0
        }
        if {[dict get $options first] eq "outp"} {
            dict lappend table outp $early
            dict lappend table outm $late
        } else {
            dict lappend table outp $late
            dict lappend table outm $early
        }
        dict lappend table current [expr {100e-6 + 10e-6 * $t}]
    }
    return $table
}

# Edge, decision and midpoint in ns, xp, xm and their mean in V, current in uA
proc rounded {bias} {
    lmap {name scale} {edge 1e9 decision 1e9 time 1e9 xp 1 xm 1 mean 1 current 1e6} {
        format %.6g [expr {$scale * [dict get $bias $name]}]
    }
}

test noise_model-2.1 {mid-integration when outp falls first} -body {
    rounded [valdra::noise_model::mid_integration [table first outp]]
} -result {1.1 3.1 2.1 1.2 1.4 1.3 121}

test noise_model-2.2 {mid-integration when outm falls first} -body {
    rounded [valdra::noise_model::mid_integration [table first outm]]
} -result {1.1 3.1 2.1 1.2 1.4 1.3 121}

test noise_model-2.3 {the earlier output sets the decision, in either order} -body {
    list [lindex [rounded [valdra::noise_model::mid_integration [table first outp late 3.5]]] 1] \
        [lindex [rounded [valdra::noise_model::mid_integration [table first outm late 3.5]]] 1]
} -result {3.1 3.1}

test noise_model-2.4 {a comparator that does not decide fails} -body {
    valdra::noise_model::mid_integration [table decides 0]
} -returnCodes error -match glob -result {*did not decide*}

test noise_model-2.5 {an output low at the clock edge fails} -body {
    valdra::noise_model::mid_integration [table reset 0]
} -returnCodes error -match glob -result {*outp is below half supply at the clock edge*}

test noise_model-2.6 {a clock that never rises fails} -body {
    valdra::noise_model::mid_integration [table rises 0]
} -returnCodes error -match glob -result {*clock never rises*}

test noise_model-2.7 {a garbled transient table fails} -body {
    set text "time v(vdd) v(clkc) v(xp) v(xm) v(outp) v(outm) pair_current\n"
    append text "0 1.8 0 1.8 1.8 1.8 1.8 0\n1e-12 1.8 0 nan 1.8 1.8 1.8 0\n"
    valdra::noise_model::read_table [spit $work/garbled.txt $text]
} -returnCodes error -match glob -result {*'nan' in column xp is not a finite number}

test noise_model-2.8 {a short transient row fails} -body {
    set text "time v(vdd) v(clkc) v(xp) v(xm) v(outp) v(outm) pair_current\n"
    append text "0 1.8 0 1.8 1.8 1.8 1.8 0\n1e-12 1.8 0 1.8 1.8 1.8 0\n"
    valdra::noise_model::read_table [spit $work/short.txt $text]
} -returnCodes error -match glob -result {*holds 7 values, not 8}

# Figures of a measurement drawn by hand: 2e-22 x 300.15 K / 1 mS gives a
# model of 60.03 nV^2/Hz against 50, and the pair's fingers sum to 1.1 mS on
# one side and 0.9 mS on the other
test noise_model-2.9 {figures of a measurement with the pair in unequal fingers} -body {
    set devices {}
    foreach role {pair_p pair_p pair_m pair_m latch_pp} gm {0.6e-3 0.5e-3 0.45e-3 0.45e-3 1e-3} {
        lappend devices [dict create name x role $role gm $gm id 1e-5]
    }
    set result [dict create \
        bias {edge 2.1e-9 decision 3.3e-9 time 2.6e-9 xp 0.8 xm 0.79 mean 0.795 current 200e-6} \
        static {temperature 27 xbias 0.795 pair_current 210e-6 transfer 1e-3 density 50e-18 coefficient 2e-22} \
        devices $devices]
    dict map {name value} [valdra::noise_model::figures $result] {format %.6g $value}
} -result {xbias_v 0.795 mid_ns 0.5 decision_ns 1.2 pair_current_transient_ua 200 pair_current_static_ua 210 current_gap_pct 5 gm_ms 1 noise_nv2hz 50 model_nv2hz 60.03 error_signed_pct 20.06 error_pct 20.06 gm_devices_ms 1}

test noise_model-2.10 {a model under .noise gives a negative signed error and a positive distance} -body {
    set result [dict create \
        bias {edge 2.1e-9 decision 3.3e-9 time 2.6e-9 xp 0.8 xm 0.79 mean 0.795 current 200e-6} \
        static {temperature 27 xbias 0.795 pair_current 190e-6 transfer 1e-3 density 80e-18 coefficient 2e-22} \
        devices {}]
    set figures [valdra::noise_model::figures $result]
    lmap name {current_gap_pct error_signed_pct error_pct} {format %.6g [dict get $figures $name]}
} -result {-5 -24.9625 24.9625}

test noise_model-2.11 {integration nets that rise, as a PMOS pair's did, fail} -body {
    valdra::noise_model::mid_integration [table falls 0]
} -returnCodes error -match glob -result {*integration nets did not fall*}

# Bench deck and the model's coefficient, which is the pair's 2 x 4 k gamma
# at the run's corner, checked against the product by hand. A doubled kT
# must double it exactly.

puts "  writing the decks of design/sizes.tcl, and copying the command with the noise_kt fault"
exec [info nameofexecutable] bin/valdra schematic --out $work/xschem
exec [info nameofexecutable] bin/valdra bench --out $work/xschem --decks $work/decks
file mkdir $work/patched
file copy bin lib $work/patched
exec patch -s -d $work/patched -p1 < tests/faults/noise_kt.patch

set characterised [dict get [valdra::read_variable design/process.tcl process "process file"] noise nfet]
set gamma [dict get $characterised corners tt_27 gamma]
set model_coefficient [expr {8 * $boltzmann * $gamma}]

test noise_model-3.1 {the deck names its generator, equals the committed one and carries no coefficient} -body {
    set text [slurp $work/decks/noise_model.sp]
    list [string match "* Comparator noise at the mid-integration bias, written by tclsh bin/valdra bench from *. Do not edit.*" $text] \
        [expr {$text eq [slurp benches/noise_model.sp]}] [regexp {noise_coefficient|coefficient =} $text]
} -result {1 1 0}

test noise_model-3.2 {the noise_kt fault doubles the model's coefficient} -body {
    set script "lappend auto_path [list [file normalize $work/patched/lib]]\n"
    append script "package require valdra::noise_model\nputs \[valdra::noise_model::coefficient $gamma\]\n"
    set patched [exec [info nameofexecutable] << $script]
    format %.6f [expr {$patched / [valdra::noise_model::coefficient $gamma]}]
} -result 2.000000

test noise_model-3.3 {the characterised gamma does not go through the model's kT} -setup {
    rename valdra::comparator::kt kept_kt
    proc valdra::comparator::kt {temperature} {expr {2 * [kept_kt $temperature]}}
} -body {
    # The figures that a corner's deck prints for the noise device, with a
    # drain current noise of 4 k T gm x 1.25 at 27 C
    set gm 2e-3
    set figures [dict create onoise_spectrum [expr {sqrt(4 * $boltzmann * $kelvin * $gm * 1.25)}] \
        [valdra::characterise::inner xnoise nfet id] 3e-4 [valdra::characterise::inner xnoise nfet gm] $gm]
    set run [dict create name tt_27 log none figures $figures]
    set result [valdra::characterise::noise_figures $run {name tt_27 process tt temp 27 vdd 1.8} nfet]
    format %.6f [dict get $result gamma]
} -cleanup {
    rename valdra::comparator::kt {}
    rename kept_kt valdra::comparator::kt
} -result 1.250000

test noise_model-3.4 {the deck reads .noise at the frequency where gamma was characterised} -body {
    if {![regexp -line {^\.param input_common=\S+ frequency=(\S+)$} [slurp $work/decks/noise_model.sp] -> frequency]} {
        error "the deck sets no frequency"
    }
    expr {$frequency == [dict get $characterised frequency]}
} -result 1

test noise_model-3.5 {the coefficient is 8 k gamma} -body {
    near [expr {[valdra::noise_model::coefficient 1.5] / (8 * $boltzmann * 1.5)}] 1.0 1e-12
} -result 1

# Choice of gamma by corner, from process files written here

proc process_file {name corners noise} {
    global work
    set process [dict create kit sky130A corners $corners \
        noise [list nfet [list w 32.0 l 0.15 frequency 1e8 corners $noise]]]
    spit $work/process_$name.tcl "set process [list $process]\n"
}

proc gamma_at {name process temp vdd} {
    global work
    set picked [valdra::noise_model::corner_gamma $work/process_$name.tcl \
        [dict create process $process temp $temp vdd $vdd]]
    list [dict get $picked name] [dict get $picked gamma]
}

proc gamma_error {name process temp vdd} {
    if {[catch {gamma_at $name $process $temp $vdd} message options]} {
        return [list [lindex [dict get $options -errorcode] 0] $message]
    }
    return [list passed $message]
}

set warm {tt_27 {process tt temp 27 vdd 1.8}}
set hot {ss_125 {process ss temp 125 vdd 1.8}}
set figures {tt_27 {temp 27 gamma 1.5} ss_125 {temp 125 gamma 2.5}}
process_file forward [concat $warm $hot] $figures
process_file backward [concat $hot $warm] [dict create ss_125 [dict get $figures ss_125] tt_27 [dict get $figures tt_27]]
process_file supplies {ff_125 {process ff temp 125 vdd 1.8} ff_125_1v62 {process ff temp 125 vdd 1.62}} \
    {ff_125 {temp 125 gamma 3.8} ff_125_1v62 {temp 125 gamma 4.2}}

test noise_model-3.6 {each corner takes its own gamma, in either order of the corners} -body {
    list [gamma_at forward tt 27 1.8] [gamma_at forward ss 125 1.8] \
        [gamma_at backward tt 27 1.8] [gamma_at backward ss 125 1.8] [gamma_at backward ss 125.0 1.80]
} -result {{tt_27 1.5} {ss_125 2.5} {tt_27 1.5} {ss_125 2.5} {ss_125 2.5}}

test noise_model-3.7 {corners that differ in supply alone take their own gamma} -body {
    list [gamma_at supplies ff 125 1.62] [gamma_at supplies ff 125 1.8]
} -result {{ff_125_1v62 4.2} {ff_125 3.8}}

test noise_model-3.8 {a corner with no noise figures fails, naming it} -body {
    process_file no_hot [concat $warm $hot] [dict create tt_27 [dict get $figures tt_27]]
    gamma_error no_hot ss 125 1.8
} -result [list VALDRA "$work/process_no_hot.tcl: noise nfet has no figures for corner ss_125, which the run's corner matches"]

test noise_model-3.9 {a run at no characterised corner fails, naming the corners} -body {
    gamma_error forward ss -40 1.8
} -result [list VALDRA "$work/process_forward.tcl: no characterised corner is ss at -40 C and 1.8 V, so it has no channel noise factor (corners: tt_27 (tt 27 C 1.8 V), ss_125 (ss 125 C 1.8 V))"]

test noise_model-3.10 {a garbled corner or noise record fails, naming the corner} -body {
    process_file garbled_gamma [concat $warm $hot] {tt_27 {temp 27 gamma 1.5} ss_125 {temp 125 gamma 2,5}}
    process_file odd_record [concat $warm $hot] {tt_27 {temp 27 gamma 1.5} ss_125 {temp 125 gamma}}
    process_file negative [concat $warm $hot] {tt_27 {temp 27 gamma 1.5} ss_125 {temp 125 gamma -2.5}}
    process_file garbled_corner {tt_27 {process tt temp 27 vdd 1.8} ss_125 {process ss temp hot vdd 1.8}} $figures
    process_file short_corner {tt_27 {process tt temp 27 vdd 1.8} ss_125 {process ss temp 125}} $figures
    lmap name {garbled_gamma odd_record negative garbled_corner short_corner} {
        lindex [gamma_error $name ss 125 1.8] 1
    }
} -result [list \
    "$work/process_garbled_gamma.tcl: noise nfet corners ss_125 gamma is '2,5', not a positive number" \
    "$work/process_odd_record.tcl: noise nfet corners ss_125 is 'temp 125 gamma', with no gamma" \
    "$work/process_negative.tcl: noise nfet corners ss_125 gamma is '-2.5', not a positive number" \
    "$work/process_garbled_corner.tcl: corner ss_125 temp is 'hot', not a number" \
    "$work/process_short_corner.tcl: corner ss_125 has no vdd"]

test noise_model-3.11 {a process file with the single gamma of tt 27 C fails} -body {
    spit $work/process_single.tcl "set process {corners {$warm} noise {nfet {w 32.0 l 0.15 temp 27 frequency 1e8 gamma 3.1}}}\n"
    lindex [gamma_error single tt 27 1.8] 1
} -result "$work/process_single.tcl: noise nfet has no corners, so it predates the noise runs at every corner"

# Bench runs through signoff sim, at tt 27 C unless a test says otherwise

# Write the noise stand-in with its parameters set
proc standin {name args} {
    global cases work
    set values [dict merge {standin_gm 1m standin_current 100u standin_resistor 1k standin_gap 0} $args]
    set line .param
    dict for {parameter value} $values {
        append line " $parameter=$value"
    }
    set text [slurp $cases/comparator_noise_standin.spice]
    if {![regsub -line {^\.param standin_gm=.*$} $text $line text]} {
        error "the stand-in has no parameter line"
    }
    spit $work/$name/comparator.spice $text
}

# The stand-in's input-referred density is 2 x 4kTR and the model's is
# coefficient x T / gm, so R sets the model's error
proc resistor {error} {
    global model_coefficient boltzmann
    expr {$model_coefficient / (8 * $boltzmann * 1e-3 * (1 + $error))}
}

# Run the bench and return the exit code, the figures of values.csv by row,
# signoff's output, every figure that the bench printed and the command's
# log. The options are the corner, the command (bin/valdra or a patched
# copy) and signoff's at list.
proc simulate {name netlist args} {
    global cases work
    set options [dict merge {corner tt_27 valdra bin/valdra at {}} $args]
    set corner [dict get $options corner]
    set out $work/$name/out
    set at [expr {[dict get $options at] eq "" ? {} : [list --at [dict get $options at]]}]
    puts "  $name: noise_model on $netlist at $corner $at with [dict get $options valdra]"
    set code 0
    if {[catch {exec signoff sim $cases/noise_model.toml noise_model --schematic --corner $corner {*}$at \
            --samples 0 --out $out -D comparator=$netlist -D valdra=[dict get $options valdra] \
            >& $work/$name.txt} message details]} {
        set reason [dict get $details -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "signoff sim did not run: $message"
        }
        set code [lindex $reason 2]
    }
    set figures {}
    set values $out/spec/values.csv
    if {[file exists $values]} {
        set channel [open $values]
        gets $channel
        while {[gets $channel line] >= 0} {
            lassign [split $line ,] row where value
            dict set figures $row $value
        }
        close $channel
    }
    set output [slurp $work/$name.txt]
    set printed {}
    if {[regexp -line "^noise_model $corner\\M\[^:\]*: (.*)\$" $output -> line]} {
        foreach pair [split $line ,] {
            lassign [split [string trim $pair] =] key value
            dict set printed $key $value
        }
    }
    set log ""
    foreach path [glob -nocomplain $out/spec/noise_model/*/command.log] {
        append log [slurp $path]
    }
    puts "  $name: exit $code, $figures"
    return [list $code $figures $output $printed $log]
}

# Corner and gamma that the command says it took
proc chosen {result} {
    if {![regexp -line {^channel noise factor (\S+) of corner (\S+) in } [lindex $result 4] -> gamma corner]} {
        return none
    }
    list $corner $gamma
}

proc figure {result name} {
    lassign $result code figures
    if {![dict exists $figures $name]} {
        error "no $name (exit $code, figures $figures)"
    }
    dict get $figures $name
}

proc no_figures {result} {
    lassign $result code figures
    expr {$code != 0 && [dict size $figures] == 0}
}

test noise_model-4.1 {a stand-in 29 % under the model is met, and its figures match the hand calculation} -body {
    set ohms [resistor -0.29]
    set result [simulate under29 [standin under29 standin_resistor $ohms]]
    list [lindex $result 0] \
        [near [figure $result error] 29.0 0.05] \
        [near [figure $result error_signed] -29.0 0.05] \
        [near [figure $result noise] [expr {1e18 * 8 * $boltzmann * $kelvin * $ohms}] 0.01] \
        [near [figure $result model] [expr {1e18 * $model_coefficient * $kelvin / 1e-3}] 0.01] \
        [near [figure $result gm] 1.0 0.001] \
        [near [figure $result current_static] 200.0 0.1] \
        [near [figure $result current_transient] 200.0 0.1]
} -result {0 1 1 1 1 1 1 1}

test noise_model-4.2 {the same stand-in with the doubled kT fails the row} -body {
    set result [simulate under29_kt [standin under29_kt standin_resistor [resistor -0.29]] \
        valdra $work/patched/bin/valdra]
    list [lindex $result 0] [near [figure $result error_signed] 42.0 0.1] [expr {[figure $result error] > 30}]
} -result {1 1 1}

foreach {name error code} {over305 0.305 1 under305 -0.305 1 over295 0.295 0} {
    test noise_model-4.3.$name "a stand-in [expr {100 * $error}] % from the model" -body {
        set result [simulate $name [standin $name standin_resistor [resistor $error]]]
        list [lindex $result 0] [near [figure $result error] [expr {abs(100 * $error)}] 0.05]
    } -result [list $code 1]
}

# standin_gap raises the transient's pair current, so the static one is
# 1 / (1 + gap) - 1 from it
foreach {name gap fails} {low105 0.1173 1 high105 -0.0950 1 low95 0.1050 0} {
    test noise_model-4.4.$name "static pair current [format %+.1f [expr {100 * (1 / (1 + $gap) - 1)}]] % from the transient's" -body {
        set result [simulate $name [standin $name standin_gap $gap standin_resistor [resistor 0]]]
        if {$fails} {
            list [no_figures $result] [string match "*more than 10 %*" [lindex $result 2]]
        } else {
            list [expr {[lindex $result 0] == 0}] [near [figure $result gap] [expr {100 * (1 / (1 + $gap) - 1)}] 0.1]
        }
    } -result {1 1}
}

test noise_model-4.5 {a missing, a garbled and a foreign netlist make the run fail} -body {
    set text [slurp $cases/comparator_noise_standin.spice]
    set no_xm [spit $work/no_xm_standin.spice [regsub -all {\mxm\M} $text xn]]
    lmap {name netlist} [list absent $cases/comparator_absent.spice garbled $cases/comparator_garbled.spice \
            no_xm $no_xm foreign $cases/comparator_standin.spice] {
        no_figures [simulate $name $netlist]
    }
} -result {1 1 1 1}

# The schematic netlist of the transistor comparator. Its transfer is
# checked against the sum of the pair's device gm, a second calculation.

set comparator build/netlist/comparator.spice

test noise_model-5.1 {the transistor comparator meets the row, and its transfer is the pair's gm} -body {
    set result [simulate transistor $comparator]
    list [lindex $result 0] [expr {[figure $result error] < 30}] [expr {abs([figure $result gap]) < 10}] \
        [near [expr {[figure $result gm] / [dict get [lindex $result 3] gm_devices_ms]}] 1.0 0.02]
} -result {0 1 1 1}

test noise_model-5.2 {the transistor comparator with the doubled kT reads at least 40 % high} -body {
    set result [simulate transistor_kt $comparator valdra $work/patched/bin/valdra]
    list [lindex $result 0] [expr {[figure $result error_signed] >= 40}]
} -result {1 1}

# The row at the other locked corners, each with the gamma of its own corner
set own [dict get $characterised corners]
foreach corner {ss_125 ff_m40} {
    test noise_model-5.3.$corner "the transistor comparator meets the row at $corner with its own gamma" -body {
        set result [simulate transistor_$corner $comparator corner $corner]
        list [lindex $result 0] [expr {[figure $result error] < 30}] [chosen $result]
    } -result [list 0 1 [list $corner [dict get $own $corner gamma]]]
}

# signoff's at moves a run's temperature and keeps its corner's name, so the
# corner is found by process, temperature and supply
test noise_model-5.4 {a run moved to another characterised corner takes that corner's gamma} -body {
    set result [simulate moved_ff_125 $comparator corner ff_m40 at temp=125]
    list [chosen $result] [dict exists [lindex $result 3] error_pct]
} -result [list [list ff_125 [dict get $own ff_125 gamma]] 1]

test noise_model-5.5 {a run moved to an uncharacterised temperature fails, naming the corners} -body {
    set result [simulate moved_tt_0 $comparator at temp=0]
    list [no_figures $result] [string match "*no characterised corner is tt at 0 C and 1.8 V*(corners: tt_27 *" \
        [lindex $result 2][lindex $result 4]] [chosen $result]
} -result {1 1 none}

cleanupTests
