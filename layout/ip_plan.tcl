# Macro floor plan

source [file join [file dirname [info script]] mirror.tcl]
source [file join [file dirname [info script]] input_plan.tcl]

namespace eval ipplan {
    # Channel and macro coordinates are the core's own
    # The core's out_p and out_n bars are mirror images about y = centre, so the load and the
    # followers are turned to put their own centre lines on it.
    variable centre 116.61
    variable loadX 42.5
    variable followerX 103.31
    variable inputY 213.0
    variable biasX 123.5
    variable biasY -28.175
    variable left -46.0
    variable right 130.5

    # Magic's abstract takes the core's p-well, 5 nm below its ring, as the macro's lower edge
    variable bottom -32.215

    # Magic orientations as {a b c d}, with x' = a x + b y and y' = c x + d y
    variable matrices {0 {1 0 0 1} h {-1 0 0 1} 270 {0 -1 1 0}}
}

# Return the channel's blocks, each {instance cell x y orientation}
proc ipplan::channelBlocks {} {
    variable centre
    variable loadX
    variable followerX
    variable inputY
    return [list \
        [list xinput upmix_input 0.0 $inputY 0] \
        [list xcore upmix_core 0.0 0.0 0] \
        [list xload upmix_load $loadX $centre 270] \
        [list xfol upmix_follower $followerX $centre 270]]
}

# Return the macro's blocks
# The bias is flipped so that its channel side faces the core.
proc ipplan::macroBlocks {} {
    variable biasX
    variable biasY
    return [list \
        [list xbias upmix_bias $biasX $biasY h] \
        [list xchan upmix_channel 0.0 0.0 0]]
}

# Map a rectangle in a block's own coordinates into the macro
proc ipplan::place {instance x0 y0 x1 y1} {
    variable matrices
    foreach block [concat [channelBlocks] [macroBlocks]] {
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

proc ipplan::grow {box margin} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

# Return the shapes of a via stack between two metals up to metal4, each {layer x0 y0 x1 y1}
# Each metal pad is the cut box grown by margin, which covers every enclosure below metal5.
proc ipplan::stack {from to x0 y0 x1 y1 {margin 0.1}} {
    set metals {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    set shapes {}
    for {set level $low} {$level <= $high} {incr level} {
        lappend shapes [list [lindex $metals $level] {*}[grow [list $x0 $y0 $x1 $y1] $margin]]
        if {$level < $high} {
            lappend shapes [list [lindex $cuts $level] $x0 $y0 $x1 $y1]
        }
    }
    return $shapes
}

# Land metal4 with via3 on a block's metal3 pad, the cut 0.1 um inside the pad
proc ipplan::land {instance x0 y0 x1 y1} {
    set pad [place $instance $x0 $y0 $x1 $y1]
    return [list [list metal4 {*}$pad] [list via3 {*}[grow $pad -0.1]]]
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
    variable right
    set low [expr {$centre - 0.855}]
    set high [expr {$centre - 0.2}]
    set shapes [stack metal2 metal4 8.0 [expr {$low + 0.105}] 13.0 [expr {$high - 0.105}]]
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
    lappend shapes [list metal5 $pinX0 [expr {$centre - 18.5}] $right [expr {$centre - 16.5}]]
    return $shapes
}

# Return the if_p leg from the follower's spine to the macro's edge
proc ipplan::ifLeg {} {
    variable right
    lassign [place xfol -11.455 -25.645 -10.455 -24.0] x0 y0 x1 y1
    return [list [list metal3 $x0 $y0 $right $y1]]
}

# Return the log_p strap from the input's pad down onto the core's spine
# The n strap is its mirror image about x = 0, and both land on their spines' common length.
proc ipplan::loStrap {} {
    set pad [place xinput -14.285 -57.0 -12.18 -54.5]
    lassign $pad x0 y0 x1 y1
    return [list \
        [list metal4 {*}$pad] [list via3 {*}[grow $pad -0.1]] \
        [list metal4 $x0 132.4 $x1 $y1] \
        [list metal4 $x0 132.4 -0.5 133.2] \
        [list metal4 -1.5 128.2 -0.5 133.2] \
        [list via3 -1.3 128.3 -0.7 128.9]]
}

# Return the RF gate straps, each {net shapes}
# Both leave the input's outer pads and come down the core's left side, because the tank straps
# close the right side. rfg_n crosses the two log stubs on metal5 with the same overlap on each,
# so the LO's two phases cancel on it, and enters below the quad's wells above the RF pair.
proc ipplan::rfStraps {} {
    set straps {}

    set pad [place xinput -41.4 -57.0 -39.295 -54.5]
    lassign $pad x0 y0 x1 y1
    dict set straps rfg_p [list \
        [list metal4 {*}$pad] [list via3 {*}[grow $pad -0.1]] \
        [list metal4 $x0 152.8 $x1 $y1] \
        [list metal4 -45.0 152.8 $x1 154.0] \
        [list metal4 -45.0 105.8 -43.8 154.0] \
        [list metal4 -45.0 105.8 -4.5 106.6] \
        [list via3 -5.3 105.9 -4.7 106.5]]

    set pad [place xinput 39.295 -57.0 41.4 -54.5]
    lassign $pad x0 y0 x1 y1
    dict set straps rfg_n [list \
        [list metal4 {*}$pad] [list via3 {*}[grow $pad -0.1]] \
        [list metal4 $x0 140.0 $x1 $y1] \
        [list via4 [expr {$x0 + 0.055}] 140.2 [expr {$x1 - 0.055}] 141.4] \
        [list metal5 -31.7 140.0 [expr {$x1 + 0.2}] 141.6] \
        [list via4 -31.5 140.2 -30.3 141.4] \
        [list metal4 -31.5 109.2 -30.3 141.4] \
        [list metal4 -31.5 109.2 5.5 110.0] \
        [list metal4 4.5 107.7 5.5 110.0] \
        [list via3 4.7 107.8 5.3 108.4]]
    return $straps
}

# Return the supply and ground straps inside the channel
proc ipplan::powerStraps {} {
    variable centre
    variable loadX
    variable followerX
    variable right
    set shapes {}

    # Core's well ties to the load's capacitor plates on metal3
    lappend shapes [list metal1 14.0 130.535 17.0 131.3]
    set shapes [concat $shapes [stack metal1 metal3 14.1 130.7 16.9 131.2]]
    lappend shapes [list metal3 14.0 130.6 [expr {$loadX - 9.0}] 132.6]

    # Followers' supply and the load's plate spine on one metal5 strap out to the edge
    lassign [place xfol -1.5 38.16 1.5 39.36] x0 y0 x1 y1
    set shapes [concat $shapes [stack metal2 metal4 $x0 $y0 $x1 $y1]]
    lappend shapes [list via4 $x0 $y0 $x1 $y1]
    lappend shapes [list via4 [expr {$loadX - 8.0}] [expr {$centre - 1.8}] [expr {$loadX + 8.0}] [expr {$centre + 1.8}]]
    lappend shapes [list metal5 [expr {$loadX - 8.2}] [expr {$centre - 2.0}] $right [expr {$centre + 2.0}]]

    # Load's guard ring to the followers' tap ring on metal1
    lappend shapes [list metal1 [expr {$loadX + 15.0}] [expr {$centre - 0.5}] [expr {$followerX - 41.2}] [expr {$centre + 0.5}]]

    # Followers' ground bus up to metal4
    lappend shapes [list metal3 {*}[place xfol -9.4 -23.9 9.4 -21.1]]
    lappend shapes [list metal4 {*}[place xfol -9.4 -23.9 9.4 -21.1]]
    lappend shapes [list via2 {*}[place xfol -9.3 -23.8 9.3 -22.6]]
    lappend shapes [list via3 {*}[place xfol -9.3 -23.8 9.3 -21.2]]

    # Core's ground bus up to metal4 and down to the edge
    variable bottom
    lappend shapes [list via3 -13.3 -29.3 13.3 -25.8]
    lappend shapes [list metal4 -13.4 $bottom 13.4 -25.7]
    return $shapes
}

# Return the access pads of the core's and the followers' control and bias nets, each {net shapes}
proc ipplan::controlPads {} {
    set pads {}

    # Core's itail strap, both ends of its hl bar and its lp shunt ring
    dict set pads itail [stack metal1 metal4 10.7 25.55 11.7 26.1]
    dict set pads hl [concat [stack metal2 metal4 16.5 27.12 17.8 27.48] [stack metal2 metal4 -17.8 27.12 -16.5 27.48]]
    dict set pads lp [concat [list [list metal1 -0.7 63.66 0.7 64.5]] [stack metal1 metal4 -0.6 63.95 0.6 64.35]]

    # Followers' mirror gate strap and hl bar
    dict set pads ifol [stack metal1 metal4 {*}[place xfol 1.59 20.37 1.91 20.69]]
    dict lappend pads hl {*}[stack metal2 metal4 {*}[place xfol -1.91 21.54 -1.59 21.86]]
    return $pads
}

# Return the core's substrate-isolation box and the holes left for its deep n-wells
# The marker shares Magic's plane with the deep n-well, so it stops at each well's edge.
proc ipplan::isolation {} {
    return [list {-28.21 -32.21 28.21 133.71} {{-18.655 111.05 -3.345 130.65} {3.345 111.05 18.655 130.65}}]
}

# Return the macro-level straps of the bias nets, each {net shapes}
proc ipplan::biasStraps {} {
    variable left
    variable right
    variable bottom
    set straps {}

    # Tail mirror gate straight across to the bias
    dict set straps itail [concat \
        [list [list metal4 10.6 25.45 77.2 26.2]] \
        [land xbias 46.4 52.9 47.4 55.0]]

    # Follower mirror gate down through the followers' p half, over the bias's pad column
    lassign [place xfol 1.49 20.27 2.01 20.79] x0 y0 x1 y1
    dict set straps ifol [concat \
        [list [list metal4 $x0 39.5 $x1 $y1] \
              [list metal4 77.7 39.5 $x1 40.0] \
              [list metal4 77.7 21.3 78.15 40.0]] \
        [land xbias 45.35 49.5 47.2 51.5]]

    # Divider feeds and the input network's ground, down the core's left side and across its sinks
    # Each run keeps its pad's order, so no run crosses another.
    foreach net {rfb vss lob} pad {{-4.82 -2.715} {-1.05 1.05} {2.715 4.82}} run {149.6 146.4 143.2} \
        column {-41.6 -38.4 -35.2} across {14.1 20.2 28.8} {
        lassign [place xinput [lindex $pad 0] -57.0 [lindex $pad 1] -54.5] x0 y0 x1 y1
        set shapes [list \
            [list metal4 $x0 $run $x1 $y1] [list via3 {*}[grow [list $x0 $y0 $x1 $y1] -0.1]] \
            [list via4 [expr {$x0 + 0.1}] [expr {$run + 0.2}] [expr {$x1 - 0.1}] [expr {$run + 1.4}]] \
            [list metal5 $column $run [expr {$x1 + 0.1}] [expr {$run + 1.6}]] \
            [list metal5 $column $across [expr {$column + 1.6}] [expr {$run + 1.6}]]]
        if {$net eq "vss"} {
            lappend shapes [list metal5 $column $across 127.4 [expr {$across + 1.6}]]
        } else {
            lappend shapes [list metal5 $column $across 74.4 [expr {$across + 1.6}]]
            lappend shapes [list via4 73.0 [expr {$across + 0.2}] 74.2 [expr {$across + 1.4}]]
            lappend shapes [list metal4 72.9 [expr {$across + 0.1}] 77.2 [expr {$across + 1.5}]]
        }
        dict set straps $net $shapes
    }
    dict lappend straps rfb {*}[land xbias 45.3 42.0 47.4 44.2]
    dict lappend straps lob {*}[land xbias 46.4 56.665 47.4 58.865]

    # Supply down through the followers' p half onto the bias's top strap
    dict set straps vdd [list \
        [list via4 108.1 115.0 109.9 118.2] \
        [list metal4 108.0 34.7 110.0 118.3] \
        [list via3 108.1 34.8 109.9 37.6]]

    # Followers' ground down the right side onto the bias's bottom strap, and on metal 5 to the edge
    lassign [place xfol -9.4 -23.9 9.4 -21.1] x0 y0 x1 y1
    dict set straps vss_bias [list \
        [list metal4 $x0 94.2 $x1 $y0] \
        [list via4 [expr {$x0 + 0.1}] 94.4 [expr {$x1 - 0.1}] 95.6] \
        [list metal5 124.2 -28.0 127.4 95.72] \
        [list metal5 118.7 $bottom 127.4 -25.0] \
        [list via4 119.0 -27.8 123.3 -25.2] \
        [list metal4 118.9 $bottom 123.4 -25.1] \
        [list via3 119.0 -28.075 123.3 -25.2]]

    # hl from the followers' bar down and over to the core's bar, and from the core to the left edge
    lassign [place xfol -2.01 21.44 -1.49 21.96] x0 y0 x1 y1
    dict set straps hl [list \
        [list metal4 $x0 91.5 $x1 $y1] \
        [list metal4 29.4 91.5 $x1 92.1] \
        [list metal4 29.4 27.0 30.0 92.1] \
        [list metal4 17.8 27.0 30.0 27.6] \
        [list metal4 $left 27.0 -16.4 27.6]]

    # lp from the core's shunt to the left edge
    dict set straps lp [list [list metal4 $left 63.85 0.7 64.45]]

    # Reference and power-down pads to the right edge
    foreach net {iref pd} pad {{21.5 23.7} {25.9 28.1}} {
        set shapes [land xbias 0.0 [lindex $pad 0] 2.2 [lindex $pad 1]]
        lassign [lindex $shapes 0] - x0 y0 x1 y1
        lappend shapes [list metal4 $x0 $y0 $right $y1]
        dict set straps $net $shapes
    }
    return $straps
}

# Return the macro's pins in the schematic's order, each {name layer x0 y0 x1 y1}
# Each is a strip of its strap at the macro's edge.
proc ipplan::pins {} {
    variable centre
    variable left
    variable right
    variable bottom
    set pins {}

    # Take the RF and LO pins from the input network's own top pads, wherever its units put them
    set pads [dict create]
    foreach port [inputplan::ports $inputplan::rfUnit $inputplan::loUnit] {
        dict set pads [lindex $port 0] [lrange $port 2 end]
    }
    foreach name {rf_p rf_n lo_p lo_n} {
        lassign [place xinput {*}[dict get $pads $name]] x0 y0 x1 y1
        lappend pins [list $name metal4 $x0 [expr {$y1 - 1.0}] $x1 $y1]
    }
    set edge [expr {$right - 1.0}]
    lappend pins [list out_p metal5 $edge [expr {$centre - 18.5}] $right [expr {$centre - 16.5}]]
    lappend pins [list out_n metal5 $edge [expr {$centre + 16.5}] $right [expr {$centre + 18.5}]]
    lappend pins [list if_p metal3 $edge [expr {$centre - 11.455}] $right [expr {$centre - 10.455}]]
    lappend pins [list if_n metal3 $edge [expr {$centre + 10.455}] $right [expr {$centre + 11.455}]]
    lassign [place xbias 0.0 21.5 2.2 23.7] - y0 - y1
    lappend pins [list iref metal4 $edge $y0 $right $y1]
    lappend pins [list hl metal4 $left 27.0 [expr {$left + 1.0}] 27.6]
    lappend pins [list lp metal4 $left 63.85 [expr {$left + 1.0}] 64.45]
    lassign [place xbias 0.0 25.9 2.2 28.1] - y0 - y1
    lappend pins [list pd metal4 $edge $y0 $right $y1]
    lappend pins [list vdd metal5 $edge [expr {$centre - 2.0}] $right [expr {$centre + 2.0}]]
    lappend pins [list vss metal5 118.9 $bottom 123.4 [expr {$bottom + 1.0}]]
    lappend pins [list vss_core metal4 -13.4 $bottom 13.4 [expr {$bottom + 1.0}]]
    return $pins
}

# Return the probe and net labels, each {name layer x y}, of the channel and of the macro
proc ipplan::channelLabels {} {
    return {{rfg_p metal4 -20.0 106.2} {rfg_n metal4 -20.0 109.6} {log_p metal4 -7.0 132.8} {log_n metal4 7.0 132.8}}
}

proc ipplan::macroLabels {} {
    return {{itail metal4 50.0 25.825} {ifol metal4 82.78 60.0} {rfb metal5 0.0 14.9} {lob metal5 0.0 29.6}}
}
