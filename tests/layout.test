# Layout placement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout placement.tcl]

proc sides {names} {
    lmap name $names {placement::side $name}
}

# Return the mean slot index of each owner in a row
# Centroid of each owner's slots, each slot weighted by its fingers (one each by default)
proc centroids {row {weights {}}} {
    set sums {}
    foreach owner $row index [lsearch -all $row *] weight $weights {
        if {$weight eq ""} {
            set weight 1
        }
        dict update sums $owner entry {
            lassign [expr {[info exists entry] ? $entry : {0 0}}] moment count
            set entry [list [expr {$moment + $weight * $index}] [expr {$count + $weight}]]
        }
    }
    dict map {owner entry} $sums {
        expr {[lindex $entry 0] / double([lindex $entry 1])}
    }
}

proc counts {row} {
    set result {}
    foreach owner $row {
        dict incr result $owner
    }
    return [lsort -stride 2 $result]
}

puts "rf pair"

test rf-1 {each side holds one diagonal of the two by two} -body {
    lassign [placement::rf_quarters] upper lower
    list [sides $upper] [sides $lower]
} -result {{p n} {n p}}

test rf-2 {every half is placed once} -body {
    lsort [concat {*}[placement::rf_quarters]]
} -result {xm1a xm1b xm2a xm2b}

test rf-3 {halves of one side share drain, gate and source} -body {
    list [string equal [placement::nets xm1a] [placement::nets xm1b]] \
        [string equal [placement::nets xm2a] [placement::nets xm2b]]
} -result {1 1}

puts "quad"

test quad-1 {dummy at both ends of each well} -body {
    lmap well {p n} {
        set slots [placement::quad_well $well]
        list [lindex $slots 0] [lindex $slots end] [llength [lsearch -all $slots dummy]]
    }
} -result {{dummy dummy 2} {dummy dummy 2}}

test quad-2 {switches interdigitated A B B A A B B A by drain strip} -body {
    lmap well {p n} {
        set owners [lrange [placement::quad_well $well] 1 end-1]
        lassign [lsort -unique $owners] first second
        string map [list $first A $second B] $owners
    }
} -result {{A B B A A B B A} {A B B A A B B A}}

test quad-3 {each well holds the switches of its own side} -body {
    lmap well {p n} {
        lsort -unique [sides [lrange [placement::quad_well $well] 1 end-1]]
    }
} -result {p n}

test quad-4 {every switch centres on the middle of its well} -body {
    lmap well {p n} {
        set slots [placement::quad_well $well]
        set middle [expr {([llength $slots] - 1) / 2.0}]
        lsort -unique [lmap value [dict values [centroids $slots]] {expr {$value == $middle}}]
    }
} -result {1 1}

test quad-5 {eight fingers a switch, gates and strips of a dummy on the source} -body {
    lmap well {p n} {
        lassign [placement::quad_fingers $well] gates strips
        list [counts $gates] [llength $strips] \
            [lindex $gates 0] [lindex $gates end] [lrange $strips 0 1] [lrange $strips end-1 end]
    }
} -result {{{dp 2 log_n 8 log_p 8} 19 dp dp {dp dp} {dp dp}} {{dn 2 log_n 8 log_p 8} 19 dn dn {dn dn} {dn dn}}}

test quad-6 {drain strips alternate with shared sources} -body {
    lassign [placement::quad_fingers p] gates strips
    lrange $strips 1 end-1
} -result {dp out_p dp out_n dp out_n dp out_p dp out_p dp out_n dp out_n dp out_p dp}

puts "sink row"

test sink-1 {every sink centres on the middle of the row} -body {
    # Weighted by fingers: the end strips of a half hold one finger, the others two
    set row [placement::sink_row]
    set middle [expr {([llength $row] - 1) / 2.0}]
    set centres [centroids $row [placement::sink_fingers]]
    lsort -unique [lmap value [dict values $centres] {expr {$value == $middle}}]
} -result 1

test sink-2 {low-power sinks mirror about the middle, and the halves end on opposite sides} -body {
    set row [placement::sink_row]
    set lowPower [lmap owner $row {expr {$owner in {xmsp xmsn} ? $owner : "-"}}]
    list [expr {$lowPower eq [lreverse $lowPower]}] [lindex $row 0] [lindex $row 6] \
        [lindex $row 8] [lindex $row end]
} -result {1 xmhp xmhp xmhn xmhn}

test sink-3 {fingers of 50 um a sink, one at each end of a half} -body {
    set fingers {}
    foreach owner [placement::sink_row] weight [placement::sink_fingers] {
        dict incr fingers $owner $weight
    }
    lsort -stride 2 $fingers
} -result {xmhn 8 xmhp 8 xmref 1 xmsn 4 xmsp 4}

test sink-4 {fingers of both sides sit at the same total distance from the middle} -body {
    set row [placement::sink_row]
    set middle [expr {([llength $row] - 1) / 2}]
    set distance {p 0 n 0}
    foreach owner $row index [lsearch -all $row *] weight [placement::sink_fingers] {
        set side [placement::side $owner]
        if {$side ne ""} {
            dict incr distance $side [expr {$weight * abs($index - $middle)}]
        }
    }
    set distance
} -result {p 48 n 48}

test sink-5 {reference diode at the centre, on the sinks' gate and source} -body {
    set row [placement::sink_row]
    list [lindex $row [expr {[llength $row] / 2}]] [llength [lsearch -all $row xmref]] \
        [lrange [placement::nets xmref] 1 2] [lrange [placement::nets xmsp] 1 2]
} -result {xmref 1 {itail vss} {itail vss}}

test sink-6 {each half ends on drain strips of one finger} -body {
    set weights [placement::sink_fingers]
    list [llength $weights] [lindex $weights 0] [lindex $weights 6] [lindex $weights 8] [lindex $weights end]
} -result {15 1 1 1 1}

test sink-7 {each half has a dummy finger at both ends, gate and outer strip on vss} -body {
    lmap half {left right} {
        lassign [placement::half_strips $half] strips gates
        list [llength $strips] [llength $gates] [lindex $strips 0] [lindex $strips end] \
            [lindex $gates 0] [lindex $gates end] [llength [lsearch -all $gates itail]]
    }
} -result {{15 14 vss vss vss vss 12} {15 14 vss vss vss vss 12}}

test sink-8 {every finger lies between one vss strip and one drain strip} -body {
    set pairs {}
    foreach half {left right} {
        lassign [placement::half_strips $half] strips gates
        foreach gate $gates k [lsearch -all $gates *] {
            set nets [lsort [lrange $strips $k [expr {$k + 1}]]]
            dict incr pairs "$gate $nets"
        }
    }
    lsort -stride 2 $pairs
} -result {{itail fn vss} 8 {itail fp vss} 8 {itail sn vss} 4 {itail sp vss} 4 {vss fn vss} 2 {vss fp vss} 2}

test sink-9 {the drain strips of a half are those of its drain order} -body {
    lmap half {left right} {
        lassign [placement::half_strips $half] strips
        expr {[lmap k [lsearch -all $strips *] {
            if {$k % 2} {lindex $strips $k} else continue
        }] eq [lmap owner [placement::sink_half $half] {lindex [placement::nets $owner] 0}]}
    }
} -result {1 1}

puts "degeneration row"

test resistor-1 {shunt at the centre} -body {
    set row [placement::resistor_row]
    list [llength $row] [lindex $row [expr {[llength $row] / 2}]]
} -result {7 xmlp}

test resistor-2 {segments mirror about the shunt} -body {
    set mirror {xra xrc xrb xrb xrc xra xml xml}
    set row [lmap name [placement::resistor_row] {string range $name 0 2}]
    set broken {}
    foreach name $row other [lreverse $row] {
        if {[dict get $mirror $name] ne $other} {
            lappend broken $name
        }
    }
    set broken
} -result {}

test resistor-3 {both strips of each segment are placed} -body {
    lsort [placement::resistor_row]
} -result {xmlp xra1 xra2 xrb1 xrb2 xrc1 xrc2}

cleanupTests
