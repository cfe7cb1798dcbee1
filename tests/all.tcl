# runs every tests/*.test in its own tclsh and adds up the counts
# a failure named in tests/misses is a listed miss: counted, printed, not fatal

set here [file dirname [file normalize [info script]]]
set misses [dict create]
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set handle [open $missfile r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

set passed 0
set failed 0
set failures {}
set broken {}
set only [lindex $argv 0]
foreach file [lsort [glob -directory $here *.test]] {
    if {$only ne "" && ![string match *$only* [file tail $file]]} {
        continue
    }
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        # a file that stops before its summary counts as one failure
        puts $output
        puts [format "%-24s did not finish" [file tail $file]]
        incr failed
        lappend broken [file tail $file]
        continue
    }
    incr passed $pass
    incr failed $fail
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failures $name
        }
    }
    if {$fail || $skip} {
        puts $output
    }
    puts [format "%-24s %3d passed %3d failed %3d skipped  %5.1f s" [file tail $file] $pass $fail $skip $seconds]
}

set unlisted {}
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
foreach name $unlisted {
    puts "failed: $name"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $broken]}]
