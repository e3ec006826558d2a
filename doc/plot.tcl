# Datasheet plot helpers

package require Tcl 8.6

namespace eval plot {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path [file join $plot::root measure]
package require upmix::measure

# Read the rows of a table after its '#' lines
# Each kind is either "number" or the list of words allowed in that column.
proc plot::readTable {path kinds} {
    set rows {}
    foreach entry [upmix::readLines $path] {
        lassign $entry index fields
        if {[string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != [llength $kinds]} {
            error "$path: line $index has [llength $fields] fields, expected [llength $kinds]"
        }
        set row {}
        foreach field $fields kind $kinds {
            if {$kind eq "number"} {
                if {![regexp $upmix::number $field] || abs(double($field)) == Inf} {
                    error "$path: line $index has a non-numeric field \"$field\""
                }
                lappend row [expr {double($field)}]
            } elseif {$field ni $kind} {
                error "$path: line $index has \"$field\" where one of [join $kind {, }] belongs"
            } else {
                lappend row $field
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }
    puts "read $path: [llength $rows] rows"
    return $rows
}

# Return the rows whose leading fields equal the given words, less those fields
proc plot::select {rows args} {
    set count [llength $args]
    set selected {}
    foreach row $rows {
        if {[lrange $row 0 $count-1] eq $args} {
            lappend selected [lrange $row $count end]
        }
    }
    return $selected
}

# Return a gnuplot data block of the given rows
proc plot::block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]\n
}

# Run gnuplot on a script and check the PNG it wrote
# The picture is written beside its final name and renamed only once gnuplot
# succeeds, so a failed run leaves the committed picture as it was.
proc plot::gnuplot {picture body {width 640} {height 400}} {
    set partial $picture.part
    file delete $partial
    set script [join [list \
        "set terminal pngcairo size $width,$height font \"DejaVu Sans,10\" noenhanced" \
        "set output \"$partial\"" \
        $body \
        "unset output"] \n]
    if {[catch {exec gnuplot << $script 2>@1} output]} {
        file delete $partial
        error "gnuplot failed for $picture: $output"
    }
    if {$output ne ""} {
        puts $output
    }

    # check the header before replacing the picture
    if {![file isfile $partial] || [file size $partial] < 33} {
        file delete $partial
        error "gnuplot wrote no picture for $picture"
    }
    set channel [open $partial rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n"
            || ![binary scan $header @16IuIu columns lines]} {
        file delete $partial
        error "gnuplot wrote something other than a PNG for $picture"
    }
    file rename -force $partial $picture
    puts [format "wrote %s (%d x %d, %.1f kB)" $picture $columns $lines \
        [expr {[file size $picture] / 1000.0}]]
}

# Return the defaults with the command line's --name value pairs applied
proc plot::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] needs a value"
    }
    set options $defaults
    foreach {option value} $arguments {
        set key [string range $option 2 end]
        if {![string match --* $option] || ![dict exists $defaults $key]} {
            error "unknown option $option, known: [join [lmap key [dict keys $defaults] {string cat -- $key}] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

proc plot::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}
