# Input network floor plan

source [file join [file dirname [info script]] mirror.tcl]

namespace eval inputplan {
    # The p half lies left of the centre line at x = 0
    # The resistors are fixed, and the capacitor columns are set by the bottom plate's edge, the
    # LO column's inner one and the RF column's outer one, so that a unit of another size still
    # lands on its resistor's gate end.
    variable loResistorX -8.5
    variable rfResistorX -29.1
    variable loLength 7.47
    variable rfLength 20.5
    variable rowY -50.0
    variable units 3
    variable loInnerEdge -2.06
    variable rfOuterEdge -41.28

    # Capacitor units {w l}, three to a column, as in the schematic
    variable rfUnit {22.5 30.0}
    variable loUnit {11.02 30.0}

    # Edges of the kit's MIM cell about its origin
    # The capacitor layer sits 0.73 um left of the bottom plate's centre, which carries the
    # metal 4 strip of the bottom plate 1.14 um past its right edge.
    variable capShift 0.73
    variable plateMargin 0.93
    variable topInset 0.195
    variable unitGap 1.6
    variable metal4Margin 0.8
}

# Return the half-height of a column of capacitor units of length l
proc inputplan::halfHeight {l} {
    variable units
    variable unitGap
    expr {($units * $l + ($units - 1) * $unitGap) / 2.0}
}

# Return the bottom of the columns' metal 4, 2.6 um above the resistor row
proc inputplan::capBottom {} {
    variable rowY
    expr {$rowY + 2.6}
}

# Return the centres {x y} of the LO and RF columns
proc inputplan::columnCentres {rfUnit loUnit} {
    variable loInnerEdge
    variable rfOuterEdge
    variable plateMargin
    variable metal4Margin
    set loX [expr {$loInnerEdge - [lindex $loUnit 0] / 2.0 - $plateMargin}]
    set rfX [expr {$rfOuterEdge + [lindex $rfUnit 0] / 2.0 + $plateMargin}]
    set loY [expr {[capBottom] + $metal4Margin + [halfHeight [lindex $loUnit 1]]}]
    set rfY [expr {[capBottom] + $metal4Margin + [halfHeight [lindex $rfUnit 1]]}]
    list $loX $loY $rfX $rfY
}

# Return the devices of the p half, each {name gencell x y orientation parameters}
# The LO column keeps the cell's own bottom-plate strip on its right, next to the centre line,
# and the RF column is mirrored, so the two top plates face each other and no gate strip runs
# beside the other pair's pin.
proc inputplan::devices {rfUnit loUnit} {
    variable loResistorX
    variable rfResistorX
    variable loLength
    variable rfLength
    variable rowY
    variable units
    lassign [columnCentres $rfUnit $loUnit] loX loY rfX rfY
    lassign $loUnit loW loL
    lassign $rfUnit rfW rfL
    return [list \
        [list xclp sky130_fd_pr__cap_mim_m3_1 $loX $loY 0 [list w $loW l $loL ny $units]] \
        [list xcrp sky130_fd_pr__cap_mim_m3_1 $rfX $rfY h [list w $rfW l $rfL ny $units]] \
        [list xrlp sky130_fd_pr__res_high_po_1p41 $loResistorX $rowY 90 [list l $loLength viagr 100]] \
        [list xrfp sky130_fd_pr__res_high_po_1p41 $rfResistorX $rowY 90 [list l $rfLength viagr 100]]]
}

# Return the x span {inner outer} of a resistor head, measured from its centre
proc inputplan::head {length} {
    list [expr {$length / 2.0 - 0.055}] [expr {$length / 2.0 + 2.05}]
}

# Return the band that carries rfb under the row
proc inputplan::band {} {
    variable rowY
    list [expr {$rowY - 4.5}] [expr {$rowY - 3.5}]
}

proc inputplan::bottom {} {
    variable rowY
    expr {$rowY - 7.0}
}

# Return the straps of the p half, each {layer x0 y0 x1 y1}
proc inputplan::straps {rfUnit loUnit} {
    variable loResistorX
    variable rfResistorX
    variable loLength
    variable rfLength
    variable rowY
    set headLow [expr {$rowY - 0.655}]
    set headHigh [expr {$rowY + 0.655}]
    set plateBottom [expr {[capBottom] + 0.6}]
    set shapes {}

    # Take each gate end up to metal 3, into its column's bottom plate and down to the edge
    # The metal 3 runs 0.5 um into the plate, so that the joint is not a bare abutment.
    foreach x [list $rfResistorX $loResistorX] length [list $rfLength $loLength] {
        lassign [head $length] inner outer
        set x0 [expr {$x - $outer}]
        set x1 [expr {$x - $inner}]
        foreach layer {via1 via2} {
            lappend shapes [list $layer $x0 $headLow $x1 $headHigh]
        }
        lappend shapes [list metal3 $x0 [bottom] $x1 [expr {$plateBottom + 0.5}]]
    }

    # Drop the rfb end of the RF resistor to the band on metal 2
    lassign [head $rfLength] inner outer
    set x0 [expr {$rfResistorX + $inner}]
    set x1 [expr {$rfResistorX + $outer}]
    lappend shapes [list via1 $x0 $headLow $x1 $headHigh]
    lappend shapes [list metal2 $x0 [lindex [band] 0] $x1 $headHigh]

    # Raise each pin's top plate to the top edge
    lappend shapes {*}[topPads $rfUnit $loUnit]
    return $shapes
}

# Return the metal 4 pads that take the top plates of the p half to the top edge
# A pad is 4 um wide and centred on its plate, but never reaches past the plate's edge on the
# side of the bottom-plate strip, so that a narrow plate keeps its pad clear of the strip.
proc inputplan::topPads {rfUnit loUnit} {
    variable capShift
    variable topInset
    variable metal4Margin
    lassign [columnCentres $rfUnit $loUnit] loX loY rfX rfY
    set top [top $rfUnit $loUnit]
    set pads {}
    foreach unit [list $loUnit $rfUnit] x [list [expr {$loX - $capShift}] [expr {$rfX + $capShift}]] \
        y [list $loY $rfY] strip {1 -1} {
        lassign $unit w l
        set plateTop [expr {$y + [halfHeight $l] + $metal4Margin}]
        set edge [expr {$x + $strip * ($w / 2.0 - $topInset)}]
        if {$strip > 0} {
            set x1 [expr {min($x + 2.0, $edge)}]
            set x0 [expr {$x1 - 4.0}]
        } else {
            set x0 [expr {max($x - 2.0, $edge)}]
            set x1 [expr {$x0 + 4.0}]
        }
        lappend pads [list metal4 $x0 $plateTop $x1 $top]
    }
    return $pads
}

# Return the top edge, 3 um above the taller column's metal 4
proc inputplan::top {rfUnit loUnit} {
    variable metal4Margin
    set height [expr {max([halfHeight [lindex $rfUnit 1]], [halfHeight [lindex $loUnit 1]])}]
    expr {[capBottom] + 2 * ($height + $metal4Margin) + 3.0}
}

# Return the shared straps, which straddle the centre line
proc inputplan::spine {} {
    variable loResistorX
    variable rfResistorX
    variable loLength
    variable rfLength
    variable rowY
    lassign [head $loLength] loInner
    lassign [head $rfLength] rfInner
    set guard [expr {-$rfResistorX + $rfLength / 2.0 + 2.62}]
    set reach [expr {-$rfResistorX - $rfInner}]
    set lobReach [expr {-$loResistorX - $loInner}]
    lassign [band] bandLow bandHigh
    return [list \
        [list metal1 -$lobReach [expr {$rowY - 0.655}] $lobReach [expr {$rowY + 0.655}]] \
        [list metal1 -$guard [expr {$rowY - 2.2}] $guard [expr {$rowY - 1.155}]] \
        [list via1 -1.05 [expr {$rowY - 2.2}] 1.05 [expr {$rowY - 1.155}]] \
        [list via2 -1.05 [expr {$rowY - 2.2}] 1.05 [expr {$rowY - 1.155}]] \
        [list metal3 -1.05 [bottom] 1.05 [expr {$rowY - 1.155}]] \
        [list metal2 -$reach $bandLow $reach $bandHigh]]
}

# Return the drops of the two shared feeds to their pads, rfb left of the line and lob right
# Both nets cross the line, so their pads cannot both sit on it. The two drops are drawn as
# mirror shapes, lob from its resistor ends and rfb from the band.
proc inputplan::feedDrops {} {
    variable loResistorX
    variable loLength
    variable rowY
    lassign [head $loLength] inner outer
    set x0 [expr {-$loResistorX - $outer}]
    set x1 [expr {-$loResistorX - $inner}]
    lassign [band] bandLow bandHigh
    return [dict create \
        rfb [list \
            [list via2 -$x1 $bandLow -$x0 $bandHigh] \
            [list metal3 -$x1 [bottom] -$x0 $bandHigh]] \
        lob [list \
            [list via1 $x0 [expr {$rowY - 0.655}] $x1 [expr {$rowY + 0.655}]] \
            [list via2 $x0 [expr {$rowY - 0.655}] $x1 [expr {$rowY + 0.655}]] \
            [list metal3 $x0 [bottom] $x1 [expr {$rowY + 0.655}]]]]
}

# Return the port pads in the schematic's order, each {name layer x0 y0 x1 y1}
# The bottom pads are the lowest 2.5 um of each drop to the edge.
proc inputplan::ports {rfUnit loUnit} {
    variable loResistorX
    variable rfResistorX
    variable loLength
    variable rfLength
    lassign [topPads $rfUnit $loUnit] loPad rfPad
    set bottom [bottom]
    set padTop [expr {$bottom + 2.5}]
    set pads [dict create]
    foreach name {rf lo} pad [list $rfPad $loPad] {
        lassign $pad layer x0 y0 x1 y1
        dict set pads ${name}_p [list metal4 $x0 $y0 $x1 $y1]
        dict set pads ${name}_n [list metal4 [expr {-$x1}] $y0 [expr {-$x0}] $y1]
    }
    dict for {net shapes} [feedDrops] {
        lassign [lindex $shapes end] layer x0 y0 x1 y1
        dict set pads $net [list metal3 $x0 $bottom $x1 $padTop]
    }
    foreach name {rfg log} x [list $rfResistorX $loResistorX] length [list $rfLength $loLength] {
        lassign [head $length] inner outer
        dict set pads ${name}_p [list metal3 [expr {$x - $outer}] $bottom [expr {$x - $inner}] $padTop]
        dict set pads ${name}_n [list metal3 [expr {-$x + $inner}] $bottom [expr {-$x + $outer}] $padTop]
    }
    dict set pads vss [list metal3 -1.05 $bottom 1.05 $padTop]
    lmap name {rf_p rf_n lo_p lo_n rfb lob rfg_p rfg_n log_p log_n vss} {
        list $name {*}[dict get $pads $name]
    }
}
