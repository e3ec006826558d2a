# Model bench: block characterisation and agreement with the transistors

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] measure] $here
package require upmix::model

proc fail {message} {
    puts stderr "bench.tcl: $message"
    exit 1
}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $env($name)
}

# Characterise one mode from its blocks
proc characterise {mode header netlist sides} {
    set plan $model::plan
    dict with plan {}

    # Two tones at the gates, then the known imbalance
    model::spit blocks_$mode.sp [model::blockDeck $header $netlist $mode $sides]
    set log [model::ngspice blocks_$mode.sp]
    set levels [model::measured $log {idd tank idd_pd if_pd}]
    set known [lindex [model::imbalances $log $sides] 0]

    set record [upmix::readRecord tones_$mode.dat]
    set gate [model::tone $record v(rfg_p) v(rfg_n) $tone_period $f_1]
    set tank [model::tone $record v(out_p) v(out_n) $tone_period [expr {$f_lo - $f_1}]]
    set low [model::tone $record v(if_p) v(if_n) $tone_period [expr {$f_lo - $f_1}]]
    set high [model::tone $record v(if_p) v(if_n) $tone_period [expr {$f_lo - $f_2}]]
    set im3_low [model::tone $record v(if_p) v(if_n) $tone_period [expr {$f_lo - 2 * $f_1 + $f_2}]]
    set im3_high [model::tone $record v(if_p) v(if_n) $tone_period [expr {$f_lo - 2 * $f_2 + $f_1}]]
    set ratio [expr {max($im3_low / $low, $im3_high / $high)}]
    lassign [model::admittance $record $tone_period $f_1] conductance capacitance

    set record [upmix::readRecord offset_$mode.dat]
    set carrier [model::tone $record v(out_p) v(out_n) $leak_period $f_lo]

    # Follower gain and output resistance at the tank's level
    model::spit follower_$mode.sp [model::followerDeck $header $netlist $mode [dict get $levels tank]]
    set log [model::ngspice follower_$mode.sp]
    set loaded [model::complexValue $log loaded]
    set impedance [model::complexValue $log impedance]
    set factor [model::openFactor $loaded [model::complexValue $log open] $impedance]

    # Take the follower's gain from the two-tone record
    # Its AC gain is 0.26 dB higher in low-power mode, where the tank's LO harmonics move its bias.
    set follower [expr {$low / $tank * $factor}]
    set a1 [expr {$tank / $gate * $follower}]
    return [dict create \
        a1 $a1 \
        a3 [model::cubic $a1 $ratio $gate] \
        idd [expr {-[dict get $levels idd]}] \
        idd_pd [expr {-[dict get $levels idd_pd]}] \
        if_pd [dict get $levels if_pd] \
        r_out [lindex $impedance 0] \
        factor $factor \
        c_gate $capacitance \
        g_gate $conductance \
        per_imbalance [expr {$carrier * $follower / abs($known)}] \
        known $known]
}

set directory [setting SIGNOFF_DIR]
set header [file normalize [setting SIGNOFF_HEADER]]
set netlist [file normalize [setting SIGNOFF_NETLIST]]
set corner [setting SIGNOFF_CORNER]
cd $directory
puts "model bench at $corner in $directory"

if {[catch {
    set sides [model::halves $netlist]
    puts "RF pair: [llength [dict get $sides p]] devices a side"

    # Blocks, per mode
    foreach mode {hl lp} {
        set found($mode) [characterise $mode $header $netlist $sides]
        puts "$mode: [dict get $found($mode) known] A of known imbalance"
    }

    # Imbalance of each mismatch sample, both modes
    set text [model::slurp $header]
    set worst {hl 0.0 lp 0.0}
    for {set seed 1} {$seed <= [dict get $model::plan seeds]} {incr seed} {
        model::spit sample_$seed.spice [model::mismatchHeader $text $seed]
        model::spit sample_$seed.sp [model::sampleDeck [file normalize sample_$seed.spice] $netlist $sides]
        lassign [model::imbalances [model::ngspice sample_$seed.sp] $sides] hl lp
        puts [format "sample %2d: dI %.2f uA (hl), %.2f uA (lp)" $seed [expr {$hl * 1e6}] [expr {$lp * 1e6}]]
        dict set worst hl [expr {max([dict get $worst hl], abs($hl))}]
        dict set worst lp [expr {max([dict get $worst lp], abs($lp))}]
    }

    # Model parameters
    set parameters {}
    foreach mode {hl lp} {
        dict with found($mode) {}
        dict set parameters a1_$mode $a1
        dict set parameters a3_$mode $a3
        dict set parameters leak_$mode [expr {$per_imbalance * [dict get $worst $mode]}]
        dict set parameters idd_$mode $idd
        dict set parameters r_out_$mode $r_out
        dict set parameters c_gate_$mode $c_gate
        dict set parameters g_gate_$mode $g_gate
    }
    # Both runs read the same current in power-down. Their IF levels differ by some 20 mV with hl,
    # so the model takes the mean.
    dict set parameters idd_pd [expr {max([dict get $found(hl) idd_pd], [dict get $found(lp) idd_pd])}]
    dict set parameters v_cm_pd [expr {([dict get $found(hl) if_pd] + [dict get $found(lp) if_pd]) / 2.0}]
    set channel [open model.params w]
    puts $channel "# Model parameters at $corner, written by model/bench.tcl"
    dict for {name value} $parameters {
        puts $channel [format "%s %.6g" $name $value]
    }
    close $channel

    # Whole mixer and model at the convert point
    dict with model::plan {}
    model::spit mixer.sp [model::mixerDeck $header $netlist]
    model::ngspice mixer.sp
    foreach mode {hl lp} {
        set transistors($mode) [model::gain convert_$mode.dat $f_rf $f_lo $convert_period]
        file rename -force convert_$mode.dat mixer_$mode.dat
    }
    model::spit model.sp [model::modelDeck $header $parameters]
    model::ngspice model.sp
    foreach mode {hl lp} {
        set behaviour($mode) [model::gain convert_$mode.dat $f_rf $f_lo $convert_period]
    }
} message]} {
    fail $message
}

# Figures
set error 0.0
foreach mode {hl lp} {
    set amplitude [expr {2.0 * [model::toneAmplitude [dict get $model::plan leak_rf_dbm] \
        [dict get $model::plan rsource]]}]
    set wanted [expr {10.0 ** ($behaviour($mode) / 20.0) * $amplitude}]
    puts [format "a1_%s = %.5g" $mode [dict get $parameters a1_$mode]]
    puts [format "a3_%s = %.5g" $mode [dict get $parameters a3_$mode]]
    puts [format "leak_%s_mv = %.5g" $mode [expr {[dict get $parameters leak_$mode] * 1e3}]]
    puts [format "worst_imbalance_%s_ua = %.5g" $mode [expr {[dict get $worst $mode] * 1e6}]]
    set carrier [expr {[dict get $parameters leak_$mode] / [dict get $found($mode) factor]}]
    puts [format "lo_leak_%s_db = %.5g" $mode [expr {20.0 * log10($wanted / $carrier)}]]
    puts [format "gain_model_%s_db = %.5g" $mode $behaviour($mode)]
    puts [format "gain_transistors_%s_db = %.5g" $mode $transistors($mode)]
    set error [expr {max($error, abs($behaviour($mode) - $transistors($mode)))}]
}
puts [format "gain_error_db = %.5g" $error]
