# doc/plot_layout.tcl, drawn macro
# Draws doc/layout.png from the GDS files that make build writes, side by side.

source [file join [file dirname [file normalize [info script]]] plot.tcl]
cd $plot::root

# GDS layer, datatype, name and colour, drawn bottom first
set layers {
    64 18 dnwell "#c8c8a0"
    64 20 nwell  "#9ccc9c"
    65 20 diff   "#3c9c3c"
    65 44 tap    "#2c6c2c"
    66 20 poly   "#d03030"
    67 20 li1    "#9060c0"
    68 20 met1   "#3070e0"
    69 20 met2   "#e0a020"
    70 20 met3   "#20b0b0"
    89 44 capm   "#b06030"
    71 20 met4   "#808080"
    72 20 met5   "#c060a0"
}

namespace eval gds {}

# Half width of an outline edge, in database units of 1 nm
set edge 60

# Return the 8-byte GDS real at offset
proc gds::real {data offset} {
    binary scan $data @${offset}cucu7 head bytes
    set mantissa 0
    foreach byte $bytes {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / 2.0 ** 56 * 16.0 ** (($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

# Read a GDS library into its micron size per unit and its structures
# Each structure holds its boundaries as {layer datatype points} and its
# references as {name transform}, a transform being {a b c d e f} for
# x' = a x + b y + e and y' = c x + d y + f.
proc gds::read {path} {
    if {![file isfile $path]} {
        error "$path: missing file, run make build first"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set cells {}
    set unit ""
    set element ""
    set size [string length $data]
    set position 0
    while {$position < $size} {
        if {![binary scan $data @${position}SuH4 length tag] || $length < 4} {
            error "$path: broken record at byte $position"
        }
        set body [expr {$position + 4}]
        set count [expr {$length - 4}]
        switch -- $tag {
            0305 {
                set unit [expr {[real $data [expr {$body + 8}]] * 1e6}]
            }
            0606 {
                set cell [string trimright [string range $data $body [expr {$body + $count - 1}]] \0]
                dict set cells $cell {boundaries {} references {}}
            }
            0800 {
                set element [dict create kind boundary]
            }
            0a00 - 0b00 {
                set element [dict create kind [expr {$tag eq "0a00" ? "sref" : "aref"}] \
                    flags 0 magnification 1.0 angle 0.0]
            }
            0900 - 2d00 - 1500 {
                error "$path: structure $cell holds a path, box or node, which this reader does not draw"
            }
            0c00 {
                set element [dict create kind text]
            }
            0d02 {
                binary scan $data @${body}S layer
                dict set element layer $layer
            }
            0e02 {
                binary scan $data @${body}S datatype
                dict set element datatype $datatype
            }
            1003 {
                binary scan $data @${body}I[expr {$count / 4}] points
                dict set element points $points
            }
            1206 {
                dict set element name [string trimright [string range $data $body [expr {$body + $count - 1}]] \0]
            }
            1302 {
                binary scan $data @${body}SS columns rows
                dict set element array [list $columns $rows]
            }
            1a01 {
                binary scan $data @${body}Su flags
                dict set element flags $flags
            }
            1b05 {
                dict set element magnification [real $data $body]
            }
            1c05 {
                dict set element angle [real $data $body]
            }
            1100 {
                store cells $cell $element
                set element ""
            }
        }
        incr position $length
        if {$tag eq "0400"} {
            break
        }
    }
    if {$unit eq "" || [dict size $cells] == 0} {
        error "$path: no units or no structures, so not a GDS library"
    }
    return [list $unit $cells]
}

# Add one finished element to its structure
proc gds::store {cellsName cell element} {
    upvar 1 $cellsName cells
    set kind [dict get $element kind]
    if {$kind eq "boundary"} {
        dict with cells $cell {
            lappend boundaries [list [dict get $element layer] [dict get $element datatype] \
                [dict get $element points]]
        }
        return
    }
    if {$kind ni {sref aref}} {
        return
    }

    # build the placement from reflection, magnification and angle
    dict with element {}
    set radians [expr {$angle * acos(-1.0) / 180.0}]
    set flip [expr {$flags & 0x8000 ? -1.0 : 1.0}]
    set a [expr {$magnification * cos($radians)}]
    set b [expr {-$magnification * sin($radians) * $flip}]
    set c [expr {$magnification * sin($radians)}]
    set d [expr {$magnification * cos($radians) * $flip}]
    lassign $points x y
    set offsets [list [list $x $y]]
    if {$kind eq "aref"} {
        lassign $array columns rows
        lassign $points x y xc yc xr yr
        set offsets {}
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lappend offsets [list \
                    [expr {$x + $column * ($xc - $x) / double($columns) + $row * ($xr - $x) / double($rows)}] \
                    [expr {$y + $column * ($yc - $y) / double($columns) + $row * ($yr - $y) / double($rows)}]]
            }
        }
    }
    foreach offset $offsets {
        dict with cells $cell {
            lappend references [list $name [list $a $b $c $d {*}$offset]]
        }
    }
}

# Collect the rectangles of the wanted layers in one structure and below it
proc gds::flatten {cells cell transform wanted shapesName} {
    upvar 1 $shapesName shapes
    if {![dict exists $cells $cell]} {
        error "structure $cell is referenced but not defined"
    }
    lassign $transform a b c d e f
    foreach boundary [dict get $cells $cell boundaries] {
        lassign $boundary layer datatype points
        set key $layer/$datatype
        if {$key ni $wanted} {
            continue
        }
        # Round to whole database units, because a mirrored placement leaves sin(180) in the
        # transform and would split one edge of a rectangle into two coordinates.
        set xs {}
        set ys {}
        foreach {x y} $points {
            lappend xs [expr {round($a * $x + $b * $y + $e)}]
            lappend ys [expr {round($c * $x + $d * $y + $f)}]
        }

        # draw a rectangle whole, and any other boundary as its outline
        # A slanted edge is drawn as its bounding box, which is small at this scale.
        if {[llength $xs] == 5 && [llength [lsort -unique -real $xs]] == 2
                && [llength [lsort -unique -real $ys]] == 2} {
            lappend shapes($key) [list \
                [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            continue
        }
        foreach x0 [lrange $xs 0 end-1] y0 [lrange $ys 0 end-1] x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
            lappend shapes($key) [list \
                [expr {min($x0, $x1) - $::edge}] [expr {min($y0, $y1) - $::edge}] \
                [expr {max($x0, $x1) + $::edge}] [expr {max($y0, $y1) + $::edge}]]
        }
    }
    foreach reference [dict get $cells $cell references] {
        lassign $reference child placement
        lassign $placement pa pb pc pd pe pf
        flatten $cells $child [list \
            [expr {$a * $pa + $b * $pc}] [expr {$a * $pb + $b * $pd}] \
            [expr {$c * $pa + $d * $pc}] [expr {$c * $pb + $d * $pd}] \
            [expr {$a * $pe + $b * $pf + $e}] [expr {$c * $pe + $d * $pf + $f}]] \
            $wanted shapes
    }
}

# Return the one structure that no other references
proc gds::top {cells} {
    set children {}
    dict for {cell content} $cells {
        foreach reference [dict get $content references] {
            lappend children [lindex $reference 0]
        }
    }
    set tops [lmap cell [dict keys $cells] {expr {$cell in $children ? [continue] : $cell}}]
    if {[llength $tops] != 1} {
        error "expected one top structure, found [llength $tops] ([join $tops {, }])"
    }
    return [lindex $tops 0]
}

if {[catch {
    set options [plot::options $argv {gds {build/gds/upmix_ip.gds} out doc/layout.png}]
    set wanted {}
    foreach {layer datatype name colour} $layers {
        lappend wanted $layer/$datatype
    }

    # place each block's lower left corner 10 um right of the block before
    array set shapes {}
    set offset 0.0
    set height 0.0
    set labels {}
    foreach path [dict get $options gds] {
        lassign [gds::read $path] unit cells
        set cell [gds::top $cells]
        array unset own
        array set own {}
        gds::flatten $cells $cell {1 0 0 1 0 0} $wanted own
        set count [tcl::mathop::+ {*}[lmap {key list} [array get own] {llength $list}]]
        puts "read $path: structure $cell and [dict size $cells] structures in all,\
            $count rectangles on the drawn layers"
        set boxes [concat {*}[lmap {key list} [array get own] {set list}]]
        set left [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
        set bottom [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
        set right [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
        set top [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
        set blockWidth [expr {($right - $left) * $unit}]
        set blockHeight [expr {($top - $bottom) * $unit}]
        puts [format "%s drawn extent %.2f by %.2f um" $cell $blockWidth $blockHeight]
        foreach {key list} [array get own] {
            foreach box $list {
                lassign [lmap value $box origin [list $left $bottom $left $bottom] {
                    expr {($value - $origin) * $unit}
                }] x0 y0 x1 y1
                lappend shapes($key) [list [expr {$x0 + $offset}] $y0 [expr {$x1 + $offset}] $y1]
            }
        }
        lappend labels [list $cell [expr {$offset + $blockWidth / 2}] [expr {$blockHeight + 3}]]
        set height [expr {max($height, $blockHeight)}]
        set offset [expr {$offset + $blockWidth + 10.0}]
    }
    set width [expr {$offset - 10.0}]
    set unit 1.0
    set left 0.0
    set bottom 0.0

    # give every drawn layer a block of x, y, left, right, bottom, top in um
    set body ""
    set curves {}
    foreach {layer datatype name colour} $layers {
        if {![info exists shapes($layer/$datatype)]} {
            error "$path: nothing drawn on $name ($layer/$datatype)"
        }
        set rows {}
        foreach box $shapes($layer/$datatype) {
            lassign [lmap value $box origin [list $left $bottom $left $bottom] {
                expr {($value - $origin) * $unit}
            }] x0 y0 x1 y1
            lappend rows [format "%.3f %.3f %.3f %.3f %.3f %.3f" \
                [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] $x0 $x1 $y0 $y1]
        }
        append body [plot::block $name $rows]
        set fill [expr {$name in {li1 met1 met2 met3 met4 met5} ? "transparent solid 0.3" : "solid 1.0"}]
        lappend curves [format {$%s with boxxyerror fs %s border lw 0.5 lc rgb "%s" title "%s"} \
            $name $fill $colour $name]
    }

    append body [format "set xrange \[-2:%.2f\]\nset yrange \[-2:%.2f\]\n" \
        [expr {$width + 2}] [expr {$height + 8}]]
    foreach label $labels {
        lassign $label name x y
        append body [format "set label \"%s\" at %.2f,%.2f center\n" $name $x $y]
    }
    append body {
set size ratio -1
set xlabel "x (um)"
set ylabel "y (um)"
set xtics 20
set ytics 20
set key outside right top Left reverse samplen 1.5
}
    append body "plot [join $curves ", \\\n     "]\n"
    plot::gnuplot [dict get $options out] $body 700 900
} message]} {
    plot::fail $message
}
