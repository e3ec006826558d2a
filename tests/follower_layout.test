# IF follower placement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout follower_placement.tcl]

proc counts {names} {
    set result {}
    foreach name $names {
        dict incr result $name
    }
    return [lsort -stride 2 $result]
}

# Return the owners and sides whose fingers do not centre on the middle of a row
proc offCentre {fingers} {
    set middle [expr {([llength $fingers] - 1) / 2.0}]
    set sums {}
    foreach owner $fingers index [lsearch -all $fingers *] {
        dict lappend sums $owner $index
        set side [follower_placement::side $owner]
        if {$side ne ""} {
            dict lappend sums side_$side $index
        }
    }
    set result {}
    dict for {name indexes} $sums {
        if {[tcl::mathop::+ {*}$indexes] / double([llength $indexes]) != $middle} {
            lappend result $name
        }
    }
    return [lsort $result]
}

# Return the problems of a row given as drain strip owners from the left
proc rowProblems {row} {
    set problems {}
    set middle [expr {[llength $row] / 2}]
    if {[llength $row] % 2 == 0 || [lindex $row $middle] ne "xmref"} {
        lappend problems "reference off centre"
    }
    return [concat $problems [offCentre [follower_placement::fingers $row]]]
}

puts "sink row"

test row-1 {reference finger alone at the centre} -body {
    set row [follower_placement::sink_row]
    set fingers [follower_placement::fingers]
    list [lindex $row [expr {[llength $row] / 2}]] [lindex $fingers [expr {[llength $fingers] / 2}]] \
        [llength [lsearch -all $fingers xmref]]
} -result {xmref xmref 1}

test row-2 {finger count of each device} -body {
    counts [follower_placement::fingers]
} -result {xmhn 6 xmhp 6 xmref 1 xmsn 4 xmsp 4}

test row-3 {every device and both sides centre on the middle of the row} -body {
    offCentre [follower_placement::fingers]
} -result {}

test row-4 {row is its own mirror image} -body {
    set row [follower_placement::sink_row]
    expr {$row eq [lreverse $row]}
} -result 1

test row-5 {each half ends on drain strips at both ends} -body {
    set strips [follower_placement::half_strips [follower_placement::sink_half]]
    list [lindex $strips 0] [lindex $strips end] [rowProblems [follower_placement::sink_row]]
} -result {fp fn {}}

test row-6 {every source strip is shared by two fingers} -body {
    set strips [follower_placement::half_strips [follower_placement::sink_half]]
    set fingers [expr {2 * ([llength [follower_placement::sink_half]] - 1)}]
    list [llength $strips] [expr {$fingers + 1}] [llength [lsearch -all $strips vss]] [expr {$fingers / 2}]
} -result {11 11 5 5}

test row-7 {a wrong order is caught} -body {
    set half [follower_placement::sink_half]
    set swapped [string map {xmsp xmsn xmsn xmsp} $half]
    list [rowProblems [concat $half xmref $half]] \
        [rowProblems [concat $half xmref [lreverse $swapped]]] \
        [rowProblems [concat [lrange $half 0 end-1] xmref [lreverse $half]]]
} -result {{side_n side_p xmhn xmhp xmsn xmsp} {side_n side_p xmsn xmsp} {{reference off centre} side_p xmhp xmref}}

puts "bars"

test bars-1 {row bars mirror about the centre with p and n swapped} -body {
    set bars [follower_placement::row_bars]
    set swapped [string map {if_p if_n if_n if_p fp fn fn fp} [lreverse $bars]]
    list [expr {$bars eq $swapped}] [lindex $bars [expr {[llength $bars] / 2}]] [counts $bars]
} -result {1 vss {fn 2 fp 2 if_n 1 if_p 1 vss 9}}

test bars-2 {follower bars alternate source and drain, sources outermost} -body {
    lmap side {p n} {follower_placement::well_bars $side}
} -result {{if_p vdd if_p vdd if_p} {if_n vdd if_n vdd if_n}}

test bars-3 {narrow bars come in p and n pairs, lie on the row and leave every source bar whole} -body {
    set narrow [follower_placement::narrow_bars]
    set partners [lmap net $narrow {string map {if_p if_n if_n if_p fp fn fn fp} $net}]
    list [lsort $narrow] [expr {[lsort $partners] eq [lsort $narrow]}] \
        [lsort -unique [lmap net $narrow {expr {$net in [follower_placement::row_bars]}}]] \
        [expr {"vss" in $narrow || "vdd" in $narrow}]
} -result {{fn fp if_n if_p} 1 1 0}

puts "followers"

test wells-1 {each well holds the follower of its own side} -body {
    dict map {side name} [follower_placement::wells] {
        expr {[follower_placement::side $name] eq $side}
    }
} -result {p 1 n 1}

test wells-2 {each switch joins its own side's finger drain to the IF net} -body {
    lmap side {p n} {
        lassign [follower_placement::nets xmw$side] drain gate source
        list [expr {$drain eq [lindex [follower_placement::nets xms$side] 0]}] \
            [expr {$source eq [lindex [follower_placement::nets xmh$side] 0]}] $gate
    }
} -result {{1 1 hl} {1 1 hl}}

cleanupTests
