# Gerbera-Upmix tuned load layout

source [file join [file dirname [info script]] load_plan.tcl]

drc off
load upmix_load

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Place a generated device with its origin at x y
proc device {name gencell x y orientation args} {
    set cell [magic::gencell_makecell sky130::$gencell {*}$args]
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    puts "placed $name at $x $y, orientation $orientation"
}

# Tank capacitors and de-Q shunts, the n half mirrored
# The shunt's guard ring is its substrate tap, contacted on the side away from the capacitor.
set devices [loadplan::devices]
foreach entry [concat $devices [loadplan::mirrorDevices $devices]] {
    lassign $entry name gencell x y orientation
    if {[string match *cap_mim* $gencell]} {
        device $name $gencell $x $y $orientation w $loadplan::capSize l $loadplan::capSize
    } else {
        device $name $gencell $x $y $orientation l 4.0 viagr 100
    }
}

# Straps of both halves and the shared vdd spine and vss bar
set straps [loadplan::straps]
foreach shape [concat $straps [loadplan::mirrorShapes $straps] [loadplan::spine]] {
    rect {*}$shape
}

# Ports in the schematic's order
foreach port [loadplan::ports] {
    lassign $port name layer x y
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Write the GDS
select top cell
units microns
lassign [box values] left bottom right top
puts [format "load bounding box %.3f x %.3f um, %.0f um^2" \
    [expr {$right - $left}] [expr {$top - $bottom}] [expr {($right - $left) * ($top - $bottom)}]]
file mkdir build/gds
gds write build/gds/upmix_load.gds
puts "wrote build/gds/upmix_load.gds"
quit -noprompt
