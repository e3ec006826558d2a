# doc/plot_spectrum.tcl, two-tone IF spectrum
# Draws doc/two_tone_spectrum.png from doc/data/two_tone.txt, the IF output of
# the iip3 bench at tt in high-linearity mode with the core extracted.

source [file join [file dirname [file normalize [info script]]] plot.tcl]
cd $plot::root

# IF bins of the wanted tones and the third-order products, in GHz
set wanted {1.875 1.900}
set products {1.850 1.925}
set bottom -110

if {[catch {
    set options [plot::options $argv {data doc/data/two_tone.txt out doc/two_tone_spectrum.png}]
    set rows [plot::readTable [dict get $options data] {number number}]

    # sort the bins into the three series
    set series [dict create wanted {} products {} other {}]
    foreach row $rows {
        lassign $row frequency level
        if {$level < $bottom} {
            error "[dict get $options data]: $level dBV at $frequency GHz lies below the $bottom dBV axis"
        }
        set name other
        foreach {group list} [list wanted $wanted products $products] {
            foreach tone $list {
                if {abs($frequency - $tone) < 1e-6} {
                    set name $group
                }
            }
        }
        dict lappend series $name $row
    }
    foreach {name count} {wanted 2 products 2} {
        if {[llength [dict get $series $name]] != $count} {
            error "[dict get $options data]: [llength [dict get $series $name]] $name bins, expected $count"
        }
    }

    # label the LO and the upper sidebands just above their bins
    set labels ""
    foreach {text frequencies} {"LO" {1.950} "LO + RF" {2.000 2.025}} {
        set levels {}
        foreach row $rows {
            lassign $row frequency level
            foreach tone $frequencies {
                if {abs($frequency - $tone) < 1e-6} {
                    lappend levels $level
                }
            }
        }
        if {[llength $levels]} {
            set middle [expr {[tcl::mathop::+ {*}$frequencies] / [llength $frequencies]}]
            append labels [format "set label \"%s\" at %.4f, %.1f center\n" \
                $text $middle [expr {[tcl::mathfunc::max {*}$levels] + 6}]]
        }
    }

    # draw each bin as a stem from the bottom of the axis
    # gnuplot's impulses start at y = 0, which is the top of a dBV axis, so the
    # stems are drawn as headless vectors instead.
    set body ""
    dict for {name list} $series {
        append body [plot::block $name $list]
    }
    append body [string map [list @bottom@ $bottom] {
set xlabel "IF frequency (GHz)"
set ylabel "Differential IF output (dBV, peak)"
set xrange [1.6875:2.1125]
set yrange [@bottom@:0]
set xtics 0.05 format "%.2f"
set mxtics 2
set ytics 10
set grid xtics ytics lc rgb "#dddddd"
set key top left Left reverse box opaque samplen 1
stem(y) = y - @bottom@
plot $wanted using 1:(@bottom@):(0):(stem($2)) with vectors nohead lw 2 lc rgb "#1f5fbf" notitle, \
     $wanted using 1:2 with points pt 7 ps 1.1 lc rgb "#1f5fbf" title "Wanted IF (1.875, 1.900 GHz)", \
     $products using 1:(@bottom@):(0):(stem($2)) with vectors nohead lw 2 lc rgb "#d03020" notitle, \
     $products using 1:2 with points pt 5 ps 1.1 lc rgb "#d03020" title "Third order (1.850, 1.925 GHz)", \
     $other using 1:(@bottom@):(0):(stem($2)) with vectors nohead lw 2 lc rgb "#909090" notitle, \
     $other using 1:2 with points pt 7 ps 0.8 lc rgb "#909090" title "Other bins"
}]
    plot::gnuplot [dict get $options out] $labels$body
} message]} {
    plot::fail $message
}
