# Plot table tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plot.tcl]
source [file join $root doc data spectrum.tcl]
set cases [file join $root tests cases]
set kinds {{tt ss_hot ff_hot} {hl lp} number number}

# Keep written tables out of the tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    upmix-plots-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

test table-rows {comment and blank lines are skipped and numbers are parsed} -body {
    set rows [plot::readTable [file join $cases made_up_response.txt] $kinds]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {18 {tt hl 50.0 1.5} {ff_hot lp 850.0 0.8}}

test table-select {rows are picked by their leading words} -body {
    set rows [plot::readTable [file join $cases made_up_response.txt] $kinds]
    plot::select $rows ss_hot lp
} -result {{50.0 -0.1} {450.0 0.3} {850.0 0.7}}

test table-short-row {a row with a field missing names its line} -body {
    plot::readTable [file join $cases plot_table_short_row.txt] $kinds
} -returnCodes error -match glob -result {*plot_table_short_row.txt: line 4 has 3 fields, expected 4}

test table-bad-number {a garbled number is an error} -body {
    plot::readTable [file join $cases plot_table_bad_number.txt] $kinds
} -returnCodes error -match glob -result {*line 4 has a non-numeric field "0.9x"}

test table-unknown-word {a corner outside the list is an error} -body {
    plot::readTable [file join $cases plot_table_unknown_corner.txt] $kinds
} -returnCodes error -match glob -result {*line 4 has "tt_hot" where one of tt, ss_hot, ff_hot belongs}

test table-no-rows {a table of comments alone is an error} -body {
    plot::readTable [file join $cases plot_table_comments_only.txt] $kinds
} -returnCodes error -match glob -result {*: no data rows}

test table-missing {a missing table is an error} -body {
    plot::readTable [file join $cases no_such_table.txt] $kinds
} -returnCodes error -match glob -result {*no_such_table.txt: missing file}

test spectrum-levels {every bin gives the differential level in dBV} -body {
    set record [upmix::readRecord [file join $cases spectrum_four_tones.rec]]
    lmap row [spectrum::levels $record 4e-9 1.5e9 2.25e9] {
        lassign $row frequency level
        format "%.2f %.2f" [expr {$frequency / 1e9}] $level
    }
} -result {{1.50 -60.00} {1.75 -20.00} {2.00 -40.00} {2.25 -80.00}}

test spectrum-off-grid {a range edge off the bin grid is an error} -body {
    set record [upmix::readRecord [file join $cases spectrum_four_tones.rec]]
    spectrum::levels $record 4e-9 1.6e9 2.25e9
} -returnCodes error -match glob -result {1.6e9 Hz is not on the 250 MHz grid*}

test spectrum-above-nyquist {a bin above Nyquist is an error} -body {
    set record [upmix::readRecord [file join $cases spectrum_four_tones.rec]]
    spectrum::levels $record 4e-9 4.75e9 5e9
} -returnCodes error -match glob -result {*at or above Nyquist*}

test spectrum-no-output {a record without v(if_n) is an error} -body {
    set record [upmix::readRecord [file join $cases spectrum_no_if_n.rec]]
    spectrum::levels $record 4e-9 1.5e9 2.25e9
} -returnCodes error -match glob -result {*column v(if_n) absent}

test spectrum-table {the table reads back with its comment lines first} -body {
    set record [upmix::readRecord [file join $cases spectrum_four_tones.rec]]
    set path [makeFile "" two_tone.txt]
    spectrum::write $path {{Written by a test} {  second line}} \
        [spectrum::levels $record 4e-9 1.5e9 2.25e9]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list [lrange $lines 0 3] [plot::readTable $path {number number}]
} -result {{{# Written by a test} {#   second line} {# f_ghz level_dbv} {1.500   -60.00}} {{1.5 -60.0} {1.75 -20.0} {2.0 -40.0} {2.25 -80.0}}}

test spectrum-subcircuit {the run's block matches its source with continuations joined} -body {
    set source ".subckt blk a b\n* feed\nr1 a b 1k\n.model dd d cj=1\n+ mj=0.3\n\n.ends blk\n"
    set run ".subckt blk a b\n.model dd d cj=1 mj=0.3\nr1  a b 1k\n.ends blk\n"
    expr {[spectrum::subcircuit $source blk] eq [spectrum::subcircuit $run blk]}
} -result 1

test spectrum-subcircuit-changed {a changed value no longer matches} -body {
    set source ".subckt blk a b\nc1 a b 4p\n.ends blk\n"
    set run ".subckt blk a b\nc1 a b 12.8p\n.ends blk\n"
    expr {[spectrum::subcircuit $source blk] eq [spectrum::subcircuit $run blk]}
} -result 0

test spectrum-subcircuit-absent {a netlist without the block is an error} -body {
    spectrum::subcircuit ".subckt other a b\n.ends other\n" blk
} -returnCodes error -result {no complete subcircuit blk}

cleanupTests
file delete -force $scratch
