# Gerbera-Upmix tuned load layout

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] load_plan.tcl]

drc off
load upmix_load

# Tank capacitors and de-Q shunts, the n half mirrored
# The shunt's guard ring is its substrate tap, contacted on the side away from the capacitor.
set devices [loadplan::devices]
foreach entry [concat $devices [mirror::devices $devices]] {
    lassign $entry name gencell x y orientation
    if {[string match *cap_mim* $gencell]} {
        device $name $gencell $x $y w $loadplan::capSize l $loadplan::capSize orient $orientation
    } else {
        device $name $gencell $x $y l 4.0 viagr 100 orient $orientation
    }
}

# Straps of both halves and the shared vdd spine and vss bar
set straps [loadplan::straps]
foreach shape [concat $straps [mirror::shapes $straps] [loadplan::spine]] {
    rect {*}$shape
}

# Ports in the schematic's order
foreach port [loadplan::ports] {
    pin {*}$port
}

# Write the GDS
writeGds upmix_load load
quit -noprompt
