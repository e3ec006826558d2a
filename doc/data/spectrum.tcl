# Two-tone IF spectrum table

namespace eval spectrum {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable command "signoff sim signoff/upmix.toml iip3 --corner tt --out build/plots_iip3"
    variable folder build/plots_iip3/spec/iip3/tt
    variable output doc/data/two_tone.txt
}
lappend auto_path [file join $spectrum::root measure]
package require upmix::measure

# Return frequency and differential IF level in dBV for every bin from low to high
proc spectrum::levels {record period low high} {
    set spacing [expr {1.0 / $period}]
    foreach frequency [list $low $high] {
        set bins [expr {$frequency / $spacing}]
        if {abs($bins - round($bins)) > 1e-6 * $bins} {
            error [format "%s Hz is not on the %g MHz grid of period %s s" $frequency [expr {$spacing / 1e6}] $period]
        }
    }
    if {$high < $low} {
        error "empty range, $low Hz to $high Hz"
    }

    set output [upmix::signal $record v(if_p) v(if_n)]
    set rows {}
    for {set bin [expr {round($low / $spacing)}]} {$bin <= round($high / $spacing)} {incr bin} {
        set frequency [expr {$bin * $spacing}]
        lappend rows [list $frequency [upmix::level $record $output $period $frequency]]
    }
    return $rows
}

# Write the table under its provenance lines
proc spectrum::write {path comments rows} {
    set lines [lmap comment $comments {string cat "# " $comment}]
    lappend lines "# f_ghz level_dbv"
    foreach row $rows {
        lassign $row frequency level
        lappend lines [format "%.3f %8.2f" [expr {$frequency / 1e9}] $level]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $path: [llength $rows] bins"
}

# Return the sorted statements of one subcircuit, continuations joined
proc spectrum::subcircuit {text cell} {
    set statements {}
    set inside 0
    foreach line [split $text \n] {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {[regexp -nocase "^\\.subckt $cell " $line]} {
            set inside 1
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements]} {
            lset statements end "[lindex $statements end] [string trim [string range $line 1 end]]"
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return [lsort $statements]
        }
        lappend statements $line
    }
    error "no complete subcircuit $cell"
}

proc spectrum::main {} {
    variable command
    variable folder
    variable output

    # check that the run simulated the drawn macro
    set cells [file join $folder cells.spice]
    if {![file isfile $cells]} {
        error "$cells: missing file, run $command first"
    }
    set channel [open $cells r]
    set netlist [read $channel]
    close $channel
    foreach cell {upmix_ip} {
        if {![regexp -line "^\\* $cell, extracted by Magic\$" $netlist]} {
            error "$cells: $cell is not the extraction"
        }
    }

    # check that the schematic blocks are those of the tree
    foreach cell {upmix_coil} {
        set channel [open spice/$cell.spice r]
        set source [read $channel]
        close $channel
        if {[subcircuit $netlist $cell] ne [subcircuit $source $cell]} {
            error "$cells: $cell differs from spice/$cell.spice, run $command again"
        }
    }

    set record [upmix::readRecord [file join $folder iip3_hl.dat]]
    puts "read [dict get $record file]: [dict get $record count] samples"
    set rows [levels $record 40e-9 1.70e9 2.10e9]
    write $output [list \
        "Written by tclsh doc/data/spectrum.tcl from iip3_hl.dat of this run:" \
        "  $command" \
        "IF output spectrum at tt (1.8 V, 27 C), high-linearity mode" \
        "Tones at 50 and 75 MHz, -20 dBm each (available), LO 1.95 GHz at 0 dBm" \
        "Whole macro from its flat Magic extraction (capacitance only), coils as schematics" \
        "Level of v(if_p) - v(if_n) in dB against 1 V peak, 25 MHz bins of the last 40 ns"] $rows
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    cd $spectrum::root
    if {[llength $argv]} {
        puts stderr "usage: tclsh doc/data/spectrum.tcl"
        exit 1
    }
    if {[catch spectrum::main message]} {
        puts stderr "spectrum.tcl: $message"
        exit 1
    }
}
