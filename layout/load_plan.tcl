# Tuned load floor plan

source [file join [file dirname [info script]] mirror.tcl]

namespace eval loadplan {
    # The p half lies left of the centre line at x = 0
    # The tank capacitor's side is set by the tank centre, and its right edge stays 2.93 um from the line.
    variable capSize 18.65
    variable capX [expr {-2.93 - $capSize / 2.0}]
    variable resistorX -6.0
    variable resistorY -12.5
}

# Return the devices of the p half, each {name gencell x y orientation}
# The capacitor's own bottom-plate strip lies on its right, so it faces the vdd spine.
proc loadplan::devices {} {
    variable capX
    variable resistorX
    variable resistorY
    return [list \
        [list xctp sky130_fd_pr__cap_mim_m3_1 $capX 0.0 0] \
        [list xrqp sky130_fd_pr__res_high_po_2p85 $resistorX $resistorY 90h]]
}

# Return the straps of the p half, each {layer x0 y0 x1 y1}
proc loadplan::straps {} {
    variable capSize
    variable capX
    variable resistorX
    variable resistorY
    set y0 [expr {$resistorY - 1.305}]
    set y1 [expr {$resistorY + 1.305}]

    # Stack the outer terminal up to metal 4
    set shapes {}
    set x0 [expr {$resistorX - 3.92}]
    set x1 [expr {$resistorX - 2.075}]
    foreach layer {via1 via2 via3} {
        lappend shapes [list $layer $x0 $y0 $x1 $y1]
    }

    # Join the top plate to the stack on wide metal 4
    # The kit cell's top plate spans 0.535 um past its left edge and stops 0.195 um above its bottom.
    set half [expr {$capSize / 2.0}]
    lappend shapes [list metal4 [expr {$capX - $half - 0.535}] [expr {$resistorY - 1.405}] \
        [expr {$resistorX - 1.975}] [expr {0.395 - $half}]]

    # Stack the inner terminal up to the vdd metal 3
    set x0 [expr {$resistorX + 2.075}]
    set x1 [expr {$resistorX + 3.92}]
    foreach layer {via1 via2} {
        lappend shapes [list $layer $x0 $y0 $x1 $y1]
    }
    return $shapes
}

# Return the shared straps, which straddle the centre line
proc loadplan::spine {} {
    variable capSize
    variable resistorX
    variable resistorY
    set bottom [expr {$resistorY - 1.305}]
    set reach [expr {-$resistorX - 2.075}]
    set guard [expr {-$resistorX + 4.62}]
    return [list \
        [list metal3 -2.2 $bottom 2.2 [expr {$capSize / 2.0 + 0.2}]] \
        [list metal3 -$reach $bottom $reach [expr {$resistorY + 1.305}]] \
        [list metal4 -2.5 [expr {-$capSize / 2.0 - 0.14}] 2.5 [expr {$capSize / 2.0 + 0.14}]] \
        [list metal1 -$guard [expr {$resistorY - 2.9}] $guard [expr {$resistorY - 1.875}]]]
}

# Return the port labels in the schematic's order, each {name layer x y}
proc loadplan::ports {} {
    variable capSize
    variable capX
    variable resistorX
    variable resistorY
    set outX [expr {($capX - $capSize / 2.0 - 0.535 + $resistorX - 1.975) / 2.0}]
    return [list \
        [list out_p metal4 $outX $resistorY] \
        [list out_n metal4 [expr {-$outX}] $resistorY] \
        [list vdd metal4 0.0 0.0] \
        [list vss metal1 0.0 [expr {$resistorY - 2.4}]]]
}
