# Gerbera-Upmix IF follower layout

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] follower_placement.tcl]

drc off
load upmix_follower

# Record a strip that bars of its net may tap between y0 and y1
proc addStrip {net x y0 y1} {
    lappend ::strips($net) [list $x $y0 $y1]
}

# Fill a band with met2 bars in the given net order from the bottom
# A bar taps only the strips and spines between x0 and x1, and a strip only where its via
# pads stay on the strip. A net in narrow gets a bar of that height, centred in its slot.
proc channel {y0 y1 x0 x1 nets {narrow {}}} {
    set count [llength $nets]
    set height [expr {floor((($y1 - $y0) - ($count - 1) * $::barGap) / $count / 0.005) * 0.005}]
    set bars {}
    foreach net $nets index [lsearch -all $nets *] {
        set bottom [expr {$y0 + $index * ($height + $::barGap)}]
        set top [expr {$bottom + $height}]
        if {[dict exists $narrow $net]} {
            set bottom [expr {$bottom + floor(($height - [dict get $narrow $net]) / 0.01) * 0.005}]
            set top [expr {$bottom + [dict get $narrow $net]}]
        }
        set vias1 {}
        if {![info exists ::strips($net)]} {
            set ::strips($net) {}
        }
        foreach strip $::strips($net) {
            lassign $strip x low high
            if {$x > $x0 && $x < $x1 && $bottom - 0.05 >= $low && $top + 0.05 <= $high} {
                lappend vias1 [list [expr {$x - 0.13}] [expr {$x + 0.13}]]
            }
        }
        set vias2 {}
        if {[dict exists $::spineX $net]} {
            foreach x [dict get $::spineX $net] {
                if {$x > $x0 && $x < $x1} {
                    lappend vias2 [spineTile $x]
                }
            }
        }
        bar $bottom $top $vias1 $vias2
        dict lappend bars $net [list $bottom $top]
    }
    return $bars
}

# Floor plan, p side on the left
# Pad and strip offsets further down are those of the kit's generator at these sizes.
set rowY 0.0
set sinkWidth 40.0
set refWidth 10.0
set switchWidth 30.0
set followerWidth 10.0
set refGap 0.6
set switchGap 1.0
set wellY 31.0
set wellMargin 0.2
set narrowBar 0.8
set pinLeg 0.4
set ring {-14.8 -25.5 14.8 41.2}

set halfNf [expr {2 * ([llength [follower_placement::sink_half]] - 1)}]
set halfSpan [expr {($halfNf * $pitch(0.5) + 0.29) / 2.0}]
set halfX [expr {0.54 + $refGap + $halfSpan}]
set switchX [expr {$halfX + $halfSpan + $switchGap + 0.625}]
set wellX [expr {$switchX - 1.4}]
set spineX [dict create \
    if_p [list -$switchX] if_n [list $switchX] \
    vss {-7.0 -3.5 0.0 3.5 7.0} \
    vdd [list [expr {-$wellX + 1.4}] [expr {$wellX - 1.4}]]]

# Sink row halves and the reference finger between them
set sinkTop [expr {$rowY + $sinkWidth / 2}]
set sinkBottom [expr {$rowY - $sinkWidth / 2}]
foreach side {-1 1} name {sinks_left sinks_right} {
    set x [expr {$side * $halfX}]
    device $name sky130_fd_pr__nfet_01v8 $x $rowY w $sinkWidth l 0.5 nf $halfNf guard 0
    set centres [strips $x $halfNf 0.5]
    if {$side < 0} {
        set nets [follower_placement::half_strips [follower_placement::sink_half]]
    } else {
        set nets [lreverse [follower_placement::half_strips [follower_placement::sink_half]]]
    }
    foreach strip $centres net $nets {
        addStrip $net $strip $sinkBottom $sinkTop
    }
}
device xmref sky130_fd_pr__nfet_01v8 0 $rowY w $refWidth l 0.5 nf 1 guard 0
lassign [follower_placement::nets xmref] drain gate source
addStrip $source -0.395 [expr {$rowY - $refWidth / 2}] [expr {$rowY + $refWidth / 2}]

# Finger switches beside the row, the right one mirrored
# Each switch is one drain strip between two source strips, so the IF node carries a single
# 30 um drain strip, the least junction that 60 um of width allows.
set switchTop [expr {$rowY + $switchWidth / 2}]
set switchBottom [expr {$rowY - $switchWidth / 2}]
foreach name {xmwp xmwn} side {-1 1} {
    set x [expr {$side * $switchX}]
    device $name sky130_fd_pr__nfet_01v8 $x $rowY w $switchWidth l 0.15 nf 2 guard 0 flip [expr {$side > 0}]
    lassign [follower_placement::nets $name] drain gate source
    foreach strip [strips $x 2 0.15] net [list $source $drain $source] {
        addStrip $net $strip $switchBottom $switchTop
    }
}

# Bars across the row and switches
set narrow {}
foreach net [follower_placement::narrow_bars] {
    dict set narrow $net $narrowBar
}
set rowBars [channel [expr {$sinkBottom + 0.1}] [expr {$sinkTop - 0.1}] \
    [expr {-$switchX - 1.0}] [expr {$switchX + 1.0}] [follower_placement::row_bars] $narrow]

# Strap the sink gates along their top pads
set gateStrap [list [expr {$sinkTop + 0.16}] [expr {$sinkTop + 0.9}]]
set padEdge [expr {$halfX + ($halfNf / 2 - 0.5) * $pitch(0.5) + 0.23}]
rect metal1 -$padEdge [lindex $gateStrap 0] $padEdge [lindex $gateStrap 1]

# Tie the reference drain to its gate and run up to the strap
set refTop [expr {$rowY + $refWidth / 2}]
rect metal1 0.28 $refTop 0.51 [expr {$refTop + 0.6}]
rect metal1 -0.23 [expr {$refTop + 0.16}] 0.51 [expr {$refTop + 0.6}]
rect metal1 -0.23 [expr {$refTop + 0.16}] 0.23 [lindex $gateStrap 1]

# Strap each switch gate on its outer side and join both above the row
set hlBar [list [expr {$sinkTop + 1.4}] [expr {$sinkTop + 2.0}]]
set hlTiles {}
foreach side {-1 1} {
    set x [expr {$side * $switchX}]
    set outer [expr {$x + $side * 1.27}]
    set inner [expr {$x + $side * 0.87}]
    rect metal1 $outer [expr {$switchBottom - 0.39}] [expr {$x + $side * 0.095}] [expr {$switchBottom - 0.16}]
    rect metal1 $outer [expr {$switchTop + 0.16}] [expr {$x - $side * 0.385}] [expr {$switchTop + 0.39}]
    rect metal1 $outer [expr {$switchBottom - 0.39}] $inner [expr {[lindex $hlBar 1] + 0.1}]
    lappend hlTiles [list [expr {min($outer, $inner) + 0.02}] [expr {max($outer, $inner) - 0.02}]]
}
bar {*}$hlBar $hlTiles {}

# Ground bus under the row, fed by the vss spines and tied to the tap ring
set busTop [expr {$sinkBottom - 1.0}]
set busBottom [expr {$sinkBottom - 4.0}]
rect metal1 -9.5 $busBottom 9.5 $busTop
rect metal2 -9.5 $busBottom 9.5 $busTop
rect via1 -9.4 [expr {$busBottom + 0.1}] 9.4 [expr {$busBottom + 1.4}]
foreach x [dict get $spineX vss] {
    lassign [spineTile $x] x0 x1
    rect via2 $x0 [expr {$busTop - 1.3}] $x1 [expr {$busTop - 0.1}]
    spine $x [expr {$busTop - 1.4}] [expr {[lindex [lindex [dict get $rowBars vss] end] 1] + 0.1}]
}
rect metal1 -9.5 [expr {[lindex $ring 1] - 0.145}] 9.5 $busBottom

# Followers, each in its own isolated p-well with its body on its source
set wellHalfWidth [expr {3.055 + $wellMargin + 1.03}]
set wellHalfHeight [expr {$followerWidth / 2 + 0.87 + $wellMargin + 1.03}]
set followerTop [expr {$wellY + $followerWidth / 2}]
set followerBottom [expr {$wellY - $followerWidth / 2}]
set outerStrip [expr {5 * $pitch(0.15)}]
set wellBars {}
foreach {side name} [follower_placement::wells] sign {-1 1} {
    set x [expr {$sign * $wellX}]
    device $name sky130_fd_pr__nfet_01v8 $x $wellY w $followerWidth l 0.15 nf 10 viagl 100 viagr 100 flip [expr {$sign > 0}]
    lassign [follower_placement::nets $name] drain gate source
    set centres [strips $x 10 0.15]
    foreach strip $centres k [lsearch -all $centres *] {
        addStrip [expr {$k % 2 ? $drain : $source}] $strip $followerBottom $followerTop
    }
    dict set wellBars $side [channel [expr {$followerBottom + 0.1}] [expr {$followerTop - 0.1}] \
        [expr {$x - $wellHalfWidth}] [expr {$x + $wellHalfWidth}] [follower_placement::well_bars $side] $narrow]

    # Tie the outer source strips to the body ring
    foreach edge {-1 1} {
        set near [expr {$x + $edge * $outerStrip}]
        rect metal1 $near $followerBottom [expr {$near + $edge * 0.6}] $followerTop
    }

    # Join the gate pads along the top and the bottom, and take both rows to the out spine
    # The pads alternate ends, so the pad rows start and stop one finger apart.
    foreach end {1 -1} {
        set padLow [expr {$wellY + $end * 5.16}]
        set padHigh [expr {$wellY + $end * 5.39}]
        set start [expr {$end * $sign < 0 ? -1.825 : -2.305}]
        rect metal1 [expr {$x + $start}] $padLow [expr {$x + $start + 4.13}] $padHigh
        set landLow $padLow
        set landHigh [expr {$wellY + $end * 5.65}]
        set viaX [expr {$x - $sign * 0.78}]
        rect metal1 [expr {$viaX - 0.2}] $landLow [expr {$viaX + 0.2}] $landHigh
        rect metal2 [expr {$x + $sign * 0.5}] $landLow [expr {$viaX - $sign * 0.2}] $landHigh
        rect via1 [expr {$viaX - 0.17}] [expr {$wellY + $end * 5.19}] [expr {$viaX + 0.17}] [expr {$wellY + $end * 5.62}]
        rect via2 [expr {$x - 0.45}] [expr {$wellY + $end * 5.19}] [expr {$x + 0.45}] [expr {$wellY + $end * 5.62}]
    }

    # Isolate the well and tap its n-well ring along the top
    setBox [expr {$x - $wellHalfWidth}] [expr {$wellY - $wellHalfHeight}] \
        [expr {$x + $wellHalfWidth}] [expr {$wellY + $wellHalfHeight}]
    sky130::deep_nwell_draw
    rect mcon [expr {$x - $wellHalfWidth + 1.035}] [expr {$wellY + $wellHalfHeight - 0.055}] \
        [expr {$x + $wellHalfWidth - 1.035}] [expr {$wellY + $wellHalfHeight + 0.115}]
}

# Supply strap over both ring tops, fed by the drain spines
set ringTop [expr {$wellY + $wellHalfHeight + 0.03}]
set strapLeft [expr {-$wellX - $wellHalfWidth + 0.97}]
rect metal1 $strapLeft [expr {$ringTop - 0.145}] [expr {-$strapLeft}] [expr {$ringTop + 1.4}]
rect metal2 $strapLeft [expr {$ringTop - 0.145}] [expr {-$strapLeft}] [expr {$ringTop + 1.4}]
rect via1 [expr {$strapLeft + 0.1}] [expr {$ringTop + 0.75}] [expr {-$strapLeft - 0.1}] [expr {$ringTop + 1.3}]
foreach x [dict get $spineX vdd] side {p n} {
    lassign [spineTile $x] x0 x1
    rect via2 $x0 [expr {$ringTop - 0.1}] $x1 [expr {$ringTop + 0.5}]
    spine $x [expr {[lindex [dict get $wellBars $side vdd] 0 0] - 0.1}] [expr {$ringTop + 0.6}]
}

# Run the IF spines from the bottom edge past the row to the wells, and the gates to the top
# The IF pins sit on the bottom edge, opposite the out pins, so a macro that places the block
# on its own lower edge takes the IF off without a route.
set outTop [expr {$ringTop + 2.6}]
set edge [expr {[lindex $ring 1] - 0.145}]
foreach side {p n} sign {-1 1} {
    set x [lindex [dict get $spineX if_$side] 0]
    set low [lindex [dict get $rowBars if_$side] 0 0]
    set high [lindex [dict get $wellBars $side if_$side] 0 1]
    spine $x [expr {$low - 0.1}] [expr {$high + 0.1}]
    spine $x $edge $low $pinLeg
    spine [expr {$sign * $wellX}] [expr {$wellY - 5.75}] $outTop
}

# Substrate tap ring to vss
tapRing {*}$ring

# Ports in the schematic's order, then probe labels
pin out_p metal3 -$wellX [expr {$outTop - 0.3}]
pin out_n metal3 $wellX [expr {$outTop - 0.3}]
pin if_p metal3 -$switchX [expr {$edge + 0.1}]
pin if_n metal3 $switchX [expr {$edge + 0.1}]
pin ifol metal1 0 [expr {[lindex $gateStrap 0] + 0.4}]
pin hl metal2 0 [expr {[lindex $hlBar 0] + 0.3}]
pin vdd metal1 0 [expr {$ringTop + 0.4}]
pin vss metal1 0 [expr {$busBottom + 1.9}]
pin fp metal2 -$halfX [barMiddle $rowBars fp] 0
pin fn metal2 $halfX [barMiddle $rowBars fn] 0

# Write the GDS
writeGds upmix_follower follower
quit -noprompt
