# Input network layout tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout input_plan.tcl]

# Take the plan's capacitor units
set rfUnit $inputplan::rfUnit
set loUnit $inputplan::loUnit

# Magic orientations as {a b c d}, with x' = a x + b y and y' = c x + d y
set matrices {0 {1 0 0 1} h {-1 0 0 1} 90 {0 1 -1 0} 90h {0 -1 -1 0}}

proc sortShapes {shapes} {
    lsort [lmap shape $shapes {
        lmap value $shape {expr {[string is double $value] ? [format %.3f $value] : $value}}
    }]
}

# Return the bottom plate's x span of a column placed at x
proc plateSpan {x w} {
    set half [expr {$w / 2.0 + $inputplan::plateMargin}]
    list [expr {$x - $half}] [expr {$x + $half}]
}

puts "mirror halves"

test mirror-1 {n devices sit at the mirrored places of the p devices, with the same parameters} -body {
    set devices [inputplan::devices $rfUnit $loUnit]
    lmap p $devices n [mirror::devices $devices] {
        lassign $p pName pCell pX pY - pParameters
        lassign $n nName nCell nX nY - nParameters
        list $nName [expr {$nCell eq $pCell && $nParameters eq $pParameters}] \
            [expr {$nX == -$pX && $nY == $pY && $pX < 0}]
    }
} -result {{xcln 1 1} {xcrn 1 1} {xrln 1 1} {xrfn 1 1}}

test mirror-2 {n orientations are the p ones flipped left to right} -body {
    set devices [inputplan::devices $rfUnit $loUnit]
    lmap p $devices n [mirror::devices $devices] {
        lassign [dict get $matrices [lindex $p 4]] a b c d
        expr {[list [expr {-$a}] [expr {-$b}] $c $d] eq [dict get $matrices [lindex $n 4]]}
    }
} -result {1 1 1 1}

test mirror-3 {p straps stay left of the line, the spine is symmetric and the feed drops mirror each other} -body {
    set straps [inputplan::straps $rfUnit $loUnit]
    set spine [inputplan::spine]
    set drops [inputplan::feedDrops]
    set rfbMetal [lmap shape [dict get $drops rfb] {if {[lindex $shape 0] eq "metal3"} {set shape} continue}]
    set lobMetal [lmap shape [dict get $drops lob] {if {[lindex $shape 0] eq "metal3"} {set shape} continue}]
    list [lsort -unique [lmap shape $straps {expr {[lindex $shape 3] <= 0}}]] \
        [expr {[sortShapes $spine] eq [sortShapes [mirror::shapes $spine]]}] \
        [expr {[lindex $rfbMetal 0 1] == -[lindex $lobMetal 0 3] && [lindex $rfbMetal 0 3] == -[lindex $lobMetal 0 1]}]
} -result {1 1 1}

puts "ports"

test ports-1 {ports in the schematic's order, each p pad the mirror of its n pad} -body {
    set ports [inputplan::ports $rfUnit $loUnit]
    set pads [dict create]
    foreach port $ports {
        dict set pads [lindex $port 0] [lrange $port 1 end]
    }
    set mirrored [lmap pair {rf lo rfg log} {
        lassign [dict get $pads ${pair}_p] pLayer px0 py0 px1 py1
        lassign [dict get $pads ${pair}_n] nLayer nx0 ny0 nx1 ny1
        expr {$pLayer eq $nLayer && $nx0 == -$px1 && $nx1 == -$px0 && $ny0 == $py0 && $ny1 == $py1}
    }]
    list [lmap port $ports {lindex $port 0}] $mirrored
} -result {{rf_p rf_n lo_p lo_n rfb lob rfg_p rfg_n log_p log_n vss} {1 1 1 1}}

test ports-2 {pins on metal 4 pads of 3 um on the top edge, the rest on metal 3 pads of 2 um on the bottom} -body {
    set top [inputplan::top $rfUnit $loUnit]
    set bottom [inputplan::bottom]
    lmap port [inputplan::ports $rfUnit $loUnit] {
        lassign $port name layer x0 y0 x1 y1
        set size [expr {min($x1 - $x0, $y1 - $y0)}]
        if {$name in {rf_p rf_n lo_p lo_n}} {
            expr {$layer eq "metal4" && $size >= 3.0 && $y1 == $top}
        } else {
            expr {$layer eq "metal3" && $size >= 2.0 && $y0 == $bottom}
        }
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test ports-3 {the shared feeds and vss lie within 5 um of the centre line} -body {
    lmap port [inputplan::ports $rfUnit $loUnit] {
        lassign $port name layer x0 y0 x1 y1
        if {$name ni {rfb lob vss}} continue
        expr {max(abs($x0), abs($x1)) <= 5.0}
    }
} -result {1 1 1}

puts "columns"

test columns-1 {columns keep apart, the LO column clear of the line} -body {
    lassign [inputplan::columnCentres $rfUnit $loUnit] loX loY rfX rfY
    lassign [plateSpan $loX [lindex $loUnit 0]] loLeft loRight
    lassign [plateSpan $rfX [lindex $rfUnit 0]] rfLeft rfRight
    list [expr {$loRight < -1.0}] [expr {$loLeft - $rfRight >= 1.5}]
} -result {1 1}

# A unit of a tenth of the RF area, as a slip in the sizes would draw it
foreach {case unit} [list drawn $rfUnit narrow {2.25 30.0}] {
    test columns-$case {each gate drop meets its column's bottom plate and each top pad keeps off the strip side} -body {
        set straps [inputplan::straps $unit $loUnit]
        set drops [lmap shape $straps {if {[lindex $shape 0] eq "metal3"} {set shape} continue}]
        set pads [inputplan::topPads $unit $loUnit]
        lassign [inputplan::columnCentres $unit $loUnit] loX loY rfX rfY
        set result {}
        foreach drop [lreverse $drops] pad $pads x [list $loX $rfX] w [list [lindex $loUnit 0] [lindex $unit 0]] \
            strip {1 -1} {
            lassign [plateSpan $x $w] left right
            lassign $drop - x0 y0 x1 y1
            lappend result [expr {$x1 > $left + 0.5 && $x0 < $right - 0.5 && $y1 > [inputplan::capBottom] + 0.6}]
            lassign $pad - x0 y0 x1 y1
            set centre [expr {$x - $strip * $inputplan::capShift}]
            set edge [expr {$centre + $strip * ($w / 2.0 - $inputplan::topInset)}]
            lappend result [expr {abs($x1 - $x0 - 4.0) < 1e-9 && ($strip > 0 ? $x1 <= $edge : $x0 >= $edge)}]
        }
        set result
    } -result {1 1 1 1}
}

cleanupTests
