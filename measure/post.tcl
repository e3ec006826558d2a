# Upmix bench measurements

lappend auto_path [file dirname [file normalize [info script]]]
package require upmix::measure

namespace eval bench {
    variable directory ""
    variable notes {}

    # options and their defaults
    variable defaults {
        convert   {rf 50e6 lo 1.95e9 period 20e-9}
        iip3      {f1 50e6 f2 75e6 lo 1.95e9 period 40e-9 rsource 100}
        leak      {rf 50e6 lo 1.95e9 period 20e-9}
        flatness  {period 20e-9 rf {50e6 450e6 850e6} lo {1.95e9 2.35e9 2.75e9}}
        response  {period 20e-9
            rf {50e6 150e6 250e6 350e6 450e6 550e6 650e6 750e6 850e6}
            lo {1.95e9 2.05e9 2.15e9 2.25e9 2.35e9 2.45e9 2.55e9 2.65e9 2.75e9}}
        states    {rf 50e6 lo 1.95e9 period 20e-9 f1 50e6 f2 75e6 iip3_period 40e-9 rsource 100}
        stability {gap 25e-9 kicks {}}
        noise     {rf 50e6 lo 1.95e9 period 20e-9 rsource 100}
        wake      {rf 50e6 lo 1.95e9 period 20e-9 edge 10e-9 hop 2.5e-9 band 0.1}
    }
    variable lists {flatness {rf lo} response {rf lo} stability kicks}
}

proc bench::record {name} {
    variable directory
    set record [upmix::readRecord [file join $directory $name]]
    puts "read $name: [dict get $record count] samples"
    return $record
}

proc bench::note {text} {
    variable notes
    lappend notes $text
}

# Return IF minus RF level of one convert record, both differential
proc bench::gain {name rf lo period} {
    set record [record $name]
    set input [upmix::signal $record v(rf_p) v(rf_n)]
    set output [upmix::signal $record v(if_p) v(if_n)]
    set frequency [expr {abs($lo - $rf)}]
    return [expr {[upmix::level $record $output $period $frequency]
        - [upmix::level $record $input $period $rf]}]
}

# Return IF minus RF level over the period that starts at a given time
proc bench::gainFrom {record input output from rf lo period} {
    set step [dict get $record step]
    set file [dict get $record file]
    set rfSlice [upmix::slice $record $input $from [expr {$from + $period}]]
    set ifSlice [upmix::slice $record $output $from [expr {$from + $period}]]
    set part [dict create file "$file at $from s" start $from step $step \
        count [llength $rfSlice]]
    set frequency [expr {abs($lo - $rf)}]
    set input [upmix::level $part $rfSlice $period $rf]
    # An IF that has not started yet is an infinitely low gain, not a fault of the record.
    set output [upmix::magnitude [upmix::amplitude $part $ifSlice $period $frequency]]
    if {!($output > 0)} {
        return -Inf
    }
    return [expr {[upmix::db $output] - $input}]
}

# Return the time from the pd edge to the end of the first period-long window after which every
# window's gain lies within the band of the last window's. The settled stretch must span at least
# one period, or the record is too short to tell.
proc bench::wakeTime {name rf lo period edge hop band} {
    if {!($hop > 0) || !($band > 0)} {
        error "hop and band must be positive, got $hop and $band"
    }
    set record [record $name]
    set input [upmix::signal $record v(rf_p) v(rf_n)]
    set output [upmix::signal $record v(if_p) v(if_n)]
    dict with record {}
    set stop [expr {$start + ($count - 1) * $step}]
    set windows [expr {int(floor(($stop - $period - $edge) / $hop + 1e-6))}]
    if {$windows < 1} {
        error "$file: no whole period after the edge at [format %.4g [expr {$edge * 1e9}]] ns"
    }
    set gains {}
    for {set k 0} {$k <= $windows} {incr k} {
        lappend gains [gainFrom $record $input $output [expr {$edge + $k * $hop}] $rf $lo $period]
    }
    set final [lindex $gains end]
    set settled $windows
    for {set k $windows} {$k >= 0} {incr k -1} {
        if {abs([lindex $gains $k] - $final) > $band} {
            break
        }
        set settled $k
    }
    if {($windows - $settled) * $hop < $period} {
        error "$file: gain not settled within $band dB for a whole period before the record ends"
    }
    return [list [expr {$settled * $hop + $period}] $final]
}

proc bench::wake {options} {
    dict with options {}
    foreach mode {hl lp} {
        lassign [wakeTime wake_$mode.dat $rf $lo $period $edge $hop $band] time($mode) gain($mode)
    }
    return [list wake_hl_ns [expr {$time(hl) * 1e9}] wake_lp_ns [expr {$time(lp) * 1e9}] \
        wake_ns [expr {max($time(hl), $time(lp)) * 1e9}] \
        wake_gain_hl_db $gain(hl) wake_gain_lp_db $gain(lp)]
}

proc bench::convert {options} {
    dict with options {}
    foreach mode {hl lp} {
        set gain($mode) [gain convert_$mode.dat $rf $lo $period]
    }
    return [list gain_hl_db $gain(hl) gain_lp_db $gain(lp) \
        gain_db [expr {min($gain(hl), $gain(lp))}]]
}

# Return the IIP3 of both sides, the worse one and its margin over the floor
proc bench::intercept {mode f1 f2 lo period rsource} {
    if {$f1 == $f2} {
        error "tones must differ, both at $f1 Hz"
    }
    if {!($rsource > 0)} {
        error "source resistance must be positive, got $rsource"
    }
    set tones(low) [expr {min($f1, $f2)}]
    set tones(high) [expr {max($f1, $f2)}]
    set products(low) [expr {2 * $tones(low) - $tones(high)}]
    set products(high) [expr {2 * $tones(high) - $tones(low)}]
    # dBV of a peak open-circuit voltage minus this is available power in dBm
    set offset [expr {10 * log10(8 * $rsource * 1e-3)}]

    # measure both sides of the two-tone record
    set record [record iip3_$mode.dat]
    set source [upmix::signal $record v(src_p) v(src_n)]
    set output [upmix::signal $record v(if_p) v(if_n)]
    foreach side {low high} {
        set input [expr {[upmix::level $record $source $period $tones($side)] - $offset}]
        set fundamental [upmix::level $record $output $period [expr {abs($lo - $tones($side))}]]
        set im3($side) [upmix::level $record $output $period [expr {abs($lo - $products($side))}]]
        set intercept($side) [expr {$input + ($fundamental - $im3($side)) / 2.0}]
    }
    set worse [expr {$intercept(high) < $intercept(low) ? "high" : "low"}]

    # compare with the one-tone record at the same bins
    set record [record floor_$mode.dat]
    set output [upmix::signal $record v(if_p) v(if_n)]
    set floor [expr {max(
        [upmix::level $record $output $period [expr {abs($lo - $products(low))}]],
        [upmix::level $record $output $period [expr {abs($lo - $products(high))}]])}]

    return [dict create low $intercept(low) high $intercept(high) \
        worse $intercept($worse) floor [expr {$im3($worse) - $floor}]]
}

proc bench::iip3 {options} {
    dict with options {}
    set figures {}
    foreach mode {hl lp} {
        set result [intercept $mode $f1 $f2 $lo $period $rsource]
        lappend figures \
            iip3_${mode}_low_dbm [dict get $result low] \
            iip3_${mode}_high_dbm [dict get $result high] \
            iip3_${mode}_dbm [dict get $result worse] \
            floor_${mode}_db [dict get $result floor]
    }
    return $figures
}

# Gain and IIP3 with both mode pins high, then both low
proc bench::states {options} {
    dict with options {}
    set gains {}
    set intercepts {}
    set floors {}
    foreach state {both_high both_low} {
        lappend gains gain_${state}_db [gain convert_$state.dat $rf $lo $period]
        set result [intercept $state $f1 $f2 $lo $iip3_period $rsource]
        lappend intercepts iip3_${state}_dbm [dict get $result worse]
        lappend floors floor_${state}_db [dict get $result floor]
    }
    return [concat $gains $intercepts $floors]
}

proc bench::leak {options} {
    dict with options {}
    set record [record leak.dat]
    set output [upmix::signal $record v(if_p) v(if_n)]
    set wanted [upmix::level $record $output $period [expr {abs($lo - $rf)}]]
    set carrier [upmix::level $record $output $period $lo]
    return [list lo_leak_db [expr {$wanted - $carrier}]]
}

# Return the RF points as whole MHz, RF and LO, checking the lists
proc bench::points {rf lo least} {
    if {[llength $rf] < $least || [llength $rf] != [llength $lo]} {
        error "--rf and --lo need the same number of frequencies, at least $least"
    }
    set points {}
    foreach frequency $rf oscillator $lo {
        set megahertz [expr {$frequency / 1e6}]
        if {abs($megahertz - round($megahertz)) > 1e-6 * $megahertz} {
            error "RF frequency $frequency Hz is not a whole MHz, so it cannot name a figure"
        }
        lappend points [expr {round($megahertz)}] $frequency $oscillator
    }
    return $points
}

proc bench::flatness {options} {
    dict with options {}
    set figures {}
    set gains {}
    set index 0
    foreach {megahertz frequency oscillator} [points $rf $lo 2] {
        set gain [gain flat_[incr index].dat $frequency $oscillator $period]
        lappend figures [format gain_rf%03d_db $megahertz] $gain
        lappend gains $gain
    }
    lappend figures flatness_db \
        [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
    return $figures
}

# Gain at every RF point, high-linearity then low-power
proc bench::response {options} {
    dict with options {}
    set figures {}
    set points [points $rf $lo 1]
    foreach mode {hl lp} {
        foreach {megahertz frequency oscillator} $points {
            set name [format %s_%03d $mode $megahertz]
            lappend figures gain_${name}_db [gain response_$name.dat $frequency $oscillator $period]
        }
    }
    return $figures
}

# Return the mean over the 2 ns up to kick plus gap
proc bench::settled {record values kick gap} {
    set window [upmix::slice $record $values [expr {$kick + $gap - 2e-9}] [expr {$kick + $gap}]]
    return [expr {[tcl::mathop::+ {*}$window] / [llength $window]}]
}

# Return the peak deviation from level over [time, time + 1 ns]
proc bench::envelope {record values level time} {
    set window [upmix::slice $record $values $time [expr {$time + 1e-9}]]
    return [tcl::mathfunc::max {*}[lmap value $window {expr {abs($value - $level)}}]]
}

# Return the 5 to 20 ns decay after one kick and how it was found
proc bench::decay {record values kick gap} {
    set file [dict get $record file]
    set level [settled $record $values $kick $gap]
    set early [envelope $record $values $level [expr {$kick + 5e-9}]]
    set late [envelope $record $values $level [expr {$kick + 20e-9}]]
    if {$early >= 1e-6} {
        if {!($late > 0)} {
            error "$file: no deviation left 20 ns after the kick at $kick s"
        }
        return [list [upmix::db [expr {$late / $early}]] "read directly"]
    }

    # sample the envelope every 0.1 ns up to 5 ns after the kick
    set times {}
    set levels {}
    for {set step 0} {$step <= 50} {incr step} {
        set time [expr {$kick + $step * 1e-10}]
        lappend times $time
        lappend levels [envelope $record $values $level $time]
    }

    # keep the points from the peak to the first one below 1e-6 V
    # The 1 ns look-ahead holds the peak for up to 1 ns, so start the fit at
    # the last point of that hold.
    set peak [lindex [lsearch -all -exact -real $levels [tcl::mathfunc::max {*}$levels]] end]
    set stop -1
    for {set step $peak} {$step <= 50} {incr step} {
        if {[lindex $levels $step] < 1e-6} {
            set stop $step
            break
        }
    }
    if {$stop < 0} {
        error "$file: envelope stays above 1e-6 V up to 5 ns after the kick at $kick s"
    }
    set count [expr {$stop - $peak + 1}]
    if {$count < 5} {
        error "$file: $count envelope points from the peak to 1e-6 V after the kick at $kick s, 5 needed"
    }

    # fit a line to the envelope in dB from the peak on
    set x [lrange $times $peak $stop]
    set y {}
    foreach value [lrange $levels $peak $stop] {
        if {!($value > 0)} {
            error "$file: envelope reaches zero after the kick at $kick s"
        }
        lappend y [upmix::db $value]
    }
    set meanX [expr {[tcl::mathop::+ {*}$x] / $count}]
    set meanY [expr {[tcl::mathop::+ {*}$y] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach u $x v $y {
        set covariance [expr {$covariance + ($u - $meanX) * ($v - $meanY)}]
        set variance [expr {$variance + ($u - $meanX) ** 2}]
    }
    return [list [expr {15e-9 * $covariance / $variance}] "extrapolated from fit"]
}

proc bench::stability {options} {
    dict with options {}
    if {[llength $kicks] != 2} {
        error "--kicks needs two times, the differential kick then the common one"
    }
    if {!($gap > 2e-9)} {
        error "--gap must exceed the 2 ns settling window, got $gap"
    }
    lassign $kicks kick(diff) kick(common)

    set figures {}
    foreach mode {hl lp} {
        set record [record stability_$mode.dat]
        set positive [upmix::signal $record v(if_p)]
        set negative [upmix::signal $record v(if_n)]
        set signal(diff) [lmap p $positive n $negative {expr {$p - $n}}]
        set signal(common) [lmap p $positive n $negative {expr {($p + $n) / 2.0}}]
        foreach kind {diff common} {
            lassign [decay $record $signal($kind) $kick($kind) $gap] figure how
            lappend figures decay_${mode}_${kind}_db $figure
            note "decay_${mode}_$kind: $how"
        }
    }
    set worst [tcl::mathfunc::max {*}[dict values $figures]]
    return [linsert $figures end decay_db $worst]
}

# Return S_out in V^2/Hz from the density file, checking its frequency
proc bench::density {name frequency} {
    variable directory
    set file [file join $directory $name]

    # check the header and the single row
    set lines [lmap entry [upmix::readLines $file] {lindex $entry 1}]
    if {[lindex $lines 0] ne {frequency s_out}} {
        error "$file: wrong header, expected frequency and s_out"
    }
    if {[llength $lines] != 2} {
        error "$file: [expr {[llength $lines] - 1}] rows, expected one"
    }
    set row [lindex $lines 1]
    if {[llength $row] != 2} {
        error "$file: row has [llength $row] fields, header has 2"
    }
    foreach field $row {
        if {![regexp $upmix::number $field] || abs(double($field)) == Inf} {
            error "$file: non-numeric field \"$field\""
        }
    }
    lassign $row found value

    if {abs($found - $frequency) > 1e-6 * $frequency} {
        error [format "%s: density at %g Hz, expected the IF at %g Hz" $file $found $frequency]
    }
    if {!($value > 0)} {
        error "$file: density $value is not positive"
    }
    puts [format "read %s: S_out %.5g V^2/Hz at %g Hz" $name $value $found]
    return [expr {double($value)}]
}

# Return conversion gain and DSB noise figure against the source at 290 K
proc bench::noise {options} {
    dict with options {}
    if {!($rsource > 0)} {
        error "source resistance must be positive, got $rsource"
    }
    set frequency [expr {abs($lo - $rf)}]
    set density [density noise_density.dat $frequency]

    # measure the gain from the source EMF to the IF
    set record [record noise_gain.dat]
    set source [upmix::signal $record v(src_p) v(src_n)]
    set output [upmix::signal $record v(if_p) v(if_n)]
    set gain [expr {[upmix::level $record $output $period $frequency]
        - [upmix::level $record $source $period $rf]}]

    # The source noise reaches the IF from both sidebands.
    set reference [expr {2.0 * 4.0 * 1.380649e-23 * 290.0 * $rsource * 10.0 ** ($gain / 10.0)}]
    return [list conversion_db $gain nf_dsb_db [expr {10.0 * log10($density / $reference)}]]
}

proc bench::fail {message} {
    puts stderr "post.tcl: $message"
    exit 1
}

# Parse the command line
set usage "usage: tclsh measure/post.tcl [join [dict keys $bench::defaults] |] ?--option value ...? ?--dir DIR?"
if {[llength $argv] == 0} {
    bench::fail $usage
}
set name [lindex $argv 0]
if {![dict exists $bench::defaults $name]} {
    bench::fail "unknown bench \"$name\"\n$usage"
}
set options [dict get $bench::defaults $name]
set listed [expr {[dict exists $bench::lists $name] ? [dict get $bench::lists $name] : {}}]
if {[info exists env(SIGNOFF_DIR)]} {
    set bench::directory $env(SIGNOFF_DIR)
}
set arguments [lrange $argv 1 end]
if {[llength $arguments] % 2} {
    bench::fail "option [lindex $arguments end] needs a value"
}
foreach {option value} $arguments {
    set key [string range $option 2 end]
    if {$option eq "--dir"} {
        set bench::directory $value
        continue
    }
    if {![string match --* $option] || ![dict exists $options $key]} {
        bench::fail "unknown option $option for bench $name\n$usage"
    }
    if {$key ni $listed && [llength $value] != 1} {
        bench::fail "option $option takes one number, got \"$value\""
    }
    foreach number $value {
        if {![regexp $upmix::number $number]} {
            bench::fail "option $option takes numbers, got \"$value\""
        }
    }
    dict set options $key $value
}
if {$bench::directory eq ""} {
    bench::fail "no run folder, set SIGNOFF_DIR or pass --dir"
}

# Measure everything first so a failing file leaves no figure behind
if {[catch {bench::$name $options} figures]} {
    bench::fail $figures
}
foreach text $bench::notes {
    puts $text
}
foreach {figure value} $figures {
    puts [format "%s = %.5g" $figure $value]
}
