# Bias layout plan tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout bias_plan.tcl]

# Return the port list of the schematic's subcircuit
proc schematicPorts {} {
    set channel [open [file join $::root spice upmix_bias.spice] r]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt\s+upmix_bias\s+(.*)$} $text -> ports
    return [string trim $ports]
}

# Return the owners whose fingers do not centre on the middle of the row
proc offCentre {fingers} {
    set middle [expr {([llength $fingers] - 1) / 2.0}]
    set sums {}
    foreach owner $fingers index [lsearch -all $fingers *] {
        dict lappend sums $owner $index
    }
    set result {}
    dict for {owner indexes} $sums {
        if {[tcl::mathop::+ {*}$indexes] / double([llength $indexes]) != $middle} {
            lappend result $owner
        }
    }
    return [lsort $result]
}

proc device {name} {
    foreach entry [biasplan::devices] {
        if {[lindex $entry 0] eq $name} {
            return $entry
        }
    }
    error "no device $name"
}

puts "ports"

test ports-1 {pads in the schematic's port order} -body {
    expr {[lmap port [biasplan::ports] {lindex $port 0}] eq [schematicPorts]}
} -result 1

test ports-2 {every pad on metal3 and at least 2 by 2 um} -body {
    lsort -unique [lmap port [biasplan::ports] {
        lassign $port name layer x0 y0 x1 y1
        expr {$layer eq "metal3" && $x1 - $x0 >= 2.0 && $y1 - $y0 >= 2.0}
    }]
} -result 1

test ports-3 {channel nets on the right edge, iref and pd on the left} -body {
    set sides {}
    foreach port [biasplan::ports] {
        lassign $port name layer x0 y0 x1 y1
        if {$name in {vdd vss}} {
            continue
        }
        dict set sides $name [expr {$x0 == 0 ? "left" : $x1 == $biasplan::width ? "right" : "inside"}]
    }
    set sides
} -result {iref left rfb right lob right itail right ifol right pd left}

test ports-4 {supply straps at least 3 um wide across the top and the bottom} -body {
    lmap port [biasplan::ports] {
        lassign $port name layer x0 y0 x1 y1
        if {$name ni {vdd vss}} {
            continue
        }
        list $name [expr {$x0 == 0 && $x1 == $biasplan::width && $y1 - $y0 >= 3.0}] \
            [expr {$name eq "vdd" ? $y1 == $biasplan::height : $y0 == 0}]
    }
} -result {{vdd 1 1} {vss 1 1}}

test ports-5 {pads keep the metal3 spacing from each other} -body {
    set ports [biasplan::ports]
    set close {}
    foreach a $ports {
        foreach b $ports {
            lassign $a nameA - ax0 ay0 ax1 ay1
            lassign $b nameB - bx0 by0 bx1 by1
            if {[string compare $nameA $nameB] >= 0} {
                continue
            }
            set gapX [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
            set gapY [expr {max($by0 - $ay1, $ay0 - $by1)}]
            if {max($gapX, $gapY) < 0.3} {
                lappend close [list $nameA $nameB]
            }
        }
    }
    set close
} -result {}

puts "pfet row"

test row-1 {finger count of each device} -body {
    set counts {}
    foreach owner [biasplan::rowFingers] {
        dict incr counts $owner
    }
    lsort -stride 2 $counts
} -result {xmpd 2 xmpf 4 xmpt 4}

test row-2 {every device centres on the middle of the row} -body {
    offCentre [biasplan::rowFingers]
} -result {}

test row-3 {phead on both ends and on every other strip} -body {
    set strips [biasplan::rowStrips]
    list [lindex $strips 0] [lindex $strips end] \
        [lsort -unique [lmap {source drain} [lrange $strips 0 end-1] {expr {$source eq "phead" && $drain ne "phead"}}]]
} -result {phead phead 1}

test row-4 {a shifted order is caught} -body {
    offCentre {xmpt xmpt xmpf xmpf xmpd xmpd xmpf xmpf xmpt xmpt xmpt}
} -result {xmpd xmpf xmpt}

test row-5 {row is its own mirror image} -body {
    set strips [biasplan::rowStrips]
    expr {$strips eq [lreverse $strips]}
} -result 1

test row-6 {bars lie on the row's strips and keep the met2 spacing} -body {
    set bars [lsort -real -index 1 [biasplan::rowBars]]
    set problems {}
    foreach bar $bars next [lrange $bars 1 end] {
        lassign $bar net y0 y1
        if {$y0 < $biasplan::rowY - 14.95 || $y1 > $biasplan::rowY + 14.95} {
            lappend problems "$net off the strips"
        }
        if {$next ne "" && [lindex $next 1] - $y1 < 0.4} {
            lappend problems "$net too close"
        }
    }
    set problems
} -result {}

puts "matching and replicas"

test match-1 {reference diode and nfet output share gencell, length and orientation, top pads level} -body {
    lassign [device xmref] - refCell refX refY refParameters
    lassign [device xmout] - outCell outX outY outParameters
    list [expr {$refCell eq $outCell}] [expr {[dict get $refParameters l] == [dict get $outParameters l]}] \
        [expr {![dict exists $refParameters orient] && ![dict exists $outParameters orient]}] \
        [expr {abs(($refY + [dict get $refParameters w] / 2.0) - ($outY + [dict get $outParameters w] / 2.0)) < 1e-9}] \
        [expr {$outX > $refX}]
} -result {1 1 1 1 1}

test match-2 {head switch beside the pfet row, on its centre line} -body {
    lassign [device xmhead] - - headX headY
    lassign [device xmrow] - - rowX rowY
    list [expr {$headY == $rowY}] [expr {$headX < [lindex [biasplan::rowStripX] 0]}]
} -result {1 1}

test replica-1 {RF replica between its resistors in their column} -body {
    lassign [device xrr1] - - upperX upperY
    lassign [device xmrr] - - replicaX replicaY
    lassign [device xrr2] - - lowerX lowerY
    list [expr {$upperX == $replicaX && $lowerX == $replicaX}] [expr {$lowerY < $replicaY && $replicaY < $upperY}]
} -result {1 1}

test replica-2 {LO replica beside both of its resistors, none of them turned} -body {
    lassign [device xrl1] - - upperX upperY upperParameters
    lassign [device xmsr] - - replicaX replicaY replicaParameters
    lassign [device xrl2] - - lowerX lowerY lowerParameters
    list [expr {$upperX > $replicaX && abs($upperY - $replicaY) < 3.0}] \
        [expr {$lowerX == $replicaX && $lowerY < $replicaY}] \
        [lmap parameters [list $upperParameters $replicaParameters $lowerParameters] {dict exists $parameters orient}]
} -result {1 1 {0 0 0}}

cleanupTests
