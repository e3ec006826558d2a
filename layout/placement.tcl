# Mixer core placement orders

namespace eval placement {}

# Return drain, gate and source nets of a device
proc placement::nets {device} {
    set table {
        xm1a {dp rfg_p sp}  xm1b {dp rfg_p sp}
        xm2a {dn rfg_n sn}  xm2b {dn rfg_n sn}
        xmsp {sp itail vss} xmsn {sn itail vss}
        xmhp {fp itail vss} xmhn {fn itail vss}
        xmref {xd itail vss}
        xmcp {itail rfg_p xd} xmcn {itail rfg_n xd}
        xmwp {sp hl fp}     xmwn {sn hl fn}
        xmlp {da lp db}
        xq1 {out_p log_p dp} xq2 {out_n log_n dp}
        xq3 {out_p log_n dn} xq4 {out_n log_p dn}
    }
    return [dict get $table $device]
}

# Return the side (p or n) that a device belongs to
proc placement::side {device} {
    if {[regexp {^(xm1|xmsp|xmhp|xmwp|xra|xq1|xq2)} $device]} {
        return p
    }
    if {[regexp {^(xm2|xmsn|xmhn|xmwn|xrc|xq3|xq4)} $device]} {
        return n
    }
    return ""
}

# Return the RF pair halves, rows from the top and columns from the left
proc placement::rf_quarters {} {
    return {{xm1a xm2a} {xm2b xm1b}}
}

# Return the owner of each drain strip in a quad well, dummies at the ends
proc placement::quad_well {well} {
    switch -- $well {
        p {return {dummy xq1 xq2 xq2 xq1 xq1 xq2 xq2 xq1 dummy}}
        n {return {dummy xq3 xq4 xq4 xq3 xq3 xq4 xq4 xq3 dummy}}
    }
    error "unknown quad well $well"
}

# Return the sink owning each drain strip of one half of the sink row, from its outer end
# The reference diode sits between the halves.
# Both ends of a half are one-finger drain strips, so that every source strip is shared by two
# fingers. An unshared outer source strip drops half as much along its 50 um of metal1, which let
# an end finger run about 3% above the others and gave its sink 20 uA more than the other side.
# The left half ends on xmhp and the right half on xmhn, so the end dummies' drains load fp and
# fn alike. With all four on fp, the extracted iip3 bench at tt read 11 dB more LO and 24 dB more
# second harmonic at the IF in high-linearity mode than with this order. The low-power sinks take
# the same place in both halves, and the two sides sit at the same total distance from the middle.
proc placement::sink_half {half} {
    switch -- $half {
        left {return {xmhp xmhn xmhp xmhn xmsp xmsn xmhp}}
        right {return {xmhn xmhn xmhp xmhp xmsp xmsn xmhn}}
    }
    error "unknown sink half $half"
}

# Return the whole sink row by drain strip from the left, with the reference diode at its centre
proc placement::sink_row {} {
    return [concat [sink_half left] xmref [lreverse [sink_half right]]]
}

# Expand one half into strip nets and finger gates from its outer end
# A dummy finger at each end, gate and outer strip on vss, puts every active finger's
# diffusion edge one finger away, so the end fingers see the same diffusion as their neighbours.
proc placement::half_strips {half} {
    set strips {vss}
    foreach owner [sink_half $half] {
        if {[llength $strips] > 1} {
            lappend strips vss
        }
        lappend strips [lindex [nets $owner] 0]
    }
    lappend strips vss
    set gates [concat vss [lrepeat [expr {[llength $strips] - 3}] itail] vss]
    return [list $strips $gates]
}

# Return the fingers on each drain strip of the sink row
# Both halves have as many strips, so the left one sets the weights of each.
proc placement::sink_fingers {} {
    set half [lmap owner [sink_half left] {expr {2}}]
    lset half 0 1
    lset half end 1
    return [concat $half 1 $half]
}

# Return the degeneration row from the left, shunt at the centre
proc placement::resistor_row {} {
    return {xra1 xra2 xrb1 xmlp xrb2 xrc1 xrc2}
}

# Expand a quad well into finger gates and strip nets, left to right
proc placement::quad_fingers {well} {
    set slots [quad_well $well]
    set source [lindex [nets [lindex $slots 1]] 2]
    set gates {}
    set strips [list $source]
    foreach owner $slots {
        if {$owner eq "dummy"} {
            lappend gates $source
            lappend strips $source
            continue
        }
        lassign [nets $owner] drain gate
        lappend gates $gate $gate
        lset strips end $source
        lappend strips $drain $source
    }
    return [list $gates $strips]
}
