# Macro abstract tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout abstract.tcl]

proc slurp {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

puts "pins on the macro's edge"

test edge-1 {pins are read with their shapes, obstructions left out} -body {
    set macro [abstract::read [slurp abstract_pins.lef]]
    list [dict keys [dict get $macro pins]] [llength [dict get $macro pins c]] [dict get $macro origin]
} -result {{a b c d} 2 {1.000 2.000}}

test edge-2 {a pin whose metal stays inside, or whose well alone meets the edge, is off the edge} -body {
    abstract::offEdge [slurp abstract_pins.lef]
} -result {b c}

test edge-3 {an abstract with no size is refused} -body {
    abstract::offEdge [string map {SIZE SIZES} [slurp abstract_pins.lef]]
} -returnCodes error -result {no SIZE line}

test edge-4 {a rectangle that cannot be read is refused} -body {
    abstract::offEdge [string map {{RECT 2.000 3.000 3.000 4.000 ;} {RECT 2.000 3.000 ;}} [slurp abstract_pins.lef]]
} -returnCodes error -result {pin b: unreadable line "RECT 2.000 3.000 ;"}

cleanupTests
