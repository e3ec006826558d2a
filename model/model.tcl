# Model characterisation from the blocks

package require Tcl 8.6
package require upmix::measure
package provide upmix::model 1.0

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]

    # Convert point, two-tone plan and leak plan
    variable plan {
        f_lo 1.95e9 f_rf 50e6 f_1 50e6 f_2 75e6
        f_if 1.9e9
        tone_dbm {hl -20 lp -25}
        leak_rf_dbm -10
        offset 0.05
        seeds 20
        rsource 100
        convert_period 20e-9
        tone_period 40e-9
        leak_period 20e-9
    }
    variable modes {hl 1 lp 0}
}

# Read a whole file
proc model::slurp {path} {
    if {![file isfile $path]} {
        error "$path: missing file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Return a deck's lines with its includes written out
# Block files under spice/ are left out, because the run's netlist holds them.
# The levels that join the blocks are not blocks of the run, so they stay. The macro's own file stays
# too: where the run lists the macro, the netlist comes first and its definition is the one kept.
proc model::expand {path {replace {}}} {
    variable root
    set blocks [file join $root spice]
    set levels {upmix.spice upmix_ip.spice upmix_channel.spice upmix_wires.spice}
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set target [file normalize [file join [file dirname $path] $name]]
            if {[file dirname $target] eq $blocks && [file tail $target] ni $levels} {
                continue
            }
            lappend lines {*}[expand $target $replace]
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        foreach {pattern text} $replace {
            if {[regexp -nocase $pattern $line]} {
                set line $text
            }
        }
        lappend lines $line
    }
    return $lines
}

# Return the body of a bench deck, title dropped, includes written out
proc model::body {path {replace {}}} {
    return [join [lrange [expand $path $replace] 1 end] \n]
}

# Return the transient step of a deck, which all its tran lines must share
# The model's runs take the step of the bench whose figure they mirror, so a step is set once.
proc model::step {path} {
    set steps [lsort -unique [lmap {line step} \
        [regexp -all -inline -line -nocase {^\s*tran\s+([0-9.]+[a-z]*)\s} [slurp $path]] {set step}]]
    if {[llength $steps] == 0} {
        error "$path: no tran line to take the step from"
    }
    if {[llength $steps] > 1} {
        error "$path: its tran lines disagree on the step ([join $steps {, }])"
    }
    return [lindex $steps 0]
}

# Return the wire loads between the blocks, returned to ground
proc model::wireLoads {} {
    variable root
    set loads {}
    foreach line [split [slurp [file join $root spice upmix_wires.spice]] \n] {
        if {[regexp {^cw_\S+\s+\S+\s+vss\s+\S+$} $line]} {
            lappend loads [regsub {\svss\s} $line " 0 "]
        }
    }
    if {[llength $loads] == 0} {
        error "spice/upmix_wires.spice: no wire loads (cw_*) found"
    }
    return [join $loads \n]
}

# Return the top's wire load on one net
proc model::wireLoad {net} {
    foreach line [split [wireLoads] \n] {
        if {[regexp "^cw_$net\\s+$net\\s+0\\s+(\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "spice/upmix_wires.spice: no wire load on $net"
}

# Return the core's RF pair devices per side, as ngspice current vectors
proc model::halves {netlist} {
    set text [slurp $netlist]
    if {![regexp -nocase {\n\.subckt upmix_core\s[^\n]*\n(.*?)\n\.ends} $text -> core]} {
        error "$netlist: no upmix_core subcircuit"
    }
    set sides {p {}  n {}}
    foreach line [split $core \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        lassign $fields name drain gate source body device
        if {$device ne "sky130_fd_pr__nfet_01v8"} {
            continue
        }
        foreach side {p n} {
            set ends [lsort [list $drain $source]]
            if {$gate eq "rfg_$side" && $ends eq [lsort [list d$side s$side]]} {
                dict lappend sides $side \
                    "@m.xleaves.xcore.[string tolower $name].msky130_fd_pr__nfet_01v8\[id\]"
            }
        }
    }
    foreach side {p n} {
        if {[llength [dict get $sides $side]] == 0} {
            error "$netlist: no RF pair device on side $side"
        }
    }
    if {[llength [dict get $sides p]] != [llength [dict get $sides n]]} {
        error "$netlist: RF pair sides differ in device count"
    }
    return $sides
}

# Return the print lines of the halves' currents
proc model::printCurrents {sides} {
    return [join [lmap vector [concat {*}[dict values $sides]] {string cat "print " $vector}] \n]
}

# Return the difference of the two halves' currents for each operating point in a log
# BSIM4 reports id in its own conducting direction, so each device adds its magnitude.
proc model::imbalances {log sides} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(@m\.\S+\[id\])\s*=\s*(\S+)} $line -> vector value]} {
            dict lappend values $vector $value
        }
    }
    set count -1
    dict for {side vectors} $sides {
        foreach vector $vectors {
            if {![dict exists $values $vector]} {
                error "no current printed for $vector"
            }
            set found [llength [dict get $values $vector]]
            if {$count >= 0 && $found != $count} {
                error "$vector printed $found times, others $count times"
            }
            set count $found
        }
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set total {p 0.0 n 0.0}
        dict for {side vectors} $sides {
            foreach vector $vectors {
                dict set total $side [expr {[dict get $total $side] \
                    + abs([lindex [dict get $values $vector] $k])}]
            }
        }
        lappend result [expr {[dict get $total p] - [dict get $total n]}]
    }
    return $result
}

# Return the measured values named in a log
proc model::measured {log names} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)} $line -> name value]
                && $name in $names && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value of $name in the log"
        }
    }
    return $found
}

# Return the complex AC value {re im} of a printed vector
proc model::complexValue {log name} {
    foreach line [split $log \n] {
        if {[regexp "^\\s*[string map {( \\( ) \\) . \\.} $name]\\s*=\\s*(\\S+),\\s*(\\S+)" \
                $line -> real imaginary]} {
            return [list $real $imaginary]
        }
    }
    error "no complex value of $name in the log"
}

# Return the header with mismatch drawn from one seed
proc model::mismatchHeader {header seed} {
    if {![regsub {(?n)^\.param MC_MM_SWITCH=0$} $header {.param MC_MM_SWITCH=1} header]} {
        error "header has no MC_MM_SWITCH=0 line to switch mismatch on"
    }
    if {![regsub {(?n)^(\.option seed=)\d+} $header "\\1$seed" header]} {
        error "header has no .option seed line"
    }
    return $header
}

# Run ngspice on a deck and return its log, failing on any error
proc model::ngspice {deck} {
    set log [file rootname $deck].log
    set started [clock milliseconds]
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set text [expr {[file exists $log] ? [slurp $log] : ""}]
    foreach pattern {
        {(?n)^\s*(Error|ERROR|Fatal)\b.*$}
        {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*simulation\(s\) aborted.*$}
        {(?n)^.*no such vector.*$}
        {(?n)^.*is not a valid .* line, ignored.*$}
    } {
        if {[regexp $pattern $text line]} {
            error "[file tail $deck]: ngspice: [string trim $line]"
        }
    }
    if {$failed} {
        error "[file tail $deck]: ngspice failed: $message"
    }
    puts "ran [file tail $deck] in [expr {([clock milliseconds] - $started) / 1000.0}] s"
    return $text
}

# Return the peak per-side amplitude of a tone at dBm of available power
proc model::toneAmplitude {dbm rsource} {
    return [expr {sqrt(8.0 * $rsource * 1e-3 * 10.0 ** ($dbm / 10.0)) / 2.0}]
}

# Return the differential level magnitude of a record at one frequency
proc model::tone {record positive negative period frequency} {
    set values [upmix::signal $record $positive $negative]
    return [upmix::magnitude [upmix::amplitude $record $values $period $frequency]]
}

# Return the gate admittance {conductance capacitance} a side at one frequency
# The drive's current leaves its positive node, so the gate takes its negative.
proc model::admittance {record period frequency} {
    variable pi
    set current [upmix::amplitude $record [upmix::signal $record i(vg1p)] $period $frequency]
    set voltage [upmix::amplitude $record [upmix::signal $record v(rfg_p)] $period $frequency]
    lassign [cdiv $current $voltage] real imaginary
    return [list [expr {-$real}] [expr {-$imaginary / (2.0 * $pi * $frequency)}]]
}

# Return the cubic coefficient for a given IM3-to-tone ratio
# Two tones of amplitude A through a1 x + a3 x^3 give a1 A and 3/4 |a3| A^3 at IM3.
# The mixer compresses, so a3 takes the opposite sign of a1.
proc model::cubic {a1 ratio amplitude} {
    return [expr {-4.0 / 3.0 * $ratio * $a1 / ($amplitude * $amplitude)}]
}

# Return the model gain in dB at one RF level, cubic term included
proc model::gainAt {a1 a3 amplitude} {
    return [expr {20.0 * log10(abs($a1 + 0.75 * $a3 * $amplitude * $amplitude))}]
}

# Return the blocks as the macro connects them, with the core driven at its gates
# The input network's RF pins are grounded and its gate outputs carry only the bias level,
# so the coupling network is left out of a1, as a fault in it must show.
proc model::blocks {} {
    return [join [list \
        "* Leaves, the core driven at its gates" \
        "xleaves 0 0 lo_p lo_n rfb_p rfb_n rfg_p rfg_n log_p log_n log_p log_n out_p out_n if_p if_n" \
        "+ iref hl lp pd vdd 0 vss_core upmix_leaves" \
        "" \
        "* Gate drive, two tones on the bias level and a known offset" \
        "vg1p rfg_p mid_p dc {offset/2} sin({offset/2} {a_gate} {f_1})" \
        "vg2p mid_p rfb_p dc 0 sin(0 {a_gate} {f_2})" \
        "vg1n rfg_n mid_n dc {-offset/2} sin({-offset/2} {-a_gate} {f_1})" \
        "vg2n mid_n rfb_n dc 0 sin(0 {-a_gate} {f_2})" \
        "" \
        "* Quiet RF sources, mode pins, load returns" \
        "vrfp src_p 0 0" \
        "vrfn src_n 0 0" \
        "vhl hl_src 0 {hl_level*vdd}" \
        "vlp lp_src 0 {(1-hl_level)*vdd}" \
        "vpd pd_src 0 {pd_level*vdd}" \
        "vloadp load_p 0 0" \
        "vloadn load_n 0 0"] \n]
}

# Return a deck that includes the run's header and netlist
proc model::deck {title header netlist lines} {
    variable root
    return [join [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [body [file join $root benches fixture.sp]] \
        "" {*}$lines ".end" ""] \n]
}

# Return the two-tone and known-offset deck of one mode
proc model::blockDeck {header netlist mode sides} {
    variable root
    variable plan
    variable modes
    dict with plan {}
    set level [dict get $modes $mode]
    set a_gate [toneAmplitude [dict get $tone_dbm $mode] $rsource]

    # Settle the two tones for 150 ns, not the iip3 bench's 200 ns, because they drive the gates
    # directly, not through the RF coupling network. Against 200 ns a3 moved 0.09 dB at most
    # (ss_hot), inside the model's 0.1 dB tolerance.
    return [deck "Core and load at the gates, $mode" $header $netlist [list \
        ".param lo_dbm=0 f_lo=$f_lo f_1=$f_1 f_2=$f_2 hl_level=$level" \
        ".param a_gate=$a_gate offset=0 pd_level=0" \
        [blocks] \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option interp" \
        "save v(rfg_p) v(rfg_n) v(out_p) v(out_n) v(if_p) v(if_n) i(vdd) i(vg1p)" \
        "" \
        "* Two tones" \
        "tran [step [file join $root benches iip3.sp]] 190n 150n" \
        "meas tran idd avg i(vdd) from=150n to=190n" \
        "meas tran tank avg v(out_p) from=150n to=190n" \
        "linearize v(rfg_p) v(rfg_n) v(out_p) v(out_n) v(if_p) v(if_n) i(vg1p)" \
        "wrdata tones_$mode.dat v(rfg_p) v(rfg_n) v(out_p) v(out_n) v(if_p) v(if_n) i(vg1p)" \
        "" \
        "* Known imbalance, no RF" \
        "alterparam a_gate=0" \
        "alterparam offset=$offset" \
        "reset" \
        "op" \
        [printCurrents $sides] \
        "tran [step [file join $root benches leak.sp]] 30n 10n" \
        "linearize v(out_p) v(out_n)" \
        "wrdata offset_$mode.dat v(out_p) v(out_n)" \
        "" \
        "* Supply current and IF level in power-down" \
        "alterparam pd_level=1" \
        "reset" \
        "op" \
        "let idd_pd = i(vdd)" \
        "let if_pd = v(if_p)" \
        "print idd_pd if_pd" \
        ".endc"]]
}

# Return the follower deck: gain open and into the next filter, output impedance, at the IF
proc model::followerDeck {header netlist mode tank} {
    variable plan
    variable modes
    set level [dict get $modes $mode]
    set f_if [dict get $plan f_if]
    return [deck "Follower at the IF, $mode" $header $netlist [list \
        ".param lo_dbm=0 f_lo=[dict get $plan f_lo] hl_level=$level" \
        "* Bias only, its follower current copied to the other two followers" \
        "xbias iref rfb lob itail ifol_bias pd vdd 0 upmix_bias" \
        "vifol ifol_bias ifol 0" \
        "fifol_open vdd ifol_open vifol 1" \
        "fifol_driven vdd ifol_driven vifol 1" \
        "vrfp src_p 0 0" \
        "vrfn src_n 0 0" \
        "vhl hl_src 0 {hl_level*vdd}" \
        "vlp lp_src 0 {(1-hl_level)*vdd}" \
        "vpd pd_src 0 0" \
        "vloadp load_p 0 0" \
        "vloadn load_n 0 0" \
        "" \
        "* Gates driven from the tank level" \
        "vgp gate_p 0 dc $tank ac 0.5" \
        "vgn gate_n 0 dc $tank ac 0.5 180" \
        "" \
        "* Follower into the next filter's input" \
        "xloaded gate_p gate_n if_p if_n ifol hl vdd 0 upmix_follower" \
        "xwell_loaded if_p if_n vdd upmix_well" \
        "cw_if_p if_p 0 [wireLoad if_p]" \
        "cw_if_n if_n 0 [wireLoad if_n]" \
        "" \
        "* Open follower" \
        "xopen gate_p gate_n open_p open_n ifol_open hl vdd 0 upmix_follower" \
        "xwell_open open_p open_n vdd upmix_well" \
        "cw_open_p open_p 0 [wireLoad if_p]" \
        "cw_open_n open_n 0 [wireLoad if_n]" \
        "" \
        "* Follower with its gates still, driven at its outputs" \
        "xdriven still_p still_n drive_p drive_n ifol_driven hl vdd 0 upmix_follower" \
        "xwell_driven drive_p drive_n vdd upmix_well" \
        "vsp still_p 0 $tank" \
        "vsn still_n 0 $tank" \
        "iop 0 drive_p dc 0 ac 0.5" \
        "ion 0 drive_n dc 0 ac 0.5 180" \
        "" \
        ".control" \
        "ac lin 1 $f_if $f_if" \
        "let loaded = v(if_p) - v(if_n)" \
        "let open = v(open_p) - v(open_n)" \
        "let impedance = v(drive_p) - v(drive_n)" \
        "print loaded open impedance" \
        ".endc"]]
}

# Complex arithmetic on {re im} pairs
proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Return the factor from the loaded to the open-circuit output of the model's stage
# The follower's loaded and open gains and its output impedance give the load, and
# a real source resistance r_out a side must reach the loaded gain through it.
proc model::openFactor {loaded open impedance} {
    set ratio [cdiv $loaded $open]
    lassign $ratio rr ri
    set load [cdiv [cmul [list [expr {2.0 * [lindex $impedance 0]}] [expr {2.0 * [lindex $impedance 1]}]] $ratio] \
        [list [expr {1.0 - $rr}] [expr {-$ri}]]]
    lassign $load lr li
    set source [expr {2.0 * [lindex $impedance 0]}]
    return [expr {hypot($lr + $source, $li) / hypot($lr, $li)}]
}

# Return the operating-point deck of one mismatch sample, both modes
proc model::sampleDeck {header netlist sides} {
    variable plan
    return [deck "Core imbalance of one mismatch sample" $header $netlist [list \
        ".param lo_dbm=0 f_lo=[dict get $plan f_lo] f_1=[dict get $plan f_1] f_2=[dict get $plan f_2]" \
        ".param hl_level=1 a_gate=0 offset=0 pd_level=0" \
        [blocks] \
        "" \
        ".control" \
        "op" \
        [printCurrents $sides] \
        "alterparam hl_level=0" \
        "reset" \
        "op" \
        [printCurrents $sides] \
        ".endc"]]
}

# Return the convert deck with the whole mixer in transistors
proc model::mixerDeck {header netlist} {
    variable root
    return [join [list "* Whole mixer at the convert point" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [body [file join $root benches convert.sp]] \
        ".end" ""] \n]
}

# Return the model card line for a parameter dict
proc model::card {parameters} {
    set words [list .model upmix_card upmix_model]
    dict for {name value} $parameters {
        lappend words $name=[format %.6g $value]
    }
    return [join $words " "]
}

# Return the convert deck with the model in place of the mixer
proc model::modelDeck {header parameters} {
    variable root
    set instance "ndut rf_p rf_n lo_p lo_n if_p if_n iref hl lp pd vdd 0 upmix_card"
    return [join [list "* Model at the convert point" \
        ".include \"$header\"" \
        [card $parameters] \
        [body [file join $root benches convert.sp] [list {^xdut\s.*\supmix\s*$} $instance]] \
        ".end" ""] \n]
}

# Return IF minus RF level of a convert record, both differential
proc model::gain {path f_rf f_lo period} {
    set record [upmix::readRecord $path]
    set input [upmix::signal $record v(rf_p) v(rf_n)]
    set output [upmix::signal $record v(if_p) v(if_n)]
    return [expr {[upmix::level $record $output $period [expr {abs($f_lo - $f_rf)}]]
        - [upmix::level $record $input $period $f_rf]}]
}

# Return the input-referred intercept of a two-tone record, the worse side
proc model::intercept {path f_1 f_2 f_lo period rsource} {
    set record [upmix::readRecord $path]
    set source [upmix::signal $record v(src_p) v(src_n)]
    set output [upmix::signal $record v(if_p) v(if_n)]
    set available [expr {10.0 * log10(8.0 * $rsource * 1e-3)}]
    set worst Inf
    foreach {tone product} [list $f_1 [expr {2 * $f_1 - $f_2}] $f_2 [expr {2 * $f_2 - $f_1}]] {
        set input [expr {[upmix::level $record $source $period $tone] - $available}]
        set wanted [upmix::level $record $output $period [expr {abs($f_lo - $tone)}]]
        set distortion [upmix::level $record $output $period [expr {abs($f_lo - $product)}]]
        set worst [expr {min($worst, $input + ($wanted - $distortion) / 2.0)}]
    }
    return $worst
}

# Return deck lines without their control block
proc model::withoutControl {text} {
    return [regsub -all {(?wi)^\.control$.*?^\.endc$} $text {}]
}

# Read the parameters that the model bench wrote
proc model::readParameters {path} {
    set parameters {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\w+)\s+(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: unreadable line \"$line\""
        }
        dict set parameters $name $value
    }
    return $parameters
}

# Return the level where the gain has fallen 1 dB, interpolated
proc model::compressionPoint {levels gains} {
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set k 1} {$k < [llength $gains]} {incr k} {
        set gain [lindex $gains $k]
        if {$gain <= $target} {
            set before [lindex $gains $k-1]
            set low [lindex $levels $k-1]
            set high [lindex $levels $k]
            return [expr {$low + ($high - $low) * ($before - $target) / ($before - $gain)}]
        }
    }
    return ""
}

# Read one corner's results into a dict keyed by source, curve, mode and x
proc model::readResults {path} {
    set found {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4 || [llength $fields] > 5} {
            error "$path: unreadable line \"$line\""
        }
        lassign $fields source curve mode x y
        dict set found $source $curve $mode $x $y
    }
    return $found
}
