# doc/plot_compression.tcl, gain compression
# Draws doc/compression.png from doc/data/compression.txt, the model's gain
# against RF level, with the transistor points of doc/data/compression_points.txt.

source [file join [file dirname [file normalize [info script]]] plot.tcl]
cd $plot::root

set corners {tt "#202020" ss_hot "#1f5fbf" ff_hot "#d03020"}
set modes {hl {1 7 "high-linearity"} lp {2 5 "low-power"}}

if {[catch {
    set options [plot::options $argv {
        data doc/data/compression.txt
        points doc/data/compression_points.txt
        out doc/compression.png
    }]
    set kinds [list [dict keys $corners] [dict keys $modes] number number]
    set curves [plot::readTable [dict get $options data] $kinds]
    set checks [plot::readTable [dict get $options points] $kinds]

    # give every curve and its transistor points a block each
    set body ""
    set drawnRows {}
    set lines {}
    set markers {}
    dict for {corner colour} $corners {
        dict for {mode style} $modes {
            lassign $style dash point name
            set model [lsort -real -index 0 [plot::select $curves $corner $mode]]
            set transistors [plot::select $checks $corner $mode]
            if {[llength $model] < 2} {
                error "[dict get $options data]: [llength $model] levels for $corner $mode, at least 2 needed"
            }
            if {[llength $transistors] == 0} {
                error "[dict get $options points]: no transistor point for $corner $mode"
            }

            # stop each model curve where its output level stops rising
            # Past saturation a cubic model's gain falls through a null and then
            # climbs again, which is an artifact of the polynomial.
            set drawn [lrange $model 0 0]
            foreach row [lrange $model 1 end] {
                lassign [lindex $drawn end] level gain
                if {[lindex $row 0] + [lindex $row 1] < $level + $gain} {
                    puts [format "%s %s: model curve ends at %+g dBm, where its output peaks" \
                        $corner $mode $level]
                    break
                }
                lappend drawn $row
            }
            set model $drawn
            lappend drawnRows {*}[lmap row $model {list $corner $mode {*}$row}]
            append body [plot::block model_${corner}_$mode $model]
            append body [plot::block transistors_${corner}_$mode $transistors]
            lappend lines [format {$model_%s_%s using 1:2 with lines dt %d lw 2 lc rgb "%s" title "%s, %s"} \
                $corner $mode $dash $colour $corner $name]
            lappend markers [format {$transistors_%s_%s using 1:2 with points pt %d ps 1.4 lc rgb "%s" notitle} \
                $corner $mode $point $colour]
        }
    }
    dict for {mode style} $modes {
        lassign $style dash point name
        lappend markers [format {NaN with points pt %d ps 1.4 lc rgb "#606060" title "transistors, %s"} $point $name]
    }

    # leave room above the curves for the key
    set gains [lmap row [concat $drawnRows $checks] {lindex $row 3}]
    set levels [lmap row [concat $drawnRows $checks] {lindex $row 2}]
    set lowest [tcl::mathfunc::min {*}$gains]
    set highest [tcl::mathfunc::max {*}$gains]
    set bottom [expr {floor($lowest - 0.5)}]
    set top [expr {ceil($bottom + ($highest - $bottom) / 0.72)}]
    set left [expr {5 * floor([tcl::mathfunc::min {*}$levels] / 5.0)}]
    set right [expr {5 * ceil([tcl::mathfunc::max {*}$levels] / 5.0 + 0.2)}]

    append body "set xrange \[$left:$right\]\nset yrange \[$bottom:$top\]" {
set xlabel "RF input level (dBm, available)"
set ylabel "Conversion gain (dB)"
set xtics 5
set grid xtics ytics lc rgb "#dddddd"
set key inside top left vertical maxrows 4 Left reverse samplen 3 width -5 box opaque
}
    append body "plot [join [concat $lines $markers] ", \\\n     "]\n"
    plot::gnuplot [dict get $options out] $body
} message]} {
    plot::fail $message
}
