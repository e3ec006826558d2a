# Record reading and single-bin DFT

package require Tcl 8.6
package provide upmix::measure 1.0

namespace eval upmix {
    variable pi [expr {acos(-1.0)}]
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Return the non-blank lines of a file as pairs of line number and fields
proc upmix::readLines {file} {
    if {![file isfile $file]} {
        error "$file: missing file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set lines {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] ne ""} {
            lappend lines [list $index [regexp -all -inline {\S+} $line]]
        }
    }
    return $lines
}

# Read a wrdata record into a dict: file, names, columns, start, step, count
proc upmix::readRecord {file} {
    variable number
    set lines [readLines $file]
    if {[llength $lines] == 0} {
        error "$file: empty record"
    }

    # check the header
    set names [lindex $lines 0 1]
    if {[regexp $number [lindex $names 0]]} {
        error "$file: header missing, the first line holds numbers"
    }
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$file: wrong header, expected time and at least one vector"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$file: wrong header, repeated column name"
    }
    set width [llength $names]

    # parse the rows
    set rows {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry line fields
        if {[llength $fields] != $width} {
            error "$file: line $line has [llength $fields] fields, header has $width"
        }
        set row {}
        foreach field $fields {
            if {![regexp $number $field] || abs(double($field)) == Inf} {
                error "$file: line $line has a non-numeric field \"$field\""
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    set count [llength $rows]
    if {$count < 2} {
        error "$file: too short, $count sample(s)"
    }

    # check the time step
    set start [lindex $rows 0 0]
    set stop [lindex $rows end 0]
    set step [expr {($stop - $start) / ($count - 1)}]
    if {$step <= 0} {
        error "$file: time is not increasing"
    }
    # Allow the printed time resolution on top of 1e-6 of the step. wrdata
    # keeps 9 significant digits, so a few hundred steps away from zero the
    # rounding alone moves a sample by more than 1e-6 of the step.
    set first [lindex $lines 1 1 0]
    set last [lindex $lines end 1 0]
    set quantum [expr {max([Quantum $first], [Quantum $last])}]
    set tolerance [expr {1e-6 * $step + $quantum}]
    set previous [expr {$start - $step}]
    for {set k 0} {$k < $count} {incr k} {
        set time [lindex $rows $k 0]
        if {$time <= $previous} {
            error "$file: time is not increasing at sample $k ($time s)"
        }
        if {abs($time - $start - $k * $step) > $tolerance} {
            error "$file: non-uniform time step at sample $k ($time s)"
        }
        set previous $time
    }

    # store by column
    set columns {}
    for {set c 0} {$c < $width} {incr c} {
        dict set columns [lindex $names $c] [lmap row $rows {lindex $row $c}]
    }
    return [dict create file $file names $names columns $columns \
        start $start step $step count $count]
}

# Return the last-digit weight of a printed number
proc upmix::Quantum {field} {
    if {double($field) == 0} {
        return 0.0
    }
    regexp {^[-+]?[0-9]*\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $field -> decimals exponent
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    return [expr {10.0 ** ($exponent - [string length $decimals])}]
}

# Return one column, or the difference of two
proc upmix::signal {record positive {negative ""}} {
    set columns [dict get $record columns]
    foreach name [list $positive $negative] {
        if {$name ne "" && ![dict exists $columns $name]} {
            error "[dict get $record file]: column $name absent"
        }
    }
    if {$negative eq ""} {
        return [dict get $columns $positive]
    }
    return [lmap p [dict get $columns $positive] n [dict get $columns $negative] {
        expr {$p - $n}
    }]
}

# Return first sample and sample count of the final period
proc upmix::window {record period} {
    dict with record {}
    set intervals [expr {$period / $step}]
    set whole [expr {round($intervals)}]
    if {$whole < 1 || abs($intervals - $whole) > 1e-6 * $intervals} {
        error "$file: period $period s is not a whole number of steps ($intervals)"
    }
    if {$whole > $count - 1} {
        set span [expr {($count - 1) * $step}]
        error "$file: truncated, span $span s is shorter than period $period s"
    }
    # The last sample repeats the phase of the first one, so drop it.
    return [list [expr {$count - 1 - $whole}] $whole]
}

# Return the complex peak amplitude {re im} at one frequency
proc upmix::amplitude {record values period frequency} {
    variable pi
    set file [dict get $record file]
    lassign [window $record $period] first count
    set cycles [expr {$frequency * $period}]
    set bin [expr {round($cycles)}]
    if {$bin < 1 || abs($cycles - $bin) > 1e-6 * $cycles} {
        error "$file: $frequency Hz is not on a bin of period $period s ($cycles cycles)"
    }
    if {2 * $bin >= $count} {
        error "$file: $frequency Hz is at or above Nyquist for step [dict get $record step] s"
    }

    # correlate with the bin, reducing the phase index to keep precision
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach value [lrange $values $first [expr {$first + $count - 1}]] {
        set phase [expr {2.0 * $pi * (($bin * $k) % $count) / $count}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr k
    }
    return [list [expr {2.0 * $real / $count}] [expr {2.0 * $imaginary / $count}]]
}

proc upmix::magnitude {complex} {
    lassign $complex real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Convert a voltage ratio to dB
proc upmix::db {ratio} {
    if {![string is double -strict $ratio] || !($ratio > 0)} {
        error "cannot take dB of magnitude $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Return the bin level in dBV, naming the file on a zero bin
proc upmix::level {record values period frequency} {
    set magnitude [magnitude [amplitude $record $values $period $frequency]]
    if {!($magnitude > 0)} {
        error "[dict get $record file]: zero magnitude at $frequency Hz"
    }
    return [db $magnitude]
}

# Return the values with time in [from, to]
proc upmix::slice {record values from to} {
    dict with record {}
    set stop [expr {$start + ($count - 1) * $step}]
    set slack [expr {1e-6 * $step}]
    if {$from < $start - $slack || $to > $stop + $slack} {
        error "$file: truncated, \[$from, $to\] s lies outside the record \[$start, $stop\] s"
    }
    set first [expr {max(0, int(ceil(($from - $start) / $step - 1e-6)))}]
    set last [expr {min($count - 1, int(floor(($to - $start) / $step + 1e-6)))}]
    if {$last < $first} {
        error "$file: no sample in \[$from, $to\] s"
    }
    return [lrange $values $first $last]
}
