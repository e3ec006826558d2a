# doc/plot_gain.tcl, conversion gain against RF frequency
# Draws doc/gain_vs_frequency.png from doc/data/response.txt, the response
# runs at tt, ss_hot and ff_hot in both modes.

source [file join [file dirname [file normalize [info script]]] plot.tcl]
cd $plot::root

set corners {tt "#202020" ss_hot "#1f5fbf" ff_hot "#d03020"}
set modes {hl {1 "high-linearity"} lp {2 "low-power"}}

if {[catch {
    set options [plot::options $argv {data doc/data/response.txt out doc/gain_vs_frequency.png}]
    set data [dict get $options data]
    set rows [plot::readTable $data [list [dict keys $corners] [dict keys $modes] number number]]

    # give every corner and mode its own block
    set body ""
    set curves {}
    dict for {corner colour} $corners {
        dict for {mode style} $modes {
            set points [lsort -real -index 0 [plot::select $rows $corner $mode]]
            if {[llength $points] < 2} {
                error "$data: [llength $points] points for $corner $mode, at least 2 needed"
            }
            foreach point $points {
                lassign $point frequency
                if {$frequency < 50 || $frequency > 850} {
                    error "$data: $corner $mode point at $frequency MHz lies outside 50 to 850 MHz"
                }
            }
            append body [plot::block ${corner}_$mode $points]
            lassign $style dash name
            lappend curves [format {$%s_%s using 1:2 with linespoints dt %d lw 2 pt 7 ps 0.6 lc rgb "%s" title "%s, %s"} \
                $corner $mode $dash $colour $corner $name]
        }
    }

    # leave room above the curves for the key
    set gains [lmap row $rows {lindex $row 3}]
    set lowest [tcl::mathfunc::min {*}$gains]
    set highest [tcl::mathfunc::max {*}$gains]
    set bottom [expr {floor(2 * ($lowest - 0.25)) / 2}]
    set top [expr {ceil(2 * ($highest + 0.35 * ($highest - $bottom))) / 2}]

    append body "set yrange \[$bottom:$top\]" {
set xlabel "RF frequency (MHz)"
set ylabel "Conversion gain (dB)"
set xrange [0:900]
set xtics 100
set grid xtics ytics lc rgb "#dddddd"
set key inside top left vertical maxrows 2 Left reverse samplen 3 width -5 box opaque
}
    append body "plot [join $curves ", \\\n     "]\n"
    plot::gnuplot [dict get $options out] $body
} message]} {
    plot::fail $message
}
