# Test runner

set here [file dirname [file normalize [info script]]]

# Read the listed misses
set misses {}
set path [file join $here misses.txt]
if {[file exists $path]} {
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

set passed 0
set failures {}
set started [clock milliseconds]

# Run each test file in its own tclsh
foreach file [lsort [glob -directory $here *.test]] {
    set tail [file tail $file]
    puts "== $tail"
    set summary 0
    set channel [open |[list [info nameofexecutable] $file -verbose pe 2>@1] r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr passed
            puts "   pass $name"
            continue
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failures $name
        }
        if {[regexp "^$tail:\tTotal" $line]} {
            set summary 1
        }
        puts $line
    }
    # A file that crashes or never reports counts as one failure.
    if {[catch {close $channel} message] || !$summary} {
        puts "$tail did not finish: $message"
        lappend failures $tail
    }
}

# Report listed misses and the totals
set unlisted {}
foreach name $failures {
    if {![dict exists $misses $name]} {
        lappend unlisted $name
    }
}
dict for {name reason} $misses {
    set state [expr {$name in $failures ? "failed" : "did not fail"}]
    puts "listed miss $name ($state): $reason"
}
if {[llength $unlisted]} {
    puts "unlisted failures: [join $unlisted {, }]"
}
puts "took [expr {([clock milliseconds] - $started) / 1000.0}] s"
puts "$passed passed, [llength $failures] failed"
exit [expr {[llength $unlisted] > 0}]
