# Datasheet tables from the datasheet runs

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set generator "tclsh doc/data/collect.tcl"

# Runs and the commands that made them
set commands {
    convert {signoff sim signoff/upmix.toml convert --corner tt --out build/datasheet_convert}
    iip3 {signoff sim signoff/upmix.toml iip3 --corner tt --out build/datasheet_iip3}
    states {signoff sim signoff/design/upmix_datasheet.toml states --corner tt --out build/datasheet_states}
    response {signoff sim signoff/design/upmix_datasheet.toml response --corner tt,ss_hot,ff_hot -j 3 --out build/datasheet_response}
    powerdown {signoff sim signoff/upmix.toml powerdown --corner tt --out build/datasheet_powerdown}
    wake {signoff sim signoff/design/upmix_datasheet.toml wake --corner tt --out build/datasheet_wake}
}
set corners {tt ss_hot ff_hot}
set points {50 150 250 350 450 550 650 750 850}
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Return the figures that one run printed, from its deck log and, where the bench has one, its post log
proc figures {bench corner {logs {run.log post.log}}} {
    set folder build/datasheet_$bench
    foreach cell {upmix_ip} {
        if {![file isdirectory $folder/cells/$cell]} {
            error "$folder: no extraction of $cell, so the run did not use the drawn macro"
        }
    }
    set figures {}
    foreach log $logs {
        set path $folder/spec/$bench/$corner/$log
        if {![file isfile $path]} {
            error "$path: missing file"
        }
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[regexp "^(\\w+) = ($::number)\$" [string trim $line] -> name value]} {
                dict set figures $name [expr {double($value)}]
            }
        }
        close $channel
    }
    puts "read $folder/spec/$bench/$corner: [dict size $figures] figures"
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name was not printed"
    }
    return [dict get $figures $name]
}

# Write a table with its provenance
proc table {path title runs heading rows} {
    set channel [open $path w]
    puts $channel "# Written by $::generator from the figures that these runs printed:"
    foreach run $runs {
        puts $channel "#   [dict get $::commands $run]"
    }
    puts $channel "# $title"
    puts $channel "# Whole macro from its flat Magic extraction (capacitance only), coils as schematics"
    puts $channel "# $heading"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    puts "wrote $path"
}

# Collect the response points
set rows {}
foreach corner $corners {
    set printed [figures response $corner]
    foreach mode {hl lp} {
        if {[llength $rows]} {
            lappend rows ""
        }
        set gains {}
        foreach megahertz $points {
            set gain [figure $printed [format gain_%s_%03d_db $mode $megahertz]]
            lappend gains $gain
            lappend rows [format "%-6s %-2s %3d %6.2f" $corner $mode $megahertz $gain]
        }

        # report flatness and the lowest point
        set lowest [tcl::mathfunc::min {*}$gains]
        set spread [expr {[tcl::mathfunc::max {*}$gains] - $lowest}]
        set where [lindex $points [lsearch -exact -real $gains $lowest]]
        puts [format "%s %s: flatness %.2f dB, lowest %.2f dB at %d MHz" \
            $corner $mode $spread $lowest $where]
    }
}
table doc/data/response.txt \
    "Conversion gain against RF frequency, RF -20 dBm, LO = RF + 1.9 GHz at 0 dBm" \
    response "corner mode f_rf_mhz gain_db" $rows

# Collect the four mode-pin states at tt
set convert [figures convert tt]
set intercept [figures iip3 tt]
set states [figures states tt]
set rows {}
foreach {state hl lp gain iip3 power} [list \
    high_linearity 1 0 [figure $convert gain_hl_db] [figure $intercept iip3_hl_dbm] \
        [figure $convert power_hl_mw] \
    low_power 0 1 [figure $convert gain_lp_db] [figure $intercept iip3_lp_dbm] \
        [figure $convert power_lp_mw] \
    both_high 1 1 [figure $states gain_both_high_db] [figure $states iip3_both_high_dbm] \
        [figure $states power_both_high_mw] \
    both_low 0 0 [figure $states gain_both_low_db] [figure $states iip3_both_low_dbm] \
        [figure $states power_both_low_mw]] {
    lappend rows [format "%-14s %d %d %6.2f %6.2f %6.2f" $state $hl $lp $gain $iip3 $power]
}
table doc/data/states.txt \
    "Mode-pin states at tt (1.8 V, 27 C), gain and power at RF 50 MHz -20 dBm, IIP3 at 50 and 75 MHz" \
    {convert iip3 states} "state hl lp gain_db iip3_dbm power_mw" $rows

# Collect the power-down state at tt
set down [figures powerdown tt run.log]
set wake [figures wake tt]
set rows {}
foreach {mode hl lp} {hl 1 0 lp 0 1} {
    set power [figure $down power_pd_${mode}_mw]
    lappend rows [format "%-2s %d %d %6.3f %6.4f %6.1f %5.2f %5.2f" $mode $hl $lp $power \
        [expr {$power / [figure $down vsup]}] [figure $wake wake_${mode}_ns] \
        [figure $down if_${mode}] [figure $down tank_${mode}]]
}
table doc/data/powerdown.txt \
    "Power-down at tt (1.8 V, 27 C), LO running at 0 dBm, RF idle; wake to gain within 0.1 dB with RF 50 MHz at -20 dBm" \
    {powerdown wake} "mode hl lp power_mw current_ma wake_ns if_pin_v tank_v" $rows
