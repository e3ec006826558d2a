# Magic drawing helpers shared by the block scripts

# Finger pitch of the kit's nfet at each gate length
array set pitch {0.15 0.48 0.5 0.79}
set barGap 0.4

proc um {value} {
    return [format %.3fum $value]
}

proc setBox {x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    setBox $x0 $y0 $x1 $y1
    paint $layer
}

# Return the centres of the source and drain strips of a device
proc strips {x nf length} {
    set step $::pitch($length)
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x + ($k - $nf / 2.0) * $step}]
    }
    return $result
}

# Draw a met2 bar with via1 and via2 tiles, each tile given as {x0 x1}
proc bar {y0 y1 vias1 vias2} {
    set tiles [concat $vias1 $vias2]
    if {![llength $tiles]} {
        return
    }
    set left [tcl::mathfunc::min {*}[lmap tile $tiles {lindex $tile 0}]]
    set right [tcl::mathfunc::max {*}[lmap tile $tiles {lindex $tile 1}]]
    rect metal2 [expr {$left - 0.2}] $y0 [expr {$right + 0.2}] $y1
    # Pad met1 past each via1 tile, because a strip narrower than the tile
    # leaves the tile's corners without the 0.03 um overlap of via.5a.
    foreach tile $vias1 {
        rect metal1 [lindex $tile 0] [expr {$y0 - 0.05}] [lindex $tile 1] [expr {$y1 + 0.05}]
        rect via1 [lindex $tile 0] $y0 [lindex $tile 1] $y1
    }
    foreach tile $vias2 {
        rect via2 [lindex $tile 0] $y0 [lindex $tile 1] $y1
    }
}

proc stripTile {x} {
    return [list [expr {$x - 0.13}] [expr {$x + 0.13}]]
}

# Vertical met3 spine, 1 um wide unless given
proc spine {x y0 y1 {width 1.0}} {
    rect metal3 [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}

proc spineTile {x} {
    return [list [expr {$x - 0.45}] [expr {$x + 0.45}]]
}

proc pin {name layer x y {port 1}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} {
        port make
    }
}

# Return the middle of the first bar of a net
proc barMiddle {bars net} {
    lassign [lindex [dict get $bars $net] 0] y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# Draw a substrate tap ring with contacts and metal1 on all four sides
proc tapRing {left bottom right top} {
    setBox $left $bottom $right $top
    sky130::subconn_guard_draw
    foreach {x0 y0 x1 y1} [list $left $bottom $right $bottom $left $top $right $top] {
        rect mcon [expr {$x0 + 0.5}] [expr {$y0 - 0.085}] [expr {$x1 - 0.5}] [expr {$y1 + 0.085}]
        rect metal1 [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    }
    foreach {x0 y0 x1 y1} [list $left $bottom $left $top $right $bottom $right $top] {
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.5}] [expr {$x1 + 0.085}] [expr {$y1 - 0.5}]
        rect metal1 [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    }
}

# Place a generated device with its origin, the centre of the kit's transistors, at x y
# Two options are not the kit's: orient, the Magic orientation that getcell gives it about its
# origin, and flip 1, which mirrors it left to right about its centre once placed.
proc device {name gencell x y args} {
    set place {orient 0 flip 0}
    foreach key {orient flip} {
        if {[dict exists $args $key]} {
            dict set place $key [dict get $args $key]
            dict unset args $key
        }
    }
    set cell [magic::gencell_makecell sky130::$gencell {*}$args]
    box values 0 0 0 0
    getcell $cell [dict get $place orient] child 0 0 parent [um $x] [um $y]
    if {[dict get $place flip]} {
        sideways
    }
    identify $name
    select clear
    puts "placed $name at $x $y, orientation [dict get $place orient]"
}

# Write the top cell to build/gds and report its size
proc writeGds {cell label} {
    select top cell
    units microns
    lassign [box values] left bottom right top
    puts [format "%s bounding box %.3f x %.3f um, %.0f um^2" $label \
        [expr {$right - $left}] [expr {$top - $bottom}] [expr {($right - $left) * ($top - $bottom)}]]
    file mkdir build/gds
    gds write build/gds/$cell.gds
    puts "wrote build/gds/$cell.gds"
}
