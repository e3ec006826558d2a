# Measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require upmix::measure
set post [file join $root measure post.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

# Keep synthetic records out of the tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    upmix-measure-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Write a record laid out like ngspice wrdata
proc writeRecord {path names start step count generator} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        set row [linsert [{*}$generator $time] 0 $time]
        puts $channel [join [lmap value $row {format "% .8e" $value}] " "]
    }
    close $channel
}

# Sum cosines given as amplitude, frequency and phase triples
proc tones {time terms} {
    set sum 0.0
    foreach {amplitude frequency phase} $terms {
        set sum [expr {$sum + $amplitude * cos(2.0 * $::pi * $frequency * $time + $phase)}]
    }
    return $sum
}

proc pair {common difference} {
    list [expr {$common + $difference / 2.0}] [expr {$common - $difference / 2.0}]
}

# Build convert rows with a start-up burst before the final period
proc convertRow {rf lo ratio settle time} {
    set offset [expr {$lo - $rf}]
    set input [tones $time [list 0.02 $rf 0.3]]
    set output [tones $time [list [expr {0.02 * $ratio}] $offset 1.1 1e-3 $lo 0.0]]
    if {$time < $settle} {
        set output [expr {$output + 0.2 * sin(2.0 * $::pi * $offset * $time)}]
    }
    concat [pair [expr {0.6 + [tones $time [list 0.01 $rf 0.0]]}] $input] \
        [pair [expr {0.9 + [tones $time [list 0.05 $offset 0.0 0.03 $lo 0.0]]}] $output]
}

proc writeConvert {path rf lo gain} {
    set ratio [expr {10.0 ** ($gain / 20.0)}]
    writeRecord $path {time v(rf_p) v(rf_n) v(if_p) v(if_n)} 40e-9 1e-11 2501 \
        [list convertRow $rf $lo $ratio [expr {45e-9 - 5e-12}]]
}

# Build two-tone rows through a cubic stage ahead of an ideal multiplier
proc cubicRow {low high level a3 lo settle time} {
    set source [tones $time [list $level $low 0.0 $level $high 0.7]]
    set input [expr {$source / 2.0}]
    set output [expr {($input + $a3 * $input ** 3) * cos(2.0 * $::pi * $lo * $time)}]
    if {$time < $settle} {
        set output [expr {$output + 0.1 * sin(2.0 * $::pi * ($lo - $low) * $time)}]
    }
    concat [pair [expr {0.5 + [tones $time [list 3e-3 $low 0.0]]}] $source] [pair 0.9 $output]
}

# Build one-tone rows with small residues at both IM3 bins
proc floorRow {low high level a3 lo residues time} {
    set source [tones $time [list $level $low 0.0]]
    set input [expr {$source / 2.0}]
    set output [expr {($input + $a3 * $input ** 3) * cos(2.0 * $::pi * $lo * $time)}]
    lassign $residues lower upper
    set output [expr {$output + [tones $time [list \
        $lower [expr {$lo - (2 * $low - $high)}] 0.0 \
        $upper [expr {$lo - (2 * $high - $low)}] 0.0]]}]
    concat [pair 0.5 $source] [pair 0.9 $output]
}

# Build two-tone rows with every IF tone set directly
proc directRow {low high source output lo time} {
    lassign $source sourceLow sourceHigh
    lassign $output fundamentalLow fundamentalHigh im3Low im3High
    set source [tones $time [list $sourceLow $low 0.0 $sourceHigh $high 0.4]]
    set output [tones $time [list \
        $fundamentalLow [expr {$lo - $low}] 0.2 \
        $fundamentalHigh [expr {$lo - $high}] 0.5 \
        $im3Low [expr {$lo - (2 * $low - $high)}] 0.9 \
        $im3High [expr {$lo - (2 * $high - $low)}] 1.3]]
    concat [pair 0.5 $source] [pair 0.9 $output]
}

set iip3Names {time v(src_p) v(src_n) v(if_p) v(if_n)}

# Build rows ringing after a differential kick and then a common one
proc kickRow {kicks differential common noise time} {
    lassign $kicks first second
    set ring [expr {2.0 * $::pi * 1.9e9}]
    set difference 0.0
    set level 0.9
    if {$time >= $first} {
        lassign $differential amplitude tau delay
        set age [expr {max(0.0, $time - $first - ($delay eq "" ? 0.0 : $delay))}]
        set difference [expr {0.05 + $amplitude * exp(-$age / $tau) * sin($ring * $age)}]
    }
    if {$time >= $second} {
        lassign $common amplitude tau
        set age [expr {$time - $second}]
        set level [expr {0.88 + $amplitude * exp(-$age / $tau) * sin($ring * $age)}]
    }
    # mimic the simulator floor on each node
    lmap value [pair $level $difference] {
        expr {$value + $noise * (rand() - 0.5)}
    }
}

proc writeKicks {path kicks stop differential common {noise 4e-9}} {
    expr {srand(7)}
    writeRecord $path {time v(if_p) v(if_n)} 0.0 1e-11 [expr {round($stop / 1e-11) + 1}] \
        [list kickRow $kicks $differential $common $noise]
}

# Run post.tcl and return exit status, stdout and stderr
proc post {directory args} {
    set errors [file join [temporaryDirectory] stderr.txt]
    set command [list [info nameofexecutable] $::post {*}$args --dir $directory 2> $errors]
    set channel [open |$command r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set channel [open $errors r]
    set error [read $channel]
    close $channel
    return [list $status $output $error]
}

# Return the figures of a successful run
proc figures {directory args} {
    lassign [post $directory {*}$args] status output error
    if {$status != 0} {
        error "post.tcl $args failed: $error"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Check a run fails cleanly and return the fault it names
proc refusal {directory args} {
    lassign [post $directory {*}$args] status output error
    if {$status != 1} {
        return "exit status $status"
    }
    if {[string first " = " $output] >= 0} {
        return "printed a figure: $output"
    }
    return [string trim $error]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc folder {name} {
    makeDirectory $name
    return [file join [temporaryDirectory] $name]
}

proc copyCase {name directory target} {
    file copy -force [file join $::cases $name] [file join $directory $target]
}

# Build an in-memory record with a given step
proc memoryRecord {step count columns} {
    dict create file memory names [concat time [dict keys $columns]] \
        columns $columns start 0.0 step $step count $count
}

proc sampled {step count expression} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        lappend values [expr $expression]
    }
    return $values
}

# Single-bin DFT
puts "dft"

test dft-1 {peak amplitude and phase of one tone} -body {
    set values [sampled 1e-11 2001 {0.3 * cos(2.0 * $::pi * 1.9e9 * $t + 0.4)}]
    set record [memoryRecord 1e-11 2001 [dict create v(a) $values]]
    lassign [upmix::amplitude $record $values 20e-9 1.9e9] real imaginary
    list [near $real [expr {0.3 * cos(0.4)}] 1e-9] [near $imaginary [expr {0.3 * sin(0.4)}] 1e-9]
} -result {ok ok}

test dft-2 {only the final period counts} -body {
    set values [sampled 1e-11 2501 {$k < 500 ? 5.0 : cos(2.0 * $::pi * 1e8 * $t)}]
    set record [memoryRecord 1e-11 2501 [dict create v(a) $values]]
    list [upmix::window $record 20e-9] \
        [near [upmix::magnitude [upmix::amplitude $record $values 20e-9 1e8]] 1.0 1e-9]
} -result {{500 2000} ok}

test dft-3 {differential signal is p minus n} -body {
    set positive [sampled 1e-11 2001 {0.5 + 0.2 * cos(2.0 * $::pi * 5e7 * $t)}]
    set negative [sampled 1e-11 2001 {0.5 + 0.1 * cos(2.0 * $::pi * 5e7 * $t)}]
    set record [memoryRecord 1e-11 2001 [dict create v(p) $positive v(n) $negative]]
    set values [upmix::signal $record v(p) v(n)]
    near [upmix::magnitude [upmix::amplitude $record $values 20e-9 5e7]] 0.1 1e-9
} -result ok

test dft-4 {frequency off the bin grid} -body {
    set values [sampled 1e-11 2001 {1.0}]
    upmix::amplitude [memoryRecord 1e-11 2001 [dict create v(a) $values]] $values 20e-9 55.5e6
} -returnCodes error -match glob -result {memory: 55.5e6 Hz is not on a bin*}

test dft-5 {bin at Nyquist} -body {
    set values [sampled 1e-10 201 {1.0}]
    upmix::amplitude [memoryRecord 1e-10 201 [dict create v(a) $values]] $values 20e-9 5e9
} -returnCodes error -match glob -result {*at or above Nyquist*}

test dft-6 {period not a whole number of steps} -body {
    upmix::window [memoryRecord 1e-11 2001 {}] 20.005e-9
} -returnCodes error -match glob -result {*not a whole number of steps*}

test dft-7 {record shorter than the period} -body {
    upmix::window [memoryRecord 1e-11 1500 {}] 20e-9
} -returnCodes error -match glob -result {*truncated*}

test dft-8 {dB of a voltage ratio} -body {
    list [near [upmix::db 10.0] 20.0 1e-12] [near [upmix::db 0.5] -6.0206 1e-4]
} -result {ok ok}

test dft-9 {dB of zero or negative magnitude} -body {
    list [catch {upmix::db 0.0}] [catch {upmix::db -1.0}]
} -result {1 1}

# Record reading
puts "reading"

test read-1 {9-digit time stamps far from zero stay uniform} -body {
    set path [file join [folder read-1] late.dat]
    writeRecord $path {time v(a)} 9.5e-7 1e-11 3001 {apply {{t} {list 0.0}}}
    set record [upmix::readRecord $path]
    list [dict get $record count] [near [dict get $record step] 1e-11 1e-17]
} -result {3001 ok}

test read-2 {one sample moved by a tenth of a step} -body {
    set path [file join [folder read-2] moved.dat]
    writeRecord $path {time v(a)} 0.0 1e-11 101 {apply {{t} {list 0.0}}}
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 51 [format "% .8e % .8e" 5.01e-10 0.0]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    upmix::readRecord $path
} -returnCodes error -match glob -result {*moved.dat: non-uniform time step at sample 50*}

test read-3 {header that does not start with time} -body {
    upmix::readRecord [file join $cases wrong_header.rec]
} -returnCodes error -match glob -result {*wrong_header.rec: wrong header*}

test read-4 {not-a-number field} -body {
    upmix::readRecord [file join $cases nan_field.rec]
} -returnCodes error -match glob -result {*nan_field.rec: line 4 has a non-numeric field "nan"}

# Convert gain
puts "convert"

test convert-1 {gain of each mode and the lower one} -body {
    set directory [folder convert-1]
    writeConvert [file join $directory convert_hl.dat] 50e6 1.95e9 3.5
    writeConvert [file join $directory convert_lp.dat] 50e6 1.95e9 -1.25
    set figures [figures $directory convert --rf 50e6 --lo 1.95e9 --period 20e-9]
    list [near [dict get $figures gain_hl_db] 3.5 0.01] \
        [near [dict get $figures gain_lp_db] -1.25 0.01] \
        [near [dict get $figures gain_db] -1.25 0.01]
} -result {ok ok ok}

test convert-2 {SIGNOFF_DIR names the run folder} -body {
    set directory [folder convert-2]
    writeConvert [file join $directory convert_hl.dat] 50e6 1.95e9 6.0
    writeConvert [file join $directory convert_lp.dat] 50e6 1.95e9 7.0
    set env(SIGNOFF_DIR) $directory
    set output [exec [info nameofexecutable] $post convert]
    unset env(SIGNOFF_DIR)
    regexp -line {^gain_db = (\S+)$} $output -> gain
    near $gain 6.0 0.01
} -result ok

# Third-order intercept
puts "iip3"

# Return the IIP3 in dBm of a cubic stage, source resistance 100 ohms
proc cubicIntercept {a3} {
    set amplitude [expr {2.0 * sqrt(4.0 / (3.0 * abs($a3)))}]
    expr {10.0 * log10($amplitude ** 2 / (8.0 * 100.0) / 1e-3)}
}

test iip3-1 {cubic stage gives the analytic IIP3 and floor margin} -body {
    set directory [folder iip3-1]
    foreach mode {hl lp} a3 {-0.3333333333333333 -0.08333333333333333} {
        writeRecord [file join $directory iip3_$mode.dat] $iip3Names 40e-9 1e-11 5001 \
            [list cubicRow 50e6 75e6 0.02 $a3 1.95e9 [expr {50e-9 - 5e-12}]]
        writeRecord [file join $directory floor_$mode.dat] $iip3Names 40e-9 1e-11 5001 \
            [list floorRow 50e6 75e6 0.02 $a3 1.95e9 {1e-9 3e-9}]
    }
    set figures [figures $directory iip3 --f1 50e6 --f2 75e6 --lo 1.95e9 \
        --period 40e-9 --rsource 100]
    # IM3 at the IF is half of 3/4 a3 A^3 with A = 10 mV at the stage input
    set floor [expr {20.0 * log10(0.375 / 3.0 * 1e-6 / 3e-9)}]
    list [near [dict get $figures iip3_hl_dbm] [cubicIntercept -0.3333333333333333] 0.1] \
        [near [dict get $figures iip3_lp_dbm] [cubicIntercept -0.08333333333333333] 0.1] \
        [near [dict get $figures iip3_hl_low_dbm] [dict get $figures iip3_hl_high_dbm] 0.01] \
        [near [dict get $figures floor_hl_db] $floor 0.1]
} -result {ok ok ok ok}

# Write unequal-IM3 records, returning the expected low and high sides
proc writeUnequal {directory im3Low im3High} {
    set source {0.02 0.01}
    set output [list 0.01 0.005 $im3Low $im3High]
    foreach mode {hl lp} {
        writeRecord [file join $directory iip3_$mode.dat] $::iip3Names 40e-9 1e-11 4001 \
            [list directRow 50e6 75e6 $source $output 1.95e9]
        writeRecord [file join $directory floor_$mode.dat] $::iip3Names 40e-9 1e-11 4001 \
            [list directRow 50e6 75e6 $source {0.01 0.0 1e-8 2e-8} 1.95e9]
    }
    set low [expr {10.0 * log10(0.02 ** 2 / 800.0 / 1e-3) + 10.0 * log10(0.01 / $im3Low)}]
    set high [expr {10.0 * log10(0.01 ** 2 / 800.0 / 1e-3) + 10.0 * log10(0.005 / $im3High)}]
    list $low $high
}

foreach {case im3Low im3High worse} {
    2 1e-6 1e-7 low
    3 1e-8 4e-7 high
} {
    test iip3-$case "worse $worse side kept with the tones in either order" -body {
        set directory [folder iip3-$case]
        lassign [writeUnequal $directory $im3Low $im3High] low high
        set forward [figures $directory iip3 --f1 50e6 --f2 75e6]
        set swapped [figures $directory iip3 --f1 75e6 --f2 50e6]
        set expected [expr {min($low, $high)}]
        list [expr {$forward eq $swapped}] \
            [near [dict get $forward iip3_hl_dbm] $expected 0.01] \
            [near [dict get $swapped iip3_lp_dbm] $expected 0.01] \
            [near [dict get $forward iip3_hl_low_dbm] $low 0.01] \
            [near [dict get $forward iip3_hl_high_dbm] $high 0.01] \
            [near [dict get $forward floor_lp_db] \
                [expr {20.0 * log10([set im3[string totitle $worse]] / 2e-8)}] 0.1]
    } -result {1 ok ok ok ok ok}
}

# LO leakage and flatness
puts "leak and flatness"

proc leakRow {rf lo time} {
    set output [tones $time [list 0.1 [expr {$lo - $rf}] 0.3 1e-3 $lo 0.8]]
    pair [expr {0.9 + [tones $time [list 0.05 $lo 0.0]]}] $output
}

test leak-1 {wanted IF over LO at the IF} -body {
    set directory [folder leak-1]
    writeRecord [file join $directory leak.dat] {time v(if_p) v(if_n)} 40e-9 1e-11 2001 \
        {leakRow 50e6 1.95e9}
    set figures [figures $directory leak --rf 50e6 --lo 1.95e9 --period 20e-9]
    near [dict get $figures lo_leak_db] 40.0 0.01
} -result ok

test flatness-1 {gain per RF point and the spread} -body {
    set directory [folder flatness-1]
    foreach index {1 2 3} rf {50e6 450e6 850e6} lo {1.95e9 2.35e9 2.75e9} gain {-1.5 0.25 1.0} {
        writeConvert [file join $directory flat_$index.dat] $rf $lo $gain
    }
    set figures [figures $directory flatness --rf "50e6 450e6 850e6" \
        --lo "1.95e9 2.35e9 2.75e9" --period 20e-9]
    list [dict keys $figures] \
        [near [dict get $figures gain_rf450_db] 0.25 0.01] \
        [near [dict get $figures flatness_db] 2.5 0.01]
} -result {{gain_rf050_db gain_rf450_db gain_rf850_db flatness_db} ok ok}

# Gain across the RF band in both modes
puts "response"

test response-1 {gain per mode and RF point, named in whole MHz} -body {
    set directory [folder response-1]
    foreach mode {hl lp} offset {0.0 -0.75} {
        foreach rf {50e6 150e6 850e6} lo {1.95e9 2.05e9 2.75e9} gain {1.5 1.25 0.5} {
            set name [format %s_%03d $mode [expr {round($rf / 1e6)}]]
            writeConvert [file join $directory response_$name.dat] $rf $lo \
                [expr {$gain + $offset}]
        }
    }
    set figures [figures $directory response --rf "50e6 150e6 850e6" \
        --lo "1.95e9 2.05e9 2.75e9" --period 20e-9]
    list [dict keys $figures] \
        [near [dict get $figures gain_hl_150_db] 1.25 0.01] \
        [near [dict get $figures gain_lp_850_db] -0.25 0.01]
} -result {{gain_hl_050_db gain_hl_150_db gain_hl_850_db gain_lp_050_db gain_lp_150_db gain_lp_850_db} ok ok}

test response-2 {one missing point leaves no figure} -body {
    set directory [folder response-2]
    foreach name {hl_050 hl_850 lp_050} rf {50e6 850e6 50e6} lo {1.95e9 2.75e9 1.95e9} {
        writeConvert [file join $directory response_$name.dat] $rf $lo 1.0
    }
    refusal $directory response --rf "50e6 850e6" --lo "1.95e9 2.75e9"
} -match glob -result {*response_lp_850.dat: missing file}

test response-3 {RF and LO lists of different lengths} -body {
    refusal [folder response-3] response --rf "50e6 150e6" --lo "1.95e9"
} -match glob -result {*--rf and --lo need the same number of frequencies*}

# Mode-pin states outside the two named modes
puts "states"

# Write the convert, two-tone and one-tone records of one state
proc writeState {directory state gain a3} {
    writeConvert [file join $directory convert_$state.dat] 50e6 1.95e9 $gain
    writeRecord [file join $directory iip3_$state.dat] $::iip3Names 40e-9 1e-11 5001 \
        [list cubicRow 50e6 75e6 0.02 $a3 1.95e9 [expr {50e-9 - 5e-12}]]
    writeRecord [file join $directory floor_$state.dat] $::iip3Names 40e-9 1e-11 5001 \
        [list floorRow 50e6 75e6 0.02 $a3 1.95e9 {1e-9 3e-9}]
}

test states-1 {gain, IIP3 and floor margin of both unnamed states} -body {
    set directory [folder states-1]
    writeState $directory both_high 2.5 -0.3333333333333333
    writeState $directory both_low -0.75 -0.08333333333333333
    set figures [figures $directory states --rf 50e6 --lo 1.95e9 --period 20e-9 \
        --f1 50e6 --f2 75e6 --iip3_period 40e-9 --rsource 100]
    set floor [expr {20.0 * log10(0.375 / 3.0 * 1e-6 / 3e-9)}]
    list [dict keys $figures] \
        [near [dict get $figures gain_both_high_db] 2.5 0.01] \
        [near [dict get $figures gain_both_low_db] -0.75 0.01] \
        [near [dict get $figures iip3_both_high_dbm] [cubicIntercept -0.3333333333333333] 0.1] \
        [near [dict get $figures iip3_both_low_dbm] [cubicIntercept -0.08333333333333333] 0.1] \
        [near [dict get $figures floor_both_high_db] $floor 0.1]
} -result {{gain_both_high_db gain_both_low_db iip3_both_high_dbm iip3_both_low_dbm floor_both_high_db floor_both_low_db} ok ok ok ok ok}

test states-2 {two-tone record in the place of a convert record} -body {
    set directory [folder states-2]
    writeState $directory both_high 2.5 -0.3333333333333333
    writeState $directory both_low -0.75 -0.08333333333333333
    copyCase two_tone_as_convert.rec $directory convert_both_low.dat
    refusal $directory states
} -match glob -result {*convert_both_low.dat: column v(rf_p) absent}

# Tank stability
puts "stability"

proc slope {tau} {
    expr {-15e-9 / $tau * 20.0 / log(10.0)}
}

proc notes {directory args} {
    lassign [post $directory {*}$args] status output
    regexp -all -inline -line {^decay_\S+: .*$} $output
}

test stability-1 {slow decay read directly} -body {
    set directory [folder stability-1]
    foreach mode {hl lp} {
        writeKicks [file join $directory stability_$mode.dat] {5e-9 45e-9} 86e-9 \
            {10e-3 2.5e-9} {5e-3 3e-9}
    }
    set arguments {stability --kicks "5e-9 45e-9" --gap 40e-9}
    set figures [figures $directory {*}$arguments]
    list [near [dict get $figures decay_hl_diff_db] [slope 2.5e-9] 0.05] \
        [near [dict get $figures decay_lp_common_db] [slope 3e-9] 0.05] \
        [near [dict get $figures decay_db] [slope 3e-9] 0.05] \
        [lindex [notes $directory {*}$arguments] 0]
} -result {ok ok ok {decay_hl_diff: read directly}}

# A 1-ns peak hold turns the envelope into half-period steps, so the fitted
# slope is only right on average; 5 % covers that over a 4 ns fit.
test stability-2 {fast decay extrapolated from the fit} -body {
    set directory [folder stability-2]
    foreach mode {hl lp} {
        writeKicks [file join $directory stability_$mode.dat] {5e-9 30e-9} 56e-9 \
            {2e-3 0.6e-9} {3e-3 0.5e-9}
    }
    set arguments {stability --kicks "5e-9 30e-9" --gap 25e-9}
    set figures [figures $directory {*}$arguments]
    list [near [dict get $figures decay_hl_diff_db] [slope 0.6e-9] [expr {-0.05 * [slope 0.6e-9]}]] \
        [near [dict get $figures decay_lp_common_db] [slope 0.5e-9] [expr {-0.05 * [slope 0.5e-9]}]] \
        [lsort -unique [lmap line [notes $directory {*}$arguments] {lindex $line 1}]]
} -result {ok ok extrapolated}

# The 2 ns settling mean spans 3.8 cycles of a growing ring, so the level
# carries a few percent of it; allow 1 dB on the 6.5 dB growth.
test stability-3 {growing ring gives a positive decay} -body {
    set directory [folder stability-3]
    writeKicks [file join $directory stability_hl.dat] {5e-9 30e-9} 56e-9 \
        {1e-4 -20e-9} {3e-3 0.5e-9}
    writeKicks [file join $directory stability_lp.dat] {5e-9 30e-9} 56e-9 \
        {2e-3 0.6e-9} {3e-3 0.5e-9}
    set figures [figures $directory stability --kicks "5e-9 30e-9" --gap 25e-9]
    list [near [dict get $figures decay_hl_diff_db] [slope -20e-9] 1.0] \
        [expr {[dict get $figures decay_db] == [dict get $figures decay_hl_diff_db]}]
} -result {ok 1}

# Peak near 5 ns is 1.9e-4 of the amplitude at tau 0.6 ns, so these sit at
# 1.4 uV differential and 0.7 uV common, either side of the 1 uV threshold.
test stability-4 {threshold applies to p minus n and to the p, n average} -body {
    set directory [folder stability-4]
    foreach mode {hl lp} {
        writeKicks [file join $directory stability_$mode.dat] {5e-9 30e-9} 56e-9 \
            {7.2e-3 0.6e-9} {3.6e-3 0.6e-9}
    }
    lrange [notes $directory stability --kicks "5e-9 30e-9"] 0 1
} -result {{decay_hl_diff: read directly} {decay_hl_common: extrapolated from fit}}

test stability-5 {fit starts at the peak of a ring that starts late} -body {
    set directory [folder stability-5]
    foreach mode {hl lp} {
        writeKicks [file join $directory stability_$mode.dat] {5e-9 30e-9} 56e-9 \
            {3e-4 0.6e-9 1.5e-9} {3e-3 0.5e-9}
    }
    set arguments {stability --kicks "5e-9 30e-9"}
    set figures [figures $directory {*}$arguments]
    list [near [dict get $figures decay_hl_diff_db] [slope 0.6e-9] [expr {-0.05 * [slope 0.6e-9]}]] \
        [lindex [notes $directory {*}$arguments] 0]
} -result {ok {decay_hl_diff: extrapolated from fit}}

# Noise figure
puts "noise"

set noiseNames {time v(src_p) v(src_n) v(rf_p) v(rf_n) v(if_p) v(if_n)}
set boltzmann 1.380649e-23

# Build rows whose pins see 0.8 of the source and whose IF holds both sidebands
proc noiseRow {rf lo source gain settle time} {
    set emf [tones $time [list $source $rf 0.3]]
    set pin [tones $time [list [expr {0.8 * $source}] $rf 0.35]]
    set output [tones $time [list \
        [expr {$gain * $source}] [expr {$lo - $rf}] 1.1 \
        [expr {0.4 * $gain * $source}] [expr {$lo + $rf}] 0.2 \
        2e-3 $lo 0.0]]
    if {$time < $settle} {
        set output [expr {$output + 0.2 * sin(2.0 * $::pi * ($lo - $rf) * $time)}]
    }
    concat [pair 0.0 $emf] [pair 0.0 $pin] [pair 1.05 $output]
}

proc writeNoiseRecord {path gain} {
    writeRecord $path $::noiseNames 40e-9 1e-11 2501 \
        [list noiseRow 50e6 1.95e9 0.0894427191 $gain [expr {45e-9 - 5e-12}]]
}

# Write a density file laid out like ngspice wrdata on the noise plot
proc writeDensity {path frequency density} {
    set channel [open $path w]
    puts $channel " frequency         s_out            "
    puts $channel [format " %.10e  %.10e " $frequency $density]
    close $channel
}

# Return S_out in V^2/Hz for a DSB noise figure at a conversion gain, 100 ohm at 290 K
proc densityFor {figure gain} {
    expr {2.0 * 4.0 * $::boltzmann * 290.0 * 100.0 * $gain ** 2 * 10.0 ** ($figure / 10.0)}
}

proc writeNoise {directory gain figure} {
    writeNoiseRecord [file join $directory noise_gain.dat] $gain
    writeDensity [file join $directory noise_density.dat] 1.9e9 [densityFor $figure $gain]
}

test noise-1 {known gain and density give the known noise figure} -body {
    set directory [folder noise-1]
    writeNoise $directory 1.25 17.5
    set figures [figures $directory noise --rf 50e6 --lo 1.95e9 --period 20e-9 --rsource 100]
    list [dict keys $figures] \
        [near [dict get $figures conversion_db] [expr {20.0 * log10(1.25)}] 0.01] \
        [near [dict get $figures nf_dsb_db] 17.5 0.01]
} -result {{conversion_db nf_dsb_db} ok ok}

test noise-2 {figure follows the gain squared and the density} -body {
    set directory [folder noise-2]
    writeNoiseRecord [file join $directory noise_gain.dat] 0.5
    writeDensity [file join $directory noise_density.dat] 1.9e9 [densityFor 12.0 1.0]
    near [dict get [figures $directory noise] nf_dsb_db] [expr {12.0 + 20.0 * log10(2.0)}] 0.01
} -result ok

test noise-3 {density read at another frequency than the IF} -body {
    set directory [folder noise-3]
    writeNoise $directory 1.25 17.5
    writeDensity [file join $directory noise_density.dat] 1.95e9 [densityFor 17.5 1.25]
    refusal $directory noise
} -match glob -result {*noise_density.dat: density at 1.95e+09 Hz, expected the IF at 1.9e+09 Hz}

test noise-4 {missing density file} -body {
    set directory [folder noise-4]
    writeNoiseRecord [file join $directory noise_gain.dat] 1.25
    refusal $directory noise
} -match glob -result {*noise_density.dat: missing file}

test noise-5 {garbled density} -body {
    set directory [folder noise-5]
    writeNoiseRecord [file join $directory noise_gain.dat] 1.25
    copyCase garbled_density.rec $directory noise_density.dat
    refusal $directory noise
} -match glob -result {*noise_density.dat: non-numeric field "2.68451385O5e-16"}

test noise-6 {density file with a header and no row} -body {
    set directory [folder noise-6]
    writeNoiseRecord [file join $directory noise_gain.dat] 1.25
    set channel [open [file join $directory noise_density.dat] w]
    puts $channel " frequency         s_out            "
    close $channel
    refusal $directory noise
} -match glob -result {*noise_density.dat: 0 rows, expected one}

test noise-7 {zero density} -body {
    set directory [folder noise-7]
    writeNoise $directory 1.25 17.5
    writeDensity [file join $directory noise_density.dat] 1.9e9 0.0
    refusal $directory noise
} -match glob -result {*noise_density.dat: density 0.0000000000e+00 is not positive}

test noise-8 {missing or garbled transient record} -body {
    set directory [folder noise-8]
    writeDensity [file join $directory noise_density.dat] 1.9e9 [densityFor 17.5 1.25]
    set missing [refusal $directory noise]
    copyCase garbled_field.rec $directory noise_gain.dat
    list $missing [refusal $directory noise]
} -match glob -result {{*noise_gain.dat: missing file} {*noise_gain.dat: line 3 has a non-numeric field*}}

# Gain after a wake from power-down
puts "wake"

# IF envelope: a steady fraction before the switch-on time, a ramp ending at it, then whole
proc wakeRow {rf lo before on ramp time} {
    set offset [expr {$lo - $rf}]
    if {$time >= $on} {
        set scale 1.0
    } elseif {$time >= $on - $ramp} {
        set scale [expr {$before + (1.0 - $before) * ($time - $on + $ramp) / $ramp}]
    } else {
        set scale $before
    }
    set input [tones $time [list 0.02 $rf 0.3]]
    set output [tones $time [list [expr {0.03 * $scale}] $offset 1.1]]
    concat [pair 0.6 $input] [pair 0.9 $output]
}

# A 50 ps step keeps the 1.9 GHz IF well below Nyquist and the records short.
proc writeWake {path before on ramp stop} {
    writeRecord $path {time v(rf_p) v(rf_n) v(if_p) v(if_n)} 0.0 5e-11 \
        [expr {int(round($stop / 5e-11)) + 1}] [list wakeRow 50e6 1.95e9 $before $on $ramp]
}

test wake-1 {switch-on 30 ns after the edge reads one period later, per mode and worse} -body {
    set directory [folder wake-1]
    writeWake [file join $directory wake_hl.dat] 0.0 40e-9 1e-9 130e-9
    writeWake [file join $directory wake_lp.dat] 0.0 25e-9 1e-9 130e-9
    set figures [figures $directory wake --edge 10e-9 --hop 2.5e-9 --band 0.1]
    list [dict get $figures wake_hl_ns] [dict get $figures wake_lp_ns] \
        [dict get $figures wake_ns] [near [dict get $figures wake_gain_hl_db] 3.52 0.01]
} -result {50 35 50 ok}

# hl starts 0.04 dB low, inside the band. lp starts 0.18 dB low and ramps up from 55 to 60 ns:
# its window from 47.5 ns averages 1.0% low (0.09 dB), the one from 45 ns 1.25% (0.11 dB).
test wake-2 {an early gain within the band counts as settled, a window averages its envelope} -body {
    set directory [folder wake-2]
    writeWake [file join $directory wake_hl.dat] 0.995 60e-9 5e-9 130e-9
    writeWake [file join $directory wake_lp.dat] 0.98 60e-9 5e-9 130e-9
    set figures [figures $directory wake --edge 10e-9 --hop 2.5e-9 --band 0.1]
    list [dict get $figures wake_hl_ns] [dict get $figures wake_lp_ns]
} -result {20 57.5}

test wake-3 {a gain still rising at the end is no figure} -body {
    set directory [folder wake-3]
    writeWake [file join $directory wake_hl.dat] 0.0 25e-9 1e-9 130e-9
    writeWake [file join $directory wake_lp.dat] 0.5 125e-9 100e-9 130e-9
    refusal $directory wake --edge 10e-9
} -match glob -result {*wake_lp.dat: gain not settled within 0.1 dB for a whole period before the record ends}

test wake-4 {a record with no whole period after the edge} -body {
    set directory [folder wake-4]
    writeWake [file join $directory wake_hl.dat] 0.0 12e-9 1e-9 25e-9
    writeWake [file join $directory wake_lp.dat] 0.0 12e-9 1e-9 25e-9
    refusal $directory wake --edge 10e-9
} -match glob -result {*wake_hl.dat: no whole period after the edge at 10 ns}

# Failures
puts "failures"

test fail-1 {record shorter than the period} -body {
    set directory [folder fail-1]
    writeConvert [file join $directory convert_hl.dat] 50e6 1.95e9 0.0
    writeRecord [file join $directory convert_lp.dat] {time v(rf_p) v(rf_n) v(if_p) v(if_n)} \
        40e-9 1e-11 1501 {convertRow 50e6 1.95e9 1.0 0.0}
    refusal $directory convert
} -match glob -result {*convert_lp.dat: truncated*}

test fail-2 {non-numeric field} -body {
    set directory [folder fail-2]
    writeConvert [file join $directory convert_hl.dat] 50e6 1.95e9 0.0
    copyCase garbled_field.rec $directory convert_lp.dat
    refusal $directory convert
} -match glob -result {*convert_lp.dat: line 3 has a non-numeric field*}

test fail-3 {row with a missing field} -body {
    set directory [folder fail-3]
    copyCase short_row.rec $directory leak.dat
    refusal $directory leak
} -match glob -result {*leak.dat: line 4 has 2 fields, header has 3}

test fail-4 {missing file} -body {
    refusal [folder fail-4] leak
} -match glob -result {*leak.dat: missing file}

test fail-5 {missing column} -body {
    set directory [folder fail-5]
    writeUnequal $directory 1e-6 1e-6
    writeRecord [file join $directory iip3_lp.dat] {time v(src_p) v(if_p) v(if_n)} \
        40e-9 1e-11 4001 {apply {{t} {list 0.5 0.9 0.9}}}
    refusal $directory iip3
} -match glob -result {*iip3_lp.dat: column v(src_n) absent}

test fail-6 {non-uniform step} -body {
    set directory [folder fail-6]
    writeConvert [file join $directory convert_hl.dat] 50e6 1.95e9 0.0
    # Stretch the step after 50 ns, as an un-linearized record would.
    writeRecord [file join $directory convert_lp.dat] {time v(rf_p) v(rf_n) v(if_p) v(if_n)} \
        40e-9 1e-11 2501 {convertRow 50e6 1.95e9 1.0 0.0}
    set channel [open [file join $directory convert_lp.dat] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open [file join $directory convert_lp.dat] w]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        if {[string is double -strict $time] && $time > 50e-9} {
            lset fields 0 [format %.8e [expr {50e-9 + ($time - 50e-9) * 1.01}]]
        }
        puts $channel " [join $fields { }]"
    }
    close $channel
    refusal $directory convert
} -match glob -result {*convert_lp.dat: non-uniform time step*}

test fail-7 {frequency off the bin grid} -body {
    set directory [folder fail-7]
    writeConvert [file join $directory convert_hl.dat] 50e6 1.95e9 0.0
    writeConvert [file join $directory convert_lp.dat] 50e6 1.95e9 0.0
    refusal $directory convert --rf 55.5e6
} -match glob -result {*convert_hl.dat: * Hz is not on a bin*}

test fail-8 {record without a header} -body {
    set directory [folder fail-8]
    copyCase no_header.rec $directory leak.dat
    refusal $directory leak
} -match glob -result {*leak.dat: header missing*}

test fail-9 {empty record} -body {
    set directory [folder fail-9]
    close [open [file join $directory leak.dat] w]
    refusal $directory leak
} -match glob -result {*leak.dat: empty record}

test fail-10 {time running backwards} -body {
    set directory [folder fail-10]
    copyCase backwards_time.rec $directory leak.dat
    refusal $directory leak
} -match glob -result {*leak.dat: time is not increasing at sample 2*}

test fail-11 {too few envelope points to fit} -body {
    set directory [folder fail-11]
    foreach mode {hl lp} {
        writeKicks [file join $directory stability_$mode.dat] {5e-9 30e-9} 56e-9 \
            {2e-3 0.02e-9} {3e-3 0.5e-9}
    }
    refusal $directory stability --kicks "5e-9 30e-9"
} -match glob -result {*stability_hl.dat: * envelope points *5 needed}

# Without node noise the 9-digit print leaves p minus n exactly flat by 20 ns.
test fail-12 {direct read with no deviation left at 20 ns} -body {
    set directory [folder fail-12]
    foreach mode {hl lp} {
        writeKicks [file join $directory stability_$mode.dat] {5e-9 30e-9} 56e-9 \
            {7.2e-3 0.6e-9} {3.6e-3 0.6e-9} 0.0
    }
    refusal $directory stability --kicks "5e-9 30e-9"
} -match glob -result {*stability_hl.dat: no deviation left 20 ns after the kick at 5e-9 s}

test fail-13 {stability without kick times} -body {
    refusal [folder fail-13] stability
} -match glob -result {*--kicks needs two times*}

test fail-14 {unknown bench and unknown option} -body {
    list [refusal [folder fail-14] headroom] [refusal [folder fail-14] leak --if 1e9]
} -match glob -result {*unknown bench*unknown option --if*}

file delete -force $scratch
cleanupTests
