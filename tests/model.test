# Model bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure] [file join $root model]
package require upmix::model
set cases [file join $root tests cases]

# Keep written decks out of the tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    upmix-model-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

test halves-swapped {fingers count on their side whichever end is the drain} -body {
    set sides [model::halves [file join $cases core_pair.spice]]
    join [list {*}[dict get $sides p] / {*}[dict get $sides n]]
} -result {@m.xleaves.xcore.x0.msky130_fd_pr__nfet_01v8[id] @m.xleaves.xcore.x1.msky130_fd_pr__nfet_01v8[id] / @m.xleaves.xcore.x2.msky130_fd_pr__nfet_01v8[id] @m.xleaves.xcore.x3.msky130_fd_pr__nfet_01v8[id]}

test halves-one-sided {a side with no RF device is an error} -body {
    model::halves [file join $cases core_one_sided.spice]
} -returnCodes error -match glob -result {*no RF pair device on side n}

test halves-no-core {a netlist without the core is an error} -body {
    model::halves [file join $cases two_operating_points.log]
} -returnCodes error -match glob -result {*no upmix_core subcircuit}

test imbalances-two-points {each operating point gives p minus n by magnitude} -body {
    set sides [model::halves [file join $cases core_pair.spice]]
    set log [model::slurp [file join $cases two_operating_points.log]]
    lmap value [model::imbalances $log $sides] {format %.3e $value}
} -result {2.000e-05 -5.000e-05}

test imbalances-missing {a device with no printed current is an error} -body {
    set sides {p {@m.xleaves.xcore.x0.msky130_fd_pr__nfet_01v8[id]} n {@m.xleaves.xcore.x9.msky130_fd_pr__nfet_01v8[id]}}
    model::imbalances [model::slurp [file join $cases two_operating_points.log]] $sides
} -returnCodes error -match glob -result {no current printed for @m.xleaves.xcore.x9*}

test mismatch-header {the sample header switches mismatch on with its own seed} -body {
    model::mismatchHeader ".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n" 7
} -result ".param MC_MM_SWITCH=1\n.option seed=7 reltol=1e-4\n"

test mismatch-header-foreign {a header with no mismatch switch is an error} -body {
    model::mismatchHeader ".include nokit.lib\n.option seed=1\n" 3
} -returnCodes error -match glob -result {*no MC_MM_SWITCH=0*}

test cubic-compresses {a3 opposes a1 and gives the IM3 ratio back} -body {
    set a3 [model::cubic 2.0 0.01 0.1]
    list [expr {$a3 < 0}] [format %.4f [expr {0.75 * abs($a3) * 0.1 ** 3 / (2.0 * 0.1)}]]
} -result {1 0.0100}

test gain-at-small {the model gain at a small level is a1 in dB} -body {
    format %.3f [model::gainAt 2.0 -1.0 1e-4]
} -result 6.021

test open-factor-real {a real output resistance gives back the load's division} -body {
    set load {201.8 -602.0}
    set ratio [model::cdiv $load [list [expr {201.8 + 57.8}] -602.0]]
    format %.4f [expr {[model::openFactor $ratio {1.0 0.0} {28.9 0.0}] * [upmix::magnitude $ratio]}]
} -result 1.0000

test open-factor-reactive {the load is recovered behind a reactive output impedance} -body {
    set load {201.8 -602.0}
    set ratio [model::cdiv $load [list [expr {201.8 + 57.8}] -610.0]]
    set factor [model::openFactor $ratio {1.0 0.0} {28.9 -4.0}]
    format %.4f [expr {$factor * hypot(201.8, -602.0) / hypot(201.8 + 57.8, -602.0)}]
} -result 1.0000

test measured-missing {a value absent from the log is an error} -body {
    model::measured "idd = -2.0e-02\n" {idd tank}
} -returnCodes error -result {no value of tank in the log}

test measured-found {measure lines are read by name} -body {
    model::measured "idd                 =  -2.1e-02 from=  2.0e-07 to=  2.4e-07\ntank = 1.74\n" {idd tank}
} -result {idd -2.1e-02 tank 1.74}

test complex-value {an AC print gives real and imaginary parts} -body {
    model::complexValue "gain = 9.17e-01,-1.04e-01\nimpedance = 2.89e+01,-3.96e+00\n" impedance
} -result {2.89e+01 -3.96e+00}

test wire-loads {the top's wire loads return to ground} -body {
    set loads [split [model::wireLoads] \n]
    list [llength $loads] [lindex $loads 0] [model::wireLoad out_p]
} -result {10 {cw_rfg_p rfg_p 0 10f} 16f}

test expand-drops-blocks {block files are left to the run's netlist} -body {
    set lines [model::expand [file join $root benches harness.sp]]
    list [llength [lsearch -all -regexp $lines {^\.include}]] \
        [llength [lsearch -all -regexp $lines {^\.subckt upmix }]] \
        [llength [lsearch -all -regexp $lines {^xdut }]]
} -result {0 1 1}

test expand-replaces {the mixer instance can be swapped for the model} -body {
    set lines [model::expand [file join $root benches harness.sp] \
        [list {^xdut\s.*\supmix\s*$} "ndut a b upmix_card"]]
    lsearch -all -inline -regexp $lines {^(xdut|ndut) }
} -result {{ndut a b upmix_card}}

test model-deck {the model deck holds the card and no transistor mixer} -body {
    set text [model::modelDeck header.spice {a1_hl 1.25 leak_hl 1e-4}]
    list [regexp {(?n)^\.model upmix_card upmix_model a1_hl=1.25 leak_hl=0.0001$} $text] \
        [regexp {(?n)^xdut } $text] [regexp {(?n)^ndut } $text] \
        [regexp {(?n)^\.include "[^"]*cells} $text]
} -result {1 0 1 0}

test sample-deck {a sample runs both modes in one deck} -body {
    set sides [model::halves [file join $cases core_pair.spice]]
    set text [model::sampleDeck header.spice cells.spice $sides]
    list [regexp -all {(?n)^op$} $text] [regexp -all {(?n)^alterparam hl_level=0$} $text] \
        [regexp -all {(?n)^print @m} $text]
} -result {2 1 8}

test model-pins {the model instance takes the mixer's pins, vss_core left out} -body {
    set mixer [lsearch -inline -regexp [model::expand [file join $root benches harness.sp]] {^xdut }]
    set text [model::modelDeck header.spice {a1_hl 1.25}]
    regexp {(?n)^ndut (.*) upmix_card$} $text -> nodes
    set expected [lsearch -all -inline -not -exact [lrange $mixer 1 end-1] vss_core]
    expr {$nodes eq [join $expected " "] ? "same" : "model $nodes, mixer $expected"}
} -result same

test block-deck-power-down {the block runs end with the supply current and IF level in power-down} -body {
    set sides [model::halves [file join $cases core_pair.spice]]
    set lines [split [model::blockDeck header.spice cells.spice hl $sides] \n]
    set offset [lsearch -regexp $lines {^wrdata offset_hl}]
    set down [lsearch -exact $lines "alterparam pd_level=1"]
    list [expr {$down > $offset}] [lsearch -exact [lrange $lines $down end] "print idd_pd if_pd"] \
        [llength [lsearch -all -regexp $lines {^\.param .*pd_level=0}]] \
        [llength [lsearch -all -regexp $lines {^vpd pd_src 0 \{pd_level\*vdd\}$}]]
} -result {1 5 1 1}

test step-read {a deck's step comes from its tran lines, not from a comment} -body {
    model::step [file join $cases step_deck.sp]
} -result {8p}

test step-missing {a deck without a tran line is an error} -body {
    model::step [file join $cases step_none.sp]
} -returnCodes error -match glob -result {*no tran line*}

test step-mixed {a deck whose tran lines disagree on the step is an error} -body {
    model::step [file join $cases step_mixed.sp]
} -returnCodes error -match glob -result {*disagree on the step (2p, 8p)}

test step-benches-agree {every bench that the model mirrors has one step} -body {
    lmap bench {convert iip3 leak} {model::step [file join $root benches $bench.sp]}
} -result {10p 5p 6.25p}

test step-follows-benches {the block runs take the steps of the iip3 and leak benches} -body {
    set sides [model::halves [file join $cases core_pair.spice]]
    set text [model::blockDeck header.spice cells.spice hl $sides]
    set tones [model::step [file join $root benches iip3.sp]]
    set known [model::step [file join $root benches leak.sp]]
    list [regexp -all "(?n)^tran $tones 190n 150n\$" $text] [regexp -all "(?n)^tran $known 30n 10n\$" $text]
} -result {1 1}

test control-dropped {a bench body loses its control block} -body {
    set text [model::withoutControl [model::slurp [file join $root benches convert.sp]]]
    list [regexp -nocase {\.control|\.endc|tran } $text] [regexp {(?n)^vrfp } $text]
} -result {0 1}

test parameters-read {the bench's parameter file reads back as a dict} -body {
    model::readParameters [file join $cases model_params.txt]
} -result {a1_hl 1.3117 a3_hl -0.30459 leak_hl 0.00012419}

test parameters-garbled {a parameter line without its value is an error} -body {
    model::readParameters [file join $cases model_params_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line "a3_hl"}

test compression-interpolated {the 1 dB point lies between grid levels} -body {
    format %.2f [model::compressionPoint {-10 -5 0 5} {2.0 1.9 1.5 0.5}]
} -result 2.50

test compression-absent {a curve that never falls 1 dB has no point} -body {
    model::compressionPoint {-10 -5 0} {2.0 1.9 1.5}
} -result {}

test results-read {sweep results read by source, curve, mode and level} -body {
    set results [model::readResults [file join $cases sweep_results.txt]]
    list [dict get $results model gain_level hl -39] [dict keys [dict get $results model p1db hl]] \
        [dict get $results transistors gain_level hl -1]
} -result {2.05 -1.3 0.95}

cleanupTests
file delete -force $scratch
