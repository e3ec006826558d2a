# IF follower placement orders

namespace eval follower_placement {}

# Return drain, gate and source nets of a device
proc follower_placement::nets {device} {
    set table {
        xmfp {vdd out_p if_p}  xmfn {vdd out_n if_n}
        xmsp {if_p ifol vss}   xmsn {if_n ifol vss}
        xmhp {fp ifol vss}     xmhn {fn ifol vss}
        xmwp {if_p hl fp}      xmwn {if_n hl fn}
        xmref {ifol ifol vss}
    }
    return [dict get $table $device]
}

# Return the side (p or n) that a device or net belongs to
proc follower_placement::side {name} {
    if {[regexp {^(xmfp|xmsp|xmhp|xmwp|if_p|fp|out_p)$} $name]} {
        return p
    }
    if {[regexp {^(xmfn|xmsn|xmhn|xmwn|if_n|fn|out_n)$} $name]} {
        return n
    }
    return ""
}

# Return the follower drawn in each isolated p-well, p well on the left
proc follower_placement::wells {} {
    return {p xmfp n xmfn}
}

# Return the owner of each drain strip of the left half of the sink row, outer end first
# Both ends of each half are one-finger drain strips, so that every source strip is shared
# by two fingers and each end finger sits on a diffusion edge of its own side's kind.
proc follower_placement::sink_half {} {
    return {xmhp xmhn xmsp xmsn xmhp xmhn}
}

# Return the drain strip owners of the whole row from the left, reference finger at the centre
proc follower_placement::sink_row {} {
    set half [sink_half]
    return [concat $half xmref [lreverse $half]]
}

# Expand a row of drain strip owners into finger owners from the left
# The reference finger splits the row into two diffusions. An end strip of a diffusion
# serves one finger, an inner strip the finger on either side.
proc follower_placement::fingers {{row {}}} {
    if {![llength $row]} {
        set row [sink_row]
    }
    set centre [lsearch $row xmref]
    set fingers {}
    foreach part [list [lrange $row 0 [expr {$centre - 1}]] [lrange $row [expr {$centre + 1}] end]] \
        last [list 0 1] {
        set end [expr {[llength $part] - 1}]
        foreach owner $part index [lsearch -all $part *] {
            lappend fingers {*}[lrepeat [expr {$index == 0 || $index == $end ? 1 : 2}] $owner]
        }
        if {!$last} {
            lappend fingers xmref
        }
    }
    return $fingers
}

# Expand one half into strip nets from its outer end, drains and shared sources alternating
proc follower_placement::half_strips {half} {
    set strips {}
    foreach owner $half {
        if {[llength $strips]} {
            lappend strips vss
        }
        lappend strips [lindex [nets $owner] 0]
    }
    return $strips
}

# Return the metal2 bar nets across the sink row and switches from the bottom
# The pattern is its own mirror image with p and n swapped, and vss takes the centre bar,
# because only that bar crosses the 10 um reference finger. Each IF net has one bar near
# the centre, which keeps wiring capacitance off the follower outputs, and both bars of
# each finger net cross the 30 um switch fingers.
proc follower_placement::row_bars {} {
    return {vss vss fp vss fn vss if_n vss if_p vss fp vss fn vss vss}
}

# Return the bar nets drawn narrower than their slot, across the row and the followers
# These bars carry at most the base sink's 1.6 mA, half a finger's 2.4 mA or a third of a
# follower's 4 mA, and their capacitance loads the followers, either directly or through
# the finger switch. The vdd bars across the followers carry half of 4 mA and stay whole.
proc follower_placement::narrow_bars {} {
    return {if_p if_n fp fn}
}

# Return the metal2 bar nets across a follower from the bottom
proc follower_placement::well_bars {side} {
    set source [lindex [nets [dict get [wells] $side]] 2]
    return [list $source vdd $source vdd $source]
}
