# Gerbera-Upmix macro layout

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] ip_plan.tcl]

drc off

# Read the drawn blocks as they are
# Read-only cells go back into the macro's GDS byte for byte, so the kit's devices stay as drawn.
gds readonly true
foreach cell {upmix_core upmix_load upmix_follower upmix_bias upmix_input} {
    gds read build/gds/$cell.gds
}

proc block {name cell x y orientation} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    puts "placed $name ($cell) at $x $y, orientation $orientation"
}

proc drawShapes {shapes} {
    foreach shape $shapes {
        rect {*}$shape
    }
}

# Channel: input network, core, load and followers
load upmix_channel
foreach entry [ipplan::channelBlocks] {
    block {*}$entry
}

# Tank straps, the n half mirrored, and the IF legs
set tank [ipplan::tankStraps]
drawShapes [concat $tank [ipplan::mirror $tank]]
set leg [ipplan::ifLeg]
drawShapes [concat $leg [ipplan::mirror $leg]]

# Gate straps from the input network to the core
set lo [ipplan::loStrap]
drawShapes [concat $lo [mirror::shapes $lo]]
dict for {net shapes} [ipplan::rfStraps] {
    drawShapes $shapes
}

# Supplies, grounds and control pads
drawShapes [ipplan::powerStraps]
dict for {net shapes} [ipplan::controlPads] {
    drawShapes $shapes
}

# Give the core a substrate of its own, so its tap ring stays on vss_core
lassign [ipplan::isolation] area holes
rect isosub {*}$area
foreach hole $holes {
    setBox {*}$hole
    erase isosub
}

# Label the gate nets for the benches' probes
foreach entry [ipplan::channelLabels] {
    pin {*}$entry 0
}

# Macro: bias and channel
load upmix_ip
foreach entry [ipplan::macroBlocks] {
    block {*}$entry
}

# Bias nets, supply and ground to the bias, and control nets to the pins
dict for {net shapes} [ipplan::biasStraps] {
    drawShapes $shapes
}

# Label the bias nets between the blocks
foreach entry [ipplan::macroLabels] {
    pin {*}$entry 0
}

# Pins in the schematic's order, with their directions and uses for the abstract
set kinds {
    rf_p {input analog} rf_n {input analog} lo_p {input analog} lo_n {input analog}
    out_p {inout analog} out_n {inout analog} if_p {output analog} if_n {output analog}
    iref {input analog} hl {input signal} lp {input signal} pd {input signal}
    vdd {inout power} vss {inout ground} vss_core {inout ground}
}
foreach entry [ipplan::pins] {
    lassign $entry name layer x0 y0 x1 y1
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    lassign [dict get $kinds $name] direction use
    port class $direction
    port use $use
}

# Write the GDS and the LEF abstract
# Each pin's metal is written on its top layer only, because Magic otherwise follows the grounds
# through the substrate into every tap ring's local interconnect, which lies off the pins' own metal.
# Wells under a pin still come with it.
writeGds upmix_ip macro
file mkdir build/lef
lef write build/lef/upmix_ip.lef -toplayer
puts "wrote build/lef/upmix_ip.lef"
quit -noprompt
