# Gerbera-Upmix mixer core layout

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] placement.tcl]

drc off
load upmix_core

proc fingers {x nf length} {
    set step $::pitch($length)
    set result {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend result [expr {$x + ($k - $nf / 2.0 + 0.5) * $step}]
    }
    return $result
}

# Stack via1 and via2 on a small metal2 pad
proc viaStack {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Start a tap table with each net's spine, if it has one
proc newTaps {args} {
    set taps {}
    foreach net $args {
        set spines {}
        if {[dict exists $::spineX $net]} {
            lappend spines [dict get $::spineX $net]
        }
        dict set taps $net [list {} $spines]
    }
    return $taps
}

proc addTap {net x} {
    global taps
    dict update taps $net entry {
        lset entry 0 [concat [lindex $entry 0] [list [stripTile $x]]]
    }
}

# Fill a band with met2 bars in a repeated net pattern
# Taps maps each net to its via1 tiles and its spine centres.
proc channel {y0 y1 pattern count taps} {
    set height [expr {floor((($y1 - $y0) - ($count - 1) * $::barGap) / $count / 0.005) * 0.005}]
    set bars {}
    for {set index 0} {$index < $count} {incr index} {
        set bottom [expr {$y0 + $index * ($height + $::barGap)}]
        set top [expr {$bottom + $height}]
        foreach net [lindex $pattern [expr {$index % [llength $pattern]}]] {
            lassign [dict get $taps $net] vias1 spines
            bar $bottom $top $vias1 [lmap x $spines {spineTile $x}]
            dict lappend bars $net [list $bottom $top]
        }
    }
    return $bars
}

# Run met1 stubs from gate pads to the bar of their net
# Pads are {x y net}; bars maps a net to {y0 y1}.
proc stubs {pads bars} {
    set tiles {}
    foreach pad $pads {
        lassign $pad x y net
        lassign [dict get $bars $net] y0 y1
        if {$y0 < $y} {
            rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y0 - 0.1}]
        } else {
            rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y1 + 0.1}]
        }
        dict lappend tiles $net [stripTile $x]
    }
    return $tiles
}

# Floor plan, p side on the left
# Pad and strip offsets further down are those of the kit's generator at these sizes.
set sinkY 0.0
set switchGap 3.295
set diodeGap 1.975
set replicaY 31.5
set groundX {-10.2 -4.0 0.0 4.0 10.2}
set resistorY 50.0
set rfBottom 81.75
set rfTop 99.35
set rfColumn 3.36
set quadY 120.85
set quadX 11.0
set spineX {sp -7.8 dp -6.4 rfg_p -5.0 log_p -1.0 log_n 1.0 rfg_n 5.0 dn 6.4 sn 7.8}
set ring {-28.0 -32.0 28.0 133.5}

# Sink row and finger switches
# The row is two halves with the local reference diode between them, each with a dummy finger
# at both ends. The row has no bottom gate contacts, so its strips sit 0.155 um below its
# centre, and the switches are lowered as much.
lassign [placement::half_strips left] leftStrips halfGates
lassign [placement::half_strips right] rightStrips rightGates
set halfNf [llength $halfGates]
set halfX [expr {$diodeGap + $halfNf / 2.0 * $pitch(0.5)}]
set switchX [expr {$halfX + $halfNf / 2.0 * $pitch(0.5) + $switchGap}]
device sink_left sky130_fd_pr__nfet_01v8 -$halfX $sinkY w 50 l 0.5 nf $halfNf botc 0 viagb 100
device xmref sky130_fd_pr__nfet_01v8 0 $sinkY w 10 l 0.5 nf 1 topc 0 guard 0
device sink_right sky130_fd_pr__nfet_01v8 $halfX $sinkY w 50 l 0.5 nf $halfNf botc 0 viagb 100
device xmwp sky130_fd_pr__nfet_01v8 -$switchX [expr {$sinkY - 0.155}] w 40 l 0.15 nf 4
device xmwn sky130_fd_pr__nfet_01v8 $switchX [expr {$sinkY - 0.155}] w 40 l 0.15 nf 4

# Collect sink band taps by net
set rowStrips [concat [strips -$halfX $halfNf 0.5] [strips $halfX $halfNf 0.5]]
set rowNets [concat $leftStrips [lreverse $rightStrips]]
set taps [newTaps fp fn sp sn]
dict set taps vss [list {} $groundX]
foreach x $rowStrips net $rowNets {
    addTap $net $x
}
foreach name {xmwp xmwn} x [list -$switchX $switchX] {
    lassign [placement::nets $name] drain gate source
    foreach strip [strips $x 4 0.15] k {0 1 2 3 4} {
        addTap [expr {$k % 2 ? $drain : $source}] $strip
    }
}
set sinkBars [channel [expr {$sinkY - 19.955}] [expr {$sinkY + 19.645}] \
    {fp sp sn fn vss fn sn sp fp vss} 30 $taps]

# Tie the reference diode's source to the source bars above its middle
# Its strip runs up the gap, so that it samples the bars as the sinks' sources do.
lassign [strips 0 1 0.5] diodeSource diodeDrain
rect metal1 [expr {$diodeSource - 0.145}] [expr {$sinkY + 4.8}] [expr {$diodeSource + 0.145}] [expr {$sinkY + 19.6}]
foreach bar [dict get $sinkBars vss] {
    lassign $bar y0 y1
    if {$y0 > $sinkY - 4.8 && $y1 < $sinkY + 19.6} {
        lassign [stripTile $diodeSource] x0 x1
        rect metal1 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
        rect via1 $x0 $y0 $x1 $y1
    }
}

# Take the diode's gate pad below it up a rail at the left of the gap to the gate strap
set rail [expr {-$diodeGap / 2.0 - 0.2}]
rect metal1 [expr {$rail - 0.145}] [expr {$sinkY - 5.45}] 0.145 [expr {$sinkY - 5.15}]
rect metal1 [expr {$rail - 0.145}] [expr {$sinkY - 5.45}] [expr {$rail + 0.145}] [expr {$sinkY + 25.5}]

# Run the diode's drain above the channel and onto metal3
set landing [expr {$sinkY + 22.0}]
rect metal1 [expr {$diodeDrain - 0.145}] [expr {$sinkY + 4.8}] [expr {$diodeDrain + 0.145}] [expr {$landing + 0.4}]
viaStack $diodeDrain $landing
rect metal3 [expr {$diodeDrain - 0.3}] [expr {$landing - 0.3}] [expr {$diodeDrain + 0.3}] [expr {$replicaY + 0.3}]

# Drain-voltage replicas above the row, gated by the RF gate spines
# The n side is the mirror image of the p side, with both drains toward the centre.
# The gate pads are at the bottom, so each drain leaves by an L of metal1 to the strap below.
set sources {}
foreach name {xmcp xmcn} x [list [expr {-[dict get $spineX rfg_n]}] [dict get $spineX rfg_n]] side {1 -1} {
    device $name sky130_fd_pr__nfet_01v8 $x $replicaY w 5 l 0.15 nf 1 topc 0 guard 0 flip [expr {$side < 0}]
    lassign [strips $x 1 0.15] left right
    set source [expr {$side > 0 ? $left : $right}]
    set drain [expr {$side > 0 ? $right : $left}]
    lappend sources $source
    set gateY [expr {$replicaY - 2.62}]
    rect metal1 [expr {$x - 0.2}] [expr {$gateY - 0.6}] [expr {$x + 0.2}] [expr {$gateY + 0.1}]
    viaStack $x [expr {$gateY - 0.35}]
    set bottom [expr {$replicaY - 2.345}]
    rect metal1 [expr {$drain - $side * 0.145}] $bottom [expr {$drain + $side * 1.0}] [expr {$bottom + 0.3}]
    rect metal1 [expr {$drain + $side * 0.7}] [expr {$sinkY + 26.2}] [expr {$drain + $side * 1.0}] [expr {$bottom + 0.3}]
    rect metal1 [expr {$source - 0.13}] [expr {$replicaY - 0.18}] [expr {$source + 0.13}] [expr {$replicaY + 0.18}]
    rect via1 [expr {$source - 0.13}] [expr {$replicaY - 0.13}] [expr {$source + 0.13}] [expr {$replicaY + 0.13}]
}
rect metal2 [expr {[lindex $sources 0] - 0.33}] [expr {$replicaY - 0.3}] [expr {[lindex $sources 1] + 0.33}] [expr {$replicaY + 0.3}]
rect via2 [expr {$diodeDrain - 0.15}] [expr {$replicaY - 0.15}] [expr {$diodeDrain + 0.15}] [expr {$replicaY + 0.15}]

# Tie sink sources to the vss bus below the row
foreach x $rowStrips net $rowNets {
    if {$net eq "vss"} {
        rect metal1 [expr {$x - 0.115}] [expr {$sinkY - 25.6}] [expr {$x + 0.115}] [expr {$sinkY - 25.1}]
    }
}
set busEdge [expr {$halfX + $halfNf / 2.0 * $pitch(0.5) + 0.5}]
foreach layer {metal1 metal2 metal3} {
    rect $layer -$busEdge [expr {$sinkY - 29.5}] $busEdge [expr {$sinkY - 25.6}]
}
rect via1 [expr {0.1 - $busEdge}] [expr {$sinkY - 29.4}] [expr {$busEdge - 0.1}] [expr {$sinkY - 25.9}]

# Ground spines from every source bar down to the bus
# The bars tie all source strips together along their length, so the sinks' sources
# and the reference diode's sit on one node and a drop below the row moves them alike.
foreach x $groundX {
    rect metal3 [expr {$x - 1.0}] [expr {$sinkY - 29.5}] [expr {$x + 1.0}] [expr {$sinkY + 19.7}]
    rect via2 [expr {$x - 0.8}] [expr {$sinkY - 29.3}] [expr {$x + 0.8}] [expr {$sinkY - 25.8}]
}

# Feed vss from the centre of the bus down to the tap ring
set ringBottom [lindex $ring 1]
rect metal1 -2.5 [expr {$ringBottom - 0.145}] 2.5 [expr {$sinkY - 29.0}]
rect metal2 -2.5 [expr {$ringBottom - 0.145}] 2.5 [expr {$sinkY - 29.0}]
rect via1 -2.4 [expr {$ringBottom + 0.3}] 2.4 [expr {$sinkY - 29.1}]

# Strap the sink gates and the diode along the top pads
# The strap passes 0.15 um above the dummies' pads, and each half's active pads reach up to it.
set activeSpan [expr {($halfNf / 2.0 - 1.5) * $pitch(0.5) + 0.23}]
rect metal1 [expr {-$halfX - $activeSpan}] [expr {$sinkY + 25.385}] [expr {$halfX + $activeSpan}] [expr {$sinkY + 26.3}]
foreach x [list -$halfX $halfX] {
    rect metal1 [expr {$x - $activeSpan}] [expr {$sinkY + 25.005}] [expr {$x + $activeSpan}] [expr {$sinkY + 25.385}]
}

# Tie each dummy's gate pad to its outer vss strip on local interconnect
foreach x [list -$halfX $halfX] nets [list $leftStrips [lreverse $rightStrips]] \
    gates [list $halfGates [lreverse $rightGates]] {
    foreach finger [fingers $x $halfNf 0.5] gate $gates k [lsearch -all $gates *] {
        if {$gate ne "vss"} {
            continue
        }
        set side [expr {[lindex $nets $k] eq "vss" ? -1 : 1}]
        set strip [expr {$finger + $side * $pitch(0.5) / 2.0}]
        rect li1 [expr {$strip + $side * 0.085}] [expr {$sinkY + 24.7}] [expr {$finger + $side * 0.1}] [expr {$sinkY + 25.205}]
    }
}

# Strap switch gates on their outer sides and join them above the row
set hlBar [list [expr {$sinkY + 27.0}] [expr {$sinkY + 27.6}]]
set hlTiles {}
foreach x [list -$switchX $switchX] side {-1 1} {
    set y [expr {$sinkY - 0.155}]
    set outer [expr {$x + $side * 1.75}]
    set inner [expr {$x + $side * 1.35}]
    set bottomEnd [expr {$side < 0 ? $x + 0.385 : $x - 0.865}]
    set topEnd [expr {$side < 0 ? $x + 0.865 : $x - 0.385}]
    rect metal1 $outer [expr {$y - 20.39}] $bottomEnd [expr {$y - 20.16}]
    rect metal1 $outer [expr {$y + 20.16}] $topEnd [expr {$y + 20.39}]
    rect metal1 $outer [expr {$y - 20.39}] $inner [expr {[lindex $hlBar 1] + 0.1}]
    lappend hlTiles [list [expr {min($outer, $inner) + 0.02}] [expr {max($outer, $inner) - 0.02}]]
}
bar {*}$hlBar $hlTiles {}

# Degeneration row with the lp shunt at its centre
# Resistor terminals are listed top first. The shunt's middle strip is its drain.
set terminals {xra {da sp} xrb {da db} xrc {sn db}}
set resistorBars [dict create \
    sp [list [expr {$resistorY - 2.4}] [expr {$resistorY - 1.9}]] \
    db [list [expr {$resistorY - 1.5}] [expr {$resistorY - 0.9}]] \
    da [list [expr {$resistorY + 0.9}] [expr {$resistorY + 1.5}]] \
    sn [list [expr {$resistorY + 1.9}] [expr {$resistorY + 2.4}]]]
set taps [newTaps sp sn da db]
set row [placement::resistor_row]
set centre [expr {([llength $row] - 1) / 2}]
foreach name $row index [lsearch -all $row *] {
    set offset [expr {$index - $centre}]
    if {$offset == 0} {
        lassign [placement::nets $name] drain gate source
        device $name sky130_fd_pr__nfet_01v8 0 $resistorY w 27 l 0.15 nf 3
        foreach x [strips 0 3 0.15] k {0 1 2 3} {
            addTap [expr {$k % 2 ? $drain : $source}] $x
        }
        continue
    }
    set x [expr {($offset < 0 ? -1 : 1) * (6.0 + (abs($offset) - 1) * 8.0)}]
    set length [expr {[string match xrb* $name] ? 0.68 : 0.96}]
    device $name sky130_fd_pr__res_high_po_5p73 $x $resistorY l $length
    foreach net [dict get $terminals [string range $name 0 2]] {
        dict update taps $net entry {
            lset entry 0 [concat [lindex $entry 0] [list [list [expr {$x - 2.5}] [expr {$x + 2.5}]]]]
        }
    }
}
dict for {net entry} $taps {
    lassign $entry vias1 spines
    bar {*}[dict get $resistorBars $net] $vias1 [lmap x $spines {spineTile $x}]
}

# Ring the shunt gate with metal1
# The middle finger is contacted at the top and the outer two at the bottom, so a strap
# on each side joins them and keeps the shunt its own image with da and db exchanged.
set y $resistorY
rect metal1 -1.4 [expr {$y + 13.66}] 1.4 [expr {$y + 13.89}]
rect metal1 -1.4 [expr {$y - 13.89}] 1.4 [expr {$y - 13.66}]
rect metal1 -1.4 [expr {$y - 13.89}] -1.1 [expr {$y + 13.89}]
rect metal1 1.1 [expr {$y - 13.89}] 1.4 [expr {$y + 13.89}]

# RF pair as a two-by-two common centroid
set gateBars [dict create \
    bottom [dict create rfg_p [list [expr {$rfBottom - 8.05}] [expr {$rfBottom - 7.55}]] \
                        rfg_n [list [expr {$rfBottom - 9.05}] [expr {$rfBottom - 8.55}]]] \
    middle [dict create rfg_p [list [expr {$rfBottom + 8.05}] [expr {$rfBottom + 8.55}]] \
                        rfg_n [list [expr {$rfBottom + 9.05}] [expr {$rfBottom + 9.55}]]] \
    top [dict create rfg_p [list [expr {$rfTop + 7.55}] [expr {$rfTop + 8.05}]] \
                     rfg_n [list [expr {$rfTop + 8.55}] [expr {$rfTop + 9.05}]]]]
set gatePads {bottom {} middle {} top {}}
foreach names [placement::rf_quarters] y [list $rfTop $rfBottom] levels {{middle top} {bottom middle}} {
    set taps [newTaps sp dp sn dn]
    foreach name $names x [list -$rfColumn $rfColumn] {
        device $name sky130_fd_pr__nfet_01v8 $x $y w 12.5 l 0.15 nf 8
        lassign [placement::nets $name] drain gate source
        set centres [strips $x 8 0.15]
        foreach strip $centres k [lsearch -all $centres *] {
            addTap [expr {$k % 2 ? $drain : $source}] $strip
        }
        set centres [fingers $x 8 0.15]
        foreach finger $centres k [lsearch -all $centres *] {
            set level [lindex $levels [expr {$k % 2}]]
            set pad [expr {$y + ($k % 2 ? 6.525 : -6.525)}]
            dict lappend gatePads $level [list $finger $pad $gate]
        }
    }
    channel [expr {$y - 6.15}] [expr {$y + 6.15}] {sp dp dn sn sn dn dp sp} 8 $taps
}
dict for {level pads} $gatePads {
    set bars [dict get $gateBars $level]
    dict for {net tiles} [stubs $pads $bars] {
        bar {*}[dict get $bars $net] $tiles [list [spineTile [dict get $spineX $net]]]
    }
}

# LO quad, one isolated p-well for each RF drain
set taps [newTaps dp dn out_p out_n]
set gateBars [dict create \
    bottom [dict create log_p [list [expr {$quadY - 8.05}] [expr {$quadY - 7.55}]] \
                        log_n [list [expr {$quadY - 9.05}] [expr {$quadY - 8.55}]]] \
    top [dict create log_p [list [expr {$quadY + 7.55}] [expr {$quadY + 8.05}]] \
                     log_n [list [expr {$quadY + 8.55}] [expr {$quadY + 9.05}]]]]
set gatePads {bottom {} top {}}
set quadNf [llength [lindex [placement::quad_fingers p] 0]]
set outerStrip [expr {$quadNf / 2.0 * $pitch(0.15)}]
foreach well {p n} x [list -$quadX $quadX] {
    device quad_$well sky130_fd_pr__nfet_01v8 $x $quadY w 12.5 l 0.15 nf $quadNf viagl 100 viagr 100
    lassign [placement::quad_fingers $well] gates nets
    set source [lindex $nets 0]
    foreach strip [strips $x $quadNf 0.15] net $nets {
        addTap $net $strip
    }
    foreach finger [fingers $x $quadNf 0.15] gate $gates k [lsearch -all $gates *] {
        if {$gate ne $source} {
            set pad [expr {$quadY + ($k % 2 ? 6.525 : -6.525)}]
            dict lappend gatePads [expr {$k % 2 ? "top" : "bottom"}] [list $finger $pad $gate]
        }
    }

    # Tie the well body and the dummies to the source
    rect metal1 [expr {$x - $outerStrip - 0.6}] [expr {$quadY - 6.15}] [expr {$x - $outerStrip}] [expr {$quadY + 6.15}]
    rect metal1 [expr {$x + $outerStrip}] [expr {$quadY - 6.15}] [expr {$x + $outerStrip + 0.6}] [expr {$quadY + 6.15}]
    rect metal1 [expr {$x - $outerStrip - 0.115}] [expr {$quadY - 6.65}] [expr {$x - $outerStrip + 0.595}] [expr {$quadY - 6.15}]
    rect metal1 [expr {$x + $outerStrip - 0.595}] [expr {$quadY + 6.15}] [expr {$x + $outerStrip + 0.115}] [expr {$quadY + 6.65}]

    # Isolate the well and tap its n-well ring at the top
    setBox [expr {$x - $outerStrip - 3.335}] [expr {$quadY - 9.8}] [expr {$x + $outerStrip + 3.335}] [expr {$quadY + 9.8}]
    sky130::deep_nwell_draw
    rect mcon [expr {$x - $outerStrip - 2.3}] [expr {$quadY + 9.745}] [expr {$x + $outerStrip + 2.3}] [expr {$quadY + 9.915}]
}
set quadBars [channel [expr {$quadY - 6.15}] [expr {$quadY + 6.15}] \
    {{dp dn} out_p out_n {dp dn} out_n out_p} 12 $taps]
dict for {level pads} $gatePads {
    set bars [dict get $gateBars $level]
    dict for {net tiles} [stubs $pads $bars] {
        bar {*}[dict get $bars $net] $tiles [list [spineTile [dict get $spineX $net]]]
    }
}
spine [dict get $spineX log_p] [expr {$quadY - 8.15}] [expr {$quadY + 8.15}]
spine [dict get $spineX log_n] [expr {$quadY - 9.15}] [expr {$quadY + 9.15}]
rect metal1 [expr {-$quadX - $outerStrip - 2.36}] [expr {$quadY + 9.685}] [expr {$quadX + $outerStrip + 2.36}] [expr {$quadY + 9.975}]

# Spines between the bands
set sinkLow [expr {$sinkY - 20.055}]
foreach net {sp sn} {
    spine [dict get $spineX $net] $sinkLow [expr {$rfTop + 6.25}]
}

# Widen the sink-drain spines below the RF pair
# Each carries 6 mA over about 90 um, and at 1 um the drop lowered the sink drains by 25 mV,
# which the reference replica cannot follow, so the tail ran 1.5% low on the resistance extraction.
foreach x [list -1 1] {
    set centre [expr {$x * abs([dict get $spineX sp])}]
    rect metal3 [expr {$centre - 1.0}] $sinkLow [expr {$centre + 1.0}] [expr {$rfBottom - 10.0}]
}
foreach net {dp dn} {
    spine [dict get $spineX $net] [expr {$rfBottom - 6.25}] [expr {$quadY + 6.25}]
}
foreach net {rfg_p rfg_n} {
    spine [dict get $spineX $net] [expr {$replicaY - 4.75}] [expr {$rfTop + 9.15}]
}

# Substrate tap ring to vss
tapRing {*}$ring

# Ports in the schematic's order, then probe labels
pin rfg_p metal3 [dict get $spineX rfg_p] [expr {$rfBottom + 8.8}]
pin rfg_n metal3 [dict get $spineX rfg_n] [expr {$rfBottom + 8.8}]
pin log_p metal3 [dict get $spineX log_p] $quadY
pin log_n metal3 [dict get $spineX log_n] $quadY
pin out_p metal2 0 [barMiddle $quadBars out_p]
pin out_n metal2 0 [barMiddle $quadBars out_n]
pin itail metal1 0 [expr {$sinkY + 25.9}]
pin hl metal2 0 [expr {$sinkY + 27.3}]
pin lp metal1 -1.25 $resistorY
pin vdd metal1 0 [expr {$quadY + 9.83}]
pin vss metal3 2.0 [expr {$sinkY - 27.5}]
pin sp metal3 [dict get $spineX sp] [expr {$resistorY + 10.0}] 0
pin sn metal3 [dict get $spineX sn] [expr {$resistorY + 10.0}] 0
pin dp metal3 [dict get $spineX dp] [expr {$rfTop + 10.4}] 0
pin dn metal3 [dict get $spineX dn] [expr {$rfTop + 10.4}] 0
pin fp metal2 0 [barMiddle $sinkBars fp] 0
pin fn metal2 0 [barMiddle $sinkBars fn] 0
pin da metal2 -10.0 [expr {$resistorY + 1.2}] 0
pin db metal2 10.0 [expr {$resistorY - 1.2}] 0

# Write the GDS
writeGds upmix_core core
quit -noprompt
