# Bias block floor plan

namespace eval biasplan {
    # Outline, origin at the lower left corner
    variable width 47.5
    variable height 66.0

    # Supply bands along the bottom and the top
    variable vssTop 3.0
    variable vddBottom 63.0

    # Head switch and pfet row, centred on one line under the vdd band
    variable headX 3.2
    variable rowX 18.0
    variable rowY 46.0
    variable rowPitch 2.29

    # Reference diode and nfet output, top pads level at the iref strap
    variable refX 4.8
    variable refY 15.765
    variable outX 7.0
    variable outY 20.765

    # Power-down pull-downs under the row's right half
    variable pullY 20.0
    variable tailPullX 22.0
    variable folPullX 25.0

    # RF divider column, replica between its resistors
    variable rfX 33.1
    variable rfTopY 52.1
    variable rfReplicaY 39.0
    variable rfBottomY 22.295

    # LO divider: replica well at the top, upper resistor on its right, lower one below it
    variable loX 38.6
    variable loY 57.765
    variable loUpperX 44.0
    variable loUpperY 59.865
    variable loLowerY 41.075
    variable wellHalfWidth 2.23
    variable wellHalfHeight 3.735

    # Power-down bar across the lower half, under the pd pad
    variable pdBar {26.6 27.4}
}

# Return the devices, each {name gencell x y parameters}
# The pfet diode and its two outputs share their gate and source, so they are one row of ten
# fingers, and the drain strips alone tell them apart.
proc biasplan::devices {} {
    variable headX
    variable rowX
    variable rowY
    variable refX
    variable refY
    variable outX
    variable outY
    variable pullY
    variable tailPullX
    variable folPullX
    variable rfX
    variable rfTopY
    variable rfReplicaY
    variable rfBottomY
    variable loX
    variable loY
    variable loUpperX
    variable loUpperY
    variable loLowerY
    return [list \
        [list xmref sky130_fd_pr__nfet_01v8 $refX $refY {w 20 l 1 nf 1 guard 0 botc 0}] \
        [list xmout sky130_fd_pr__nfet_01v8 $outX $outY {w 10 l 1 nf 1 guard 0 botc 0}] \
        [list xmhead sky130_fd_pr__pfet_01v8 $headX $rowY {w 32 l 0.15 nf 1 guard 1 topc 0 viagt 100}] \
        [list xmrow sky130_fd_pr__pfet_01v8 $rowX $rowY {w 30 l 2 nf 10 guard 1 viagt 100}] \
        [list xmdt sky130_fd_pr__nfet_01v8 $tailPullX $pullY {w 2 l 0.5 nf 1 guard 0 botc 0}] \
        [list xmdf sky130_fd_pr__nfet_01v8 $folPullX $pullY {w 2 l 0.5 nf 1 guard 0 botc 0}] \
        [list xrr1 sky130_fd_pr__res_high_po_1p41 $rfX $rfTopY {l 15.3}] \
        [list xmrr sky130_fd_pr__nfet_01v8 $rfX $rfReplicaY {w 3.1 l 0.15 nf 1 guard 0 botc 0}] \
        [list xrr2 sky130_fd_pr__res_high_po_1p41 $rfX $rfBottomY {l 23.5}] \
        [list xrl1 sky130_fd_pr__res_high_po_1p41 $loUpperX $loUpperY {l 2.26}] \
        [list xmsr sky130_fd_pr__nfet_01v8 $loX $loY {w 3.33 l 0.15 nf 1 guard 1 botc 0 viagl 100}] \
        [list xrl2 sky130_fd_pr__res_high_po_0p69 $loX $loLowerY {l 17.4}]]
}

# Return the net of each strip of the pfet row from the left
# Each drain strip serves the two fingers beside it, so the order below puts the diode's pair
# at the centre and the two outputs' pairs symmetric about it.
proc biasplan::rowStrips {} {
    return {phead itail phead ifol phead pgate phead ifol phead itail phead}
}

proc biasplan::rowStripX {} {
    variable rowX
    variable rowPitch
    set count [llength [rowStrips]]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$rowX + ($k - ($count - 1) / 2.0) * $rowPitch}]
    }
    return $result
}

# Return the owner of each finger of the pfet row from the left
proc biasplan::rowFingers {} {
    set owners {itail xmpt ifol xmpf pgate xmpd}
    set strips [rowStrips]
    set result {}
    for {set k 0} {$k < [llength $strips] - 1} {incr k} {
        set drain [lindex $strips $k]
        if {$drain eq "phead"} {
            set drain [lindex $strips [expr {$k + 1}]]
        }
        lappend result [dict get $owners $drain]
    }
    return $result
}

# Return the met2 bars across the head and the row, each {net y0 y1}
# The upper itail and ifol bars run on to their pads, and the lower two feed the spines down
# to the pull-downs. The vdd bar crosses the head alone.
proc biasplan::rowBars {} {
    return {
        {phead 32.0 34.0}
        {itail 36.0 37.0}
        {ifol 38.5 39.5}
        {phead 41.5 43.5}
        {vdd 45.5 46.5}
        {ifol 50.0 51.0}
        {itail 53.5 54.5}
        {phead 57.5 59.5}
    }
}

# Return the port pads in the schematic's order, each {name layer x0 y0 x1 y1}
# Pads sit on the block's edges: the channel's nets on the right, iref and pd on the left,
# and the supplies as straps along the bottom and the top.
proc biasplan::ports {} {
    variable width
    variable height
    variable loY
    set right [expr {$width - 2.2}]
    return [list \
        [list iref metal3 0.0 21.5 2.2 23.7] \
        [list rfb metal3 $right 42.0 $width 44.2] \
        [list lob metal3 $right [expr {$loY - 1.1}] $width [expr {$loY + 1.1}]] \
        [list itail metal3 $right 52.9 $width 55.1] \
        [list ifol metal3 $right 49.4 $width 51.6] \
        [list pd metal3 0.0 25.9 2.2 28.1] \
        [list vdd metal3 0.0 [expr {$height - 3.2}] $width $height] \
        [list vss metal3 0.0 0.0 $width 3.2]]
}
