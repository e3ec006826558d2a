# Model sweeps over input level and RF frequency, with transistor check points

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] measure] $here
package require upmix::model

proc fail {message} {
    puts stderr "sweeps.tcl: $message"
    exit 1
}

# Return a deck of one bench body and a list of runs
# Each run is {record settings}; settings are alterparam pairs.
proc sweepDeck {title header netlist bench instance runs stop start columns} {
    global root
    set replace {}
    if {$instance ne ""} {
        set replace [list {^xdut\s.*\supmix\s*$} $instance]
    }
    set lines [list "* $title" ".include \"$header\""]
    if {$netlist ne ""} {
        lappend lines ".include \"$netlist\""
    }
    lappend lines [model::withoutControl [model::body [file join $root benches $bench] $replace]]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option interp" "save $columns"
    foreach run $runs {
        lassign $run record settings
        foreach {name value} $settings {
            lappend lines "alterparam $name=$value"
        }
        lappend lines "reset" "tran [model::step [file join $root benches $bench]] $stop $start" "linearize $columns" "wrdata $record $columns"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh model/sweeps.tcl OUT CORNER"
}
lassign $argv out corner
set root [file dirname $here]
set out [file normalize $out]
set bench [file join $out spec model $corner]
set work [file join $out sweeps $corner]
file mkdir $work
set env(SPICE_USERINIT_DIR) [file join $out spice]
if {![file exists [file join $out spice .spiceinit]]} {
    fail "$out/spice/.spiceinit is missing; run the model bench through signoff first"
}

if {[catch {
    set parameters [model::readParameters [file join $bench model.params]]
    set header [file join $bench header.spice]
    set netlist [file join $bench cells.spice]
    set card [model::card $parameters]
    set instance "ndut rf_p rf_n lo_p lo_n if_p if_n iref hl lp pd vdd 0 upmix_card"
    # The model's RF coupling settles with 20 ns, so its runs start reading at 120 ns.
    set modelHeader [file join $work model_header.spice]
    model::spit $modelHeader "[model::slurp $header]$card\n"
    cd $work
    puts "sweeps at $corner in $work"

    set levels {}
    for {set level -40} {$level <= 8} {incr level} {
        lappend levels $level
    }
    set frequencies {50 150 250 350 450 550 650 750 850}
    set tones {-35 -30 -25 -20 -15 -10 -5}
    set results {}

    foreach {mode state} {hl 1 lp 0} {
        # Model: gain against RF level
        set runs {}
        foreach level $levels {
            lappend runs [list level_${mode}_$level.dat [list hl_level $state rf_dbm $level]]
        }
        model::spit level_$mode.sp [sweepDeck "Model gain against level, $mode" $modelHeader "" \
            convert.sp $instance $runs 140n 120n "v(rf_p) v(rf_n) v(if_p) v(if_n)"]
        model::ngspice level_$mode.sp
        set gains [lmap level $levels {model::gain level_${mode}_$level.dat 50e6 1.95e9 20e-9}]
        foreach level $levels gain $gains {
            lappend results [list model gain_level $mode $level $gain]
        }
        set compression [model::compressionPoint $levels $gains]
        if {$compression eq ""} {
            error "$mode: the model gain never fell 1 dB up to [lindex $levels end] dBm"
        }
        lappend results [list model p1db $mode $compression ""]

        # Model: intercept against tone level
        set runs {}
        foreach level $tones {
            lappend runs [list tones_${mode}_$level.dat [list hl_level $state tone_dbm $level]]
        }
        model::spit tones_$mode.sp [sweepDeck "Model intercept against tone level, $mode" $modelHeader "" \
            iip3.sp $instance $runs 160n 120n "v(src_p) v(src_n) v(if_p) v(if_n)"]
        model::ngspice tones_$mode.sp
        foreach level $tones {
            lappend results [list model iip3_level $mode $level \
                [model::intercept tones_${mode}_$level.dat 50e6 75e6 1.95e9 40e-9 100]]
        }

        # Model: gain against RF frequency
        set runs {}
        foreach frequency $frequencies {
            lappend runs [list frequency_${mode}_$frequency.dat \
                [list hl_level $state f_rf ${frequency}e6 f_lo [expr {$frequency * 1e6 + 1.9e9}]]]
        }
        model::spit frequency_$mode.sp [sweepDeck "Model gain against RF frequency, $mode" $modelHeader "" \
            convert.sp $instance $runs 140n 120n "v(rf_p) v(rf_n) v(if_p) v(if_n)"]
        model::ngspice frequency_$mode.sp
        foreach frequency $frequencies {
            lappend results [list model gain_frequency $mode $frequency \
                [model::gain frequency_${mode}_$frequency.dat ${frequency}e6 [expr {$frequency * 1e6 + 1.9e9}] 20e-9]]
        }

        # Transistors: one point on each curve
        # The level point sits on the grid next to the model's 1 dB point.
        set check [expr {round($compression)}]
        set tone [dict get $model::plan tone_dbm $mode]
        set runs [list \
            [list check_level_$mode.dat [list hl_level $state rf_dbm $check]] \
            [list check_frequency_$mode.dat [list rf_dbm -20 f_rf 850e6 f_lo 2.75e9]]]
        model::spit check_$mode.sp [sweepDeck "Transistor points, $mode" $header $netlist \
            convert.sp "" $runs 220n 200n "v(rf_p) v(rf_n) v(if_p) v(if_n)"]
        model::spit check_tones_$mode.sp [sweepDeck "Transistor intercept point, $mode" $header $netlist \
            iip3.sp "" [list [list check_tones_$mode.dat [list hl_level $state tone_dbm $tone]]] \
            240n 200n "v(src_p) v(src_n) v(if_p) v(if_n)"]
        model::ngspice check_$mode.sp
        model::ngspice check_tones_$mode.sp
        lappend results [list transistors gain_level $mode $check \
            [model::gain check_level_$mode.dat 50e6 1.95e9 20e-9]]
        lappend results [list transistors gain_frequency $mode 850 \
            [model::gain check_frequency_$mode.dat 850e6 2.75e9 20e-9]]
        lappend results [list transistors iip3_level $mode $tone \
            [model::intercept check_tones_$mode.dat 50e6 75e6 1.95e9 40e-9 100]]
    }

    set channel [open results.txt w]
    puts $channel "# Sweeps at $corner, written by model/sweeps.tcl: source curve mode x y"
    foreach result $results {
        puts $channel [join $result " "]
    }
    close $channel
    puts "wrote [file join $work results.txt]"
} message]} {
    fail $message
}
