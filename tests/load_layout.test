# Tuned load layout tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout load_plan.tcl]

# Magic orientations as {a b c d}, with x' = a x + b y and y' = c x + d y
set matrices {0 {1 0 0 1} h {-1 0 0 1} 90 {0 1 -1 0} 90h {0 -1 -1 0}}

proc sortShapes {shapes} {
    lsort [lmap shape $shapes {
        lmap value $shape {expr {[string is double $value] ? [format %.3f $value] : $value}}
    }]
}

puts "mirror halves"

test mirror-1 {n devices sit at the mirrored places of the p devices} -body {
    set devices [loadplan::devices]
    lmap p $devices n [mirror::devices $devices] {
        lassign $p pName pCell pX pY
        lassign $n nName nCell nX nY
        list $nName [expr {$nCell eq $pCell}] [expr {$nX == -$pX && $nY == $pY && $pX < 0}]
    }
} -result {{xctn 1 1} {xrqn 1 1}}

test mirror-2 {n orientations are the p ones flipped left to right} -body {
    set devices [loadplan::devices]
    lmap p $devices n [mirror::devices $devices] {
        lassign [dict get $matrices [lindex $p 4]] a b c d
        expr {[list [expr {-$a}] [expr {-$b}] $c $d] eq [dict get $matrices [lindex $n 4]]}
    }
} -result {1 1}

test mirror-3 {p straps stay left of the centre line and the spine is symmetric} -body {
    set straps [loadplan::straps]
    set spine [loadplan::spine]
    list [lsort -unique [lmap shape $straps {expr {[lindex $shape 3] <= 0}}]] \
        [expr {[sortShapes $spine] eq [sortShapes [mirror::shapes $spine]]}]
} -result {1 1}

test mirror-4 {ports in the schematic's order, out_p and out_n mirrored} -body {
    set ports [loadplan::ports]
    lassign [lindex $ports 0] - pLayer pX pY
    lassign [lindex $ports 1] - nLayer nX nY
    list [lmap port $ports {lindex $port 0}] [expr {$pLayer eq $nLayer && $nX == -$pX && $nY == $pY}]
} -result {{out_p out_n vdd vss} 1}

cleanupTests
