# Gerbera-Upmix bias layout

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] bias_plan.tcl]

drc off
load upmix_bias

# Take the plan's dimensions as local names
foreach name [info vars biasplan::*] {
    set [namespace tail $name] [set $name]
}

# Stack via1 and via2 side by side in a met2 rectangle, via2 on the left
proc padStack {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x0 + 0.7}] [expr {$y1 - 0.1}]
    rect metal1 [expr {$x1 - 0.75}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    rect via1 [expr {$x1 - 0.7}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# Place the devices
# Pad and strip offsets further down are those of the kit's generator at these sizes.
foreach entry [biasplan::devices] {
    lassign $entry name gencell x y parameters
    device $name $gencell $x $y {*}$parameters
}

# Draw the vss and vdd bands on met1, met2 and met3
set right [expr {$width - 0.5}]
rect metal1 0 0 $width $vssTop
rect metal2 0 0 $width $vssTop
rect via1 0.5 0.4 $right 1.3
rect via2 0.5 1.7 $right 2.7
rect metal1 0.7 $vddBottom [expr {$width - 0.7}] [expr {$height - 0.7}]
rect metal2 0.7 $vddBottom [expr {$width - 0.7}] [expr {$height - 0.7}]
rect via1 0.9 [expr {$vddBottom + 0.2}] [expr {$width - 0.9}] [expr {$vddBottom + 1.0}]
rect via2 0.9 [expr {$vddBottom + 1.4}] [expr {$width - 0.9}] [expr {$height - 0.9}]

# Strap the row's gates along both ends and tie the diode's drain strip to them
set rowStrips [biasplan::rowStrips]
set rowX0 [expr {$rowX - 11.285}]
set rowX1 [expr {$rowX + 11.285}]
rect metal1 $rowX0 [expr {$rowY + 15.205}] $rowX1 [expr {$rowY + 15.435}]
rect metal1 $rowX0 [expr {$rowY - 15.435}] $rowX1 [expr {$rowY - 15.205}]
foreach x [biasplan::rowStripX] net $rowStrips {
    if {$net eq "pgate"} {
        rect metal1 [expr {$x - 0.115}] [expr {$rowY + 14.9}] [expr {$x + 0.115}] [expr {$rowY + 15.3}]
        rect metal1 [expr {$x - 0.115}] [expr {$rowY - 15.3}] [expr {$x + 0.115}] [expr {$rowY - 14.9}]
    }
}

# Tie both n-well rings to the vdd band
rect metal1 [expr {$rowX - 11.995}] [expr {$rowY + 15.715}] [expr {$rowX + 11.995}] [expr {$vddBottom + 0.05}]
rect metal1 [expr {$headX - 0.765}] [expr {$rowY + 16.54}] [expr {$headX + 0.765}] [expr {$vddBottom + 0.05}]

# Spine places: vdd down to the head's source, itail and ifol down to the pull-downs
set drainOffset 0.395
set spineX [dict create \
    vdd [list $headX] \
    itail [list [expr {$tailPullX + $drainOffset}]] \
    ifol [list [expr {$folPullX + $drainOffset}]]]

# Tap the head and the row with met2 bars
# The head's left strip is its vdd source and its right strip the phead drain.
set taps [dict create vdd [list [expr {$headX - 0.22}]] phead [list [expr {$headX + 0.22}]]]
foreach x [biasplan::rowStripX] net $rowStrips {
    dict lappend taps $net $x
}
set barSpans {}
foreach entry [biasplan::rowBars] {
    lassign $entry net y0 y1
    set vias1 [lmap x [dict get $taps $net] {stripTile $x}]
    set vias2 {}
    if {[dict exists $spineX $net]} {
        set vias2 [lmap x [dict get $spineX $net] {spineTile $x}]
    }
    bar $y0 $y1 $vias1 $vias2
    dict lappend barSpans $net [list $y0 $y1]
}
pin phead metal2 [lindex [biasplan::rowStripX] 2] [expr {([lindex [dict get $barSpans phead] 0 0] + [lindex [dict get $barSpans phead] 0 1]) / 2.0}] 0

# Run the head's vdd spine up into the vdd strap
lassign [lindex [dict get $barSpans vdd] 0] y0 y1
spine $headX [expr {$y0 - 0.1}] [expr {$vddBottom - 0.1}]

# Run both sources down to the vss band and the diode's drain onto the gate strap
set refStrap [list [expr {$refY + 10.005}] [expr {$refY + 10.435}]]
rect metal1 [expr {$refX - 0.76}] [expr {$vssTop - 0.1}] [expr {$refX - 0.53}] [expr {$refY - 10.155}]
rect metal1 [expr {$outX - 0.76}] [expr {$vssTop - 0.1}] [expr {$outX - 0.53}] [expr {$outY - 5.155}]
rect metal1 [expr {$refX + 0.23}] [expr {$refY + 9.7}] [expr {$refX + 0.76}] [lindex $refStrap 1]
rect metal1 1.1 [lindex $refStrap 0] [expr {$outX + 0.48}] [lindex $refStrap 1]

# Take the nfet output's drain up to the row's lower gate strap
set pgateX [expr {$outX + 1.085}]
rect metal1 [expr {$outX + 0.53}] [expr {$outY + 1.0}] [expr {$pgateX + 0.115}] [expr {$outY + 1.5}]
rect metal1 [expr {$pgateX - 0.115}] [expr {$outY + 1.0}] [expr {$pgateX + 0.115}] [expr {$rowY - 15.205}]
pin pgate metal1 $pgateX [expr {[lindex $pdBar 1] + 1.0}] 0

# Run iref from its pad to the gate strap
lassign [lindex [biasplan::ports] 0] - - x0 y0 x1 y1
padStack 0.3 [expr {$y0 + 0.5}] 2.1 [expr {$y1 - 0.5}]
rect metal1 1.1 [expr {$y0 + 0.55}] 1.5 [lindex $refStrap 1]

# Wire the pull-downs: sources down to the vss band, gates up to the pd bar, drains up the spines
lassign $pdBar pdBottom pdTop
foreach x [list $tailPullX $folPullX] {
    rect metal1 [expr {$x - 0.51}] [expr {$vssTop - 0.1}] [expr {$x - 0.28}] [expr {$pullY - 1.155}]
    rect metal1 [expr {$x - 0.145}] [expr {$pullY + 1.005}] [expr {$x + 0.145}] [expr {$pdTop + 0.05}]
    set drainX [expr {$x + $drainOffset}]
    rect metal1 [expr {$drainX - 0.13}] [expr {$pullY - 0.9}] [expr {$drainX + 0.13}] [expr {$pullY - 0.3}]
    rect via1 [expr {$drainX - 0.13}] [expr {$pullY - 0.85}] [expr {$drainX + 0.13}] [expr {$pullY - 0.35}]
    rect metal2 [expr {$drainX - 0.2}] [expr {$pullY - 0.95}] [expr {$drainX + 0.2}] [expr {$pullY + 0.6}]
    rect via2 [expr {$drainX - 0.14}] [expr {$pullY + 0.1}] [expr {$drainX + 0.14}] [expr {$pullY + 0.5}]
}
foreach net {itail ifol} {
    set x [lindex [dict get $spineX $net] 0]
    lassign [lindex [dict get $barSpans $net] 0] y0 y1
    spine $x [expr {$pullY - 0.1}] [expr {$y1 + 0.1}]
}

# Run the pd bar from its pad to the head's gate and the pull-down gates
rect metal1 [expr {$headX - 0.145}] [expr {$pdBottom - 0.05}] [expr {$headX + 0.145}] [expr {$rowY - 16.025}]
bar $pdBottom $pdTop [lmap x [list $headX $tailPullX $folPullX] {stripTile $x}] {{0.4 1.8}}

# Wire the RF divider: upper resistor to vdd, replica's gate and drain onto rfb, source to the lower resistor
rect metal1 [expr {$rfX - 0.655}] [expr {$rfTopY + 9.6}] [expr {$rfX + 0.655}] [expr {$vddBottom + 0.05}]
rect metal1 [expr {$rfX - 0.145}] [expr {$rfReplicaY + 1.555}] [expr {$rfX + 0.145}] [expr {$rfTopY - 9.6}]
rect metal1 [expr {$rfX + 0.105}] [expr {$rfReplicaY + 1.3}] [expr {$rfX + 0.335}] [expr {$rfReplicaY + 1.785}]
rect metal1 [expr {$rfX - 0.335}] [expr {$rfBottomY + 13.8}] [expr {$rfX - 0.105}] [expr {$rfReplicaY - 1.6}]
rect metal1 [expr {$rfX - 0.655}] [expr {$vssTop - 0.1}] [expr {$rfX + 0.655}] [expr {$rfBottomY - 13.8}]

# Isolate the LO replica's p-well and tap its ring to the vdd band along the top
set wellTop [expr {$loY + $wellHalfHeight}]
setBox [expr {$loX - $wellHalfWidth}] [expr {$loY - $wellHalfHeight}] [expr {$loX + $wellHalfWidth}] $wellTop
sky130::deep_nwell_draw
select clear
rect mcon [expr {$loX - $wellHalfWidth + 1.035}] [expr {$wellTop - 0.055}] \
    [expr {$loX + $wellHalfWidth - 1.035}] [expr {$wellTop + 0.115}]
rect metal1 [expr {$loX - $wellHalfWidth + 0.97}] [expr {$wellTop - 0.115}] \
    [expr {$loX + $wellHalfWidth - 0.97}] [expr {$vddBottom + 0.05}]

# Tie the LO replica's source to its body ring and its gate to its drain, and run los to the lower resistor
rect metal1 [expr {$loX - 0.905}] [expr {$loY - 0.75}] [expr {$loX - 0.105}] [expr {$loY + 0.75}]
rect metal1 [expr {$loX + 0.105}] [expr {$loY + 1.3}] [expr {$loX + 0.335}] [expr {$loY + 1.9}]
rect metal1 [expr {$loX - 0.905}] [expr {$loLowerY + 10.2}] [expr {$loX - 0.675}] [expr {$loY - 2.27}]
rect metal1 [expr {$loX - 0.905}] [expr {$loLowerY + 10.2}] [expr {$loX + 0.295}] [expr {$loLowerY + 10.7}]
rect metal1 [expr {$loX - 0.295}] [expr {$vssTop - 0.1}] [expr {$loX + 0.295}] [expr {$loLowerY - 10.6}]

# Run the upper LO resistor to vdd, and lob from the replica's drain through its lower end to the pad
rect metal1 [expr {$loUpperX - 0.655}] [expr {$loUpperY + 3.0}] [expr {$loUpperX + 0.655}] [expr {$vddBottom + 0.05}]
rect metal1 [expr {$loX + 0.105}] [expr {$loY - 0.3}] [expr {$width - 0.5}] [expr {$loY + 0.3}]

# Connect the right-hand pads: lob from met1, the others from their met2 bars
set padLeft [expr {$width - 2.2}]
padStack [expr {$padLeft + 0.1}] [expr {$loY - 0.5}] [expr {$width - 0.5}] [expr {$loY + 0.5}]
set rfbBar {42.7 43.5}
bar {*}$rfbBar [list [list [expr {$rfX - 0.5}] [expr {$rfX + 0.5}]]] \
    [list [list [expr {$padLeft + 0.3}] [expr {$width - 0.5}]]]
foreach net {itail ifol} {
    lassign [lindex [dict get $barSpans $net] end] y0 y1
    rect metal2 $rowX $y0 [expr {$width - 0.3}] $y1
    rect via2 [expr {$padLeft + 0.3}] [expr {$y0 + 0.1}] [expr {$width - 0.5}] [expr {$y1 - 0.1}]
}

# Substrate tap ring to vss
# The ring sits 0.21 um in from the outline, so that its implant ends on the outline.
tapRing 0.21 0.21 [expr {$width - 0.21}] [expr {$height - 0.21}]

# Ports in the schematic's order on their met3 pads
foreach port [biasplan::ports] {
    lassign $port name layer x0 y0 x1 y1
    rect $layer $x0 $y0 $x1 $y1
    pin $name $layer [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

# Write the GDS and the pad table for the macro
writeGds upmix_bias bias
set channel [open build/bias_ports.txt w]
foreach port [biasplan::ports] {
    puts $channel [format "%s %s %.3f %.3f %.3f %.3f" {*}$port]
}
puts $channel [format "bbox 0.000 0.000 %.3f %.3f" $width $height]
close $channel
puts "wrote build/bias_ports.txt"
quit -noprompt
