# Gerbera-Upmix input network layout

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] input_plan.tcl]

drc off
load upmix_input

# Take the capacitor units of the plan
set rfUnit $inputplan::rfUnit
set loUnit $inputplan::loUnit

# Coupling columns and feed resistors, the n half mirrored
# Each resistor's guard ring is its substrate tap, contacted on the side away from the columns.
set devices [inputplan::devices $rfUnit $loUnit]
foreach entry [concat $devices [mirror::devices $devices]] {
    lassign $entry name gencell x y orientation parameters
    device $name $gencell $x $y {*}$parameters orient $orientation
}

# Straps of both halves, the shared bars and the drops of the two feeds
set straps [inputplan::straps $rfUnit $loUnit]
set drops [inputplan::feedDrops]
foreach shape [concat $straps [mirror::shapes $straps] [inputplan::spine] \
    [dict get $drops rfb] [dict get $drops lob]] {
    rect {*}$shape
}

# Label the port pads in the schematic's order
set ports [inputplan::ports $rfUnit $loUnit]
foreach port $ports {
    lassign $port name layer x0 y0 x1 y1
    setBox $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Write the GDS and the pad list for the macro
writeGds upmix_input input
select top cell
lassign [box values] left bottom right top
set channel [open build/input_ports.txt w]
foreach port $ports {
    lassign $port name layer x0 y0 x1 y1
    puts $channel [format "%s %s %.3f %.3f %.3f %.3f" $name $layer $x0 $y0 $x1 $y1]
}
puts $channel [format "bbox %.3f %.3f %.3f %.3f" $left $bottom $right $top]
close $channel
puts "wrote build/input_ports.txt"
quit -noprompt
