# Mirror images about the centre line x = 0

namespace eval mirror {}

# Return shapes, each {layer x0 y0 x1 y1}, mirrored left to right
proc mirror::shapes {shapes} {
    lmap shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        list $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
    }
}

# Return devices, each {name gencell x y orientation ...}, mirrored left to right
# A p in the name becomes an n, and any fields after the orientation are kept.
proc mirror::devices {devices} {
    set flips {0 h h 0 90 90h 90h 90}
    lmap device $devices {
        lassign $device name gencell x y orientation
        list [string map {p n} $name] $gencell [expr {-$x}] $y [dict get $flips $orientation] \
            {*}[lrange $device 5 end]
    }
}
