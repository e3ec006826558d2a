# Macro floor plan

namespace eval ipplan {
    # Channel coordinates are the core's own
    # The core's out_p and out_n bars are mirror images about y = centre, so the load and the
    # followers are turned to put their own centre lines on it.
    variable centre 116.61
    variable loadX 42.5
    variable followerX 103.31
    variable edge 130.5

    # Magic orientations as {a b c d}, with x' = a x + b y and y' = c x + d y
    variable matrices {0 {1 0 0 1} 270 {0 -1 1 0}}
}

# Return the channel's blocks, each {instance cell x y orientation}
proc ipplan::channelBlocks {} {
    variable centre
    variable loadX
    variable followerX
    return [list \
        [list xcore upmix_core 0.0 0.0 0] \
        [list xload upmix_load $loadX $centre 270] \
        [list xfol upmix_follower $followerX $centre 270]]
}

# Map a rectangle in a block's own coordinates into the channel
proc ipplan::place {instance x0 y0 x1 y1} {
    variable matrices
    foreach block [channelBlocks] {
        lassign $block name - x y orientation
        if {$name ne $instance} {
            continue
        }
        lassign [dict get $matrices $orientation] a b c d
        set xs [list [expr {$x + $a * $x0 + $b * $y0}] [expr {$x + $a * $x1 + $b * $y1}]]
        set ys [list [expr {$y + $c * $x0 + $d * $y0}] [expr {$y + $c * $x1 + $d * $y1}]]
        return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    error "no block $instance"
}

# Return the shapes of a via stack between two metals over one box, each {layer x0 y0 x1 y1}
# Each metal pad is the cut box grown by margin, which covers every enclosure below metal5.
proc ipplan::stack {from to x0 y0 x1 y1 {margin 0.1}} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    set shapes {}
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level == 4 ? max($margin, 0.2) : $margin}]
        lappend shapes [list [lindex $metals $level] [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
        if {$level < $high} {
            lappend shapes [list [lindex $cuts $level] $x0 $y0 $x1 $y1]
        }
    }
    return $shapes
}

# Mirror shapes about the tank's centre line
proc ipplan::mirror {shapes} {
    variable centre
    lmap shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        list $layer $x0 [expr {2 * $centre - $y1}] $x1 [expr {2 * $centre - $y0}]
    }
}

# Return the out_p straps from the core's bar to the load and the followers
# The core's out_p bar lies 0.2 to 0.855 um below the centre line. Its strap runs on metal4
# right above it, steps down past the core's edge and meets the tank capacitor's plate.
proc ipplan::tankStraps {} {
    variable centre
    variable loadX
    variable followerX
    variable edge
    set low [expr {$centre - 0.855}]
    set high [expr {$centre - 0.2}]
    set shapes [stack metal2 metal4 8.0 [expr {$low + 0.105}] 13.0 [expr {$high - 0.105}] 0.1]
    lappend shapes [list metal4 7.9 $low 31.5 $high]
    lappend shapes [list metal4 30.0 [expr {$centre - 7.0}] 31.5 $high]
    lappend shapes [list metal4 30.0 [expr {$centre - 7.0}] [expr {$loadX - 8.5}] [expr {$centre - 5.0}]]

    # Join the load's out pad to the follower's gate spine
    lassign [place xfol -9.855 39.93 -9.255 40.53] x0 y0 x1 y1
    lappend shapes [list via3 $x0 $y0 $x1 $y1]
    lappend shapes [list metal4 [expr {$loadX + 12.0}] [expr {$centre - 10.555}] [expr {$x1 + 0.1}] [expr {$centre - 8.555}]]

    # Take the tank node to its pin on metal5, clear of the follower
    set pinX0 [expr {$loadX + 16.0}]
    set pinX1 [expr {$loadX + 18.0}]
    lappend shapes [list via4 [expr {$pinX0 + 0.2}] [expr {$centre - 10.155}] [expr {$pinX1 - 0.2}] [expr {$centre - 8.955}]]
    lappend shapes [list metal5 $pinX0 [expr {$centre - 18.5}] $pinX1 [expr {$centre - 8.555}]]
    lappend shapes [list metal5 $pinX0 [expr {$centre - 18.5}] $edge [expr {$centre - 16.5}]]
    return $shapes
}

# Return the if_p leg from the follower's spine to the macro's edge
proc ipplan::ifLeg {} {
    variable edge
    lassign [place xfol -11.455 -25.645 -10.455 -24.0] x0 y0 x1 y1
    return [list [list metal3 $x0 $y0 $edge $y1]]
}

# Return the supply and ground straps inside the channel
proc ipplan::powerStraps {} {
    variable centre
    variable loadX
    variable followerX
    variable edge
    set shapes {}

    # Core's well ties to the load's capacitor plates on metal3
    set shapes [concat $shapes [stack metal1 metal3 14.1 130.7 16.9 131.2 0.1]]
    lappend shapes [list metal1 14.0 130.535 17.0 131.3]
    lappend shapes [list metal3 14.0 130.6 [expr {$loadX - 9.0}] 132.6]

    # Followers' supply and the load's plate spine on one metal5 strap out to the edge
    lassign [place xfol -1.5 38.16 1.5 39.36] x0 y0 x1 y1
    set shapes [concat $shapes [stack metal2 metal4 $x0 $y0 $x1 $y1 0.1]]
    lappend shapes [list via4 $x0 $y0 $x1 $y1]
    lappend shapes [list via4 [expr {$loadX - 8.0}] [expr {$centre - 1.8}] [expr {$loadX + 8.0}] [expr {$centre + 1.8}]]
    lappend shapes [list metal5 [expr {$loadX - 8.2}] [expr {$centre - 2.0}] $edge [expr {$centre + 2.0}]]

    # Load's guard ring to the followers' tap ring on metal1
    lappend shapes [list metal1 [expr {$loadX + 15.0}] [expr {$centre - 0.5}] [expr {$followerX - 41.2}] [expr {$centre + 0.5}]]

    # Followers' ground bus up to metal4
    lassign [place xfol -9.3 -23.8 9.3 -22.6] x0 y0 x1 y1
    lappend shapes [list via2 $x0 $y0 $x1 $y1]
    lassign [place xfol -9.4 -23.9 9.4 -21.1] x0 y0 x1 y1
    lappend shapes [list metal3 $x0 $y0 $x1 $y1]
    lappend shapes [list metal4 $x0 $y0 $x1 $y1]
    lassign [place xfol -9.3 -23.8 9.3 -21.2] x0 y0 x1 y1
    lappend shapes [list via3 $x0 $y0 $x1 $y1]

    # Core's ground bus up to metal4 and down to the edge
    lappend shapes [list via3 -13.3 -29.3 13.3 -25.8]
    lappend shapes [list metal4 -13.4 -32.21 13.4 -25.7]
    return $shapes
}

# Return the access pads of the core's and the followers' control and bias nets, each {net shapes}
proc ipplan::controlPads {} {
    set pads {}

    # Core's itail strap, hl bar and lp shunt ring
    dict set pads itail [stack metal1 metal4 10.7 25.55 11.7 26.1 0.1]
    dict set pads hl_core [stack metal2 metal4 16.5 27.12 17.8 27.48 0.1]
    dict set pads lp [concat [list [list metal1 -0.7 63.66 0.7 64.5]] [stack metal1 metal4 -0.6 63.95 0.6 64.35 0.1]]

    # Followers' mirror gate strap and hl bar
    lassign [place xfol 1.59 20.37 1.91 20.69] x0 y0 x1 y1
    dict set pads ifol [stack metal1 metal4 $x0 $y0 $x1 $y1 0.1]
    lassign [place xfol -1.91 21.54 -1.59 21.86] x0 y0 x1 y1
    dict set pads hl_follower [stack metal2 metal4 $x0 $y0 $x1 $y1 0.1]
    return $pads
}

# Return the core's substrate-isolation box and the holes left for its deep n-wells
# The marker shares Magic's plane with the deep n-well, so it stops at each well's edge.
proc ipplan::isolation {} {
    return [list {-28.21 -32.21 28.21 133.71} {{-18.655 111.05 -3.345 130.65} {3.345 111.05 18.655 130.65}}]
}
