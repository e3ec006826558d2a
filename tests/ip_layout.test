# Macro floor plan tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout ip_plan.tcl]

proc sortShapes {shapes} {
    lsort [lmap shape $shapes {
        lmap value $shape {expr {[string is double $value] ? [format %.3f $value] : $value}}
    }]
}

# Return the shapes that overlap another shape of the same layer in a second list
proc overlaps {first second} {
    set result {}
    foreach a $first {
        lassign $a layer x0 y0 x1 y1
        foreach b $second {
            lassign $b other u0 v0 u1 v1
            if {$other eq $layer && $x0 < $u1 && $u0 < $x1 && $y0 < $v1 && $v0 < $y1} {
                lappend result [list $a $b]
            }
        }
    }
    return $result
}

puts "hierarchy"

test hierarchy-1 {channel and macro hold the schematic's instances} -body {
    list [lmap block [ipplan::channelBlocks] {lrange $block 0 1}] \
        [lmap block [ipplan::macroBlocks] {lrange $block 0 1}]
} -result {{{xinput upmix_input} {xcore upmix_core} {xload upmix_load} {xfol upmix_follower}} {{xbias upmix_bias} {xchan upmix_channel}}}

test hierarchy-2 {the load and the followers share the tank's centre line} -body {
    lmap block [ipplan::channelBlocks] {
        lassign $block name - - y
        expr {$name in {xload xfol} ? $y == $ipplan::centre : 1}
    }
} -result {1 1 1 1}

puts "mirror halves"

test mirror-1 {p tank straps and IF leg stay below the centre line, so their images never touch them} -body {
    set shapes [concat [ipplan::tankStraps] [ipplan::ifLeg]]
    list [lsort -unique [lmap shape $shapes {expr {[lindex $shape 4] < $ipplan::centre}}]] \
        [overlaps $shapes [ipplan::mirror $shapes]]
} -result {1 {}}

test mirror-2 {the log_p strap stays left of x = 0 and its image lands on the log_n pad} -body {
    set strap [ipplan::loStrap]
    set image [mirror::shapes $strap]
    list [lsort -unique [lmap shape $strap {expr {[lindex $shape 3] < 0}}]] \
        [expr {[lrange [lindex $image 0] 1 end] eq [ipplan::place xinput 12.18 -57.0 14.285 -54.5]}]
} -result {1 1}

test mirror-3 {mirroring twice gives the straps back} -body {
    set shapes [ipplan::tankStraps]
    expr {[sortShapes [ipplan::mirror [ipplan::mirror $shapes]]] eq [sortShapes $shapes]}
} -result 1

puts "nets apart"

test apart-1 {no strap of one net overlaps a strap of another on the same layer} -body {
    set nets [dict create out_p [ipplan::tankStraps] out_n [ipplan::mirror [ipplan::tankStraps]] \
        if_p [ipplan::ifLeg] if_n [ipplan::mirror [ipplan::ifLeg]] \
        log_p [ipplan::loStrap] log_n [mirror::shapes [ipplan::loStrap]]]
    dict for {net shapes} [ipplan::rfStraps] {
        dict set nets $net $shapes
    }
    dict for {net shapes} [ipplan::biasStraps] {
        dict set nets $net $shapes
    }
    set clashes {}
    set names [dict keys $nets]
    foreach a $names {
        foreach b [lrange $names [expr {[lsearch $names $a] + 1}] end] {
            if {[string match vss* $a] && [string match vss* $b]} {
                continue
            }
            if {[llength [overlaps [dict get $nets $a] [dict get $nets $b]]]} {
                lappend clashes "$a $b"
            }
        }
    }
    set clashes
} -result {}

test apart-2 {gate straps never overlap a tank or IF strap on any metal} -body {
    set gates [concat [ipplan::loStrap] [mirror::shapes [ipplan::loStrap]] {*}[dict values [ipplan::rfStraps]]]
    set outputs [concat [ipplan::tankStraps] [ipplan::mirror [ipplan::tankStraps]] \
        [ipplan::ifLeg] [ipplan::mirror [ipplan::ifLeg]]]
    set found {}
    foreach a $gates {
        lassign $a - x0 y0 x1 y1
        foreach b $outputs {
            lassign $b - u0 v0 u1 v1
            if {$x0 < $u1 && $u0 < $x1 && $y0 < $v1 && $v0 < $y1} {
                lappend found [list $a $b]
            }
        }
    }
    set found
} -result {}

puts "pins"

test pins-1 {pins in the schematic's port order} -body {
    lmap pin [ipplan::pins] {lindex $pin 0}
} -result {rf_p rf_n lo_p lo_n out_p out_n if_p if_n iref hl lp pd vdd vss vss_core}

test pins-2 {every pin touches the macro's edge} -body {
    set top [lindex [ipplan::place xinput 0.0 0.0 0.0 50.4] 3]
    lmap pin [ipplan::pins] {
        lassign $pin name - x0 y0 x1 y1
        expr {$x0 == $ipplan::left || $x1 == $ipplan::right || $y0 == $ipplan::bottom || $y1 == $top}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test pins-3 {differential pins are mirror images} -body {
    set pins {}
    foreach pin [ipplan::pins] {
        dict set pins [lindex $pin 0] [lrange $pin 2 end]
    }
    set result {}
    foreach {p n} {out_p out_n if_p if_n} {
        lassign [dict get $pins $p] x0 y0 x1 y1
        lappend result [expr {[dict get $pins $n] eq [list $x0 [expr {2 * $ipplan::centre - $y1}] $x1 [expr {2 * $ipplan::centre - $y0}]]}]
    }
    foreach {p n} {rf_p rf_n lo_p lo_n} {
        lassign [dict get $pins $p] x0 y0 x1 y1
        lappend result [expr {[dict get $pins $n] eq [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]}]
    }
    set result
} -result {1 1 1 1}

cleanupTests
