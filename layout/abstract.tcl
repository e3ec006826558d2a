# LEF abstract pin check

namespace eval abstract {}

# Return the macro's size, origin and pins from a LEF text
# The result is a dict: width, height, origin {x y}, and pins, each pin a list of {layer x0 y0 x1 y1}.
proc abstract::read {text} {
    if {![regexp {\n\s*ORIGIN\s+(\S+)\s+(\S+)\s*;} $text -> originX originY]} {
        error "no ORIGIN line"
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "no SIZE line"
    }
    set pins {}
    set name ""
    set layer ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set name [lindex $words 1]
                set layer ""
                dict set pins $name {}
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$name eq ""} {
                    continue
                }
                if {[llength $words] != 5 || $layer eq ""} {
                    error "pin $name: unreadable line \"[string trim $line]\""
                }
                dict lappend pins $name [list $layer {*}[lrange $words 1 4]]
            }
            END {
                if {$name ne "" && [lindex $words 1] eq $name} {
                    set name ""
                }
            }
        }
    }
    if {![dict size $pins]} {
        error "no PIN"
    }
    return [dict create width $width height $height origin [list $originX $originY] pins $pins]
}

# Return the pins that have no metal shape on the macro's edge
# Rectangles are in the cell's own coordinates, so the edges lie at minus the origin.
proc abstract::offEdge {text} {
    set macro [read $text]
    lassign [dict get $macro origin] originX originY
    set left [expr {-$originX}]
    set bottom [expr {-$originY}]
    set right [expr {$left + [dict get $macro width]}]
    set top [expr {$bottom + [dict get $macro height]}]
    set missing {}
    dict for {name shapes} [dict get $macro pins] {
        set found 0
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            if {![string match met* $layer]} {
                continue
            }
            foreach {value edge} [list $x0 $left $x1 $right $y0 $bottom $y1 $top] {
                if {abs($value - $edge) < 0.0005} {
                    set found 1
                }
            }
        }
        if {!$found} {
            lappend missing $name
        }
    }
    return $missing
}

# Check the file named on the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/abstract.tcl FILE.lef"
        exit 2
    }
    set path [lindex $argv 0]
    if {[catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
        set count [dict size [dict get [abstract::read $text] pins]]
        set missing [abstract::offEdge $text]
    } message]} {
        puts stderr "$path: $message"
        exit 1
    }
    if {[llength $missing]} {
        puts stderr "$path: no metal on the macro's edge for [join $missing {, }]"
        exit 1
    }
    puts "$path: $count pins, each with metal on the macro's edge"
}
