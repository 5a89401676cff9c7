# Runs every tests/tcl/*.test in a tclsh of its own, JOBS files at a time (the argument, or
# nproc), and reports them in name order; a failed test listed in tests/misses.md is a known
# miss and does not fail the run, any other failure or a file that stops does.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set jobs [expr {[llength $argv] ? [lindex $argv 0] : [exec nproc]}]
if {[llength $argv] > 1 || ![string is digit -strict $jobs] || $jobs < 1} {
    puts "FAIL all.tcl: JOBS '[join $argv]' is not a whole number from 1"
    exit 1
}

# test names in the first column of tests/misses.md's tables
set misses {}
set channel [open [file join $root tests misses.md]]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\|\s*([A-Za-z0-9_.:-]+)\s*\|} $line -> name]} { lappend misses $name }
}
close $channel

# the files, JOBS at a time; each one's output is kept whole
proc start {file} {
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $file]
    incr ::running
}

# An error in a fileevent handler would leave the loop waiting for ever, so a failed read
# ends the file's run and fails it.
proc collect {channel file} {
    try {
        append ::outputs($file) [read $channel]
        if {![eof $channel]} { return }
        fconfigure $channel -blocking 1
    } on error {message} {
        set ::broken($file) $message
    }
    catch {close $channel}
    incr ::running -1
}

set files [lsort [glob -directory $here *.test]]
set pending $files
set running 0
while {[llength $pending] || $running} {
    while {[llength $pending] && $running < $jobs} {
        set outputs([lindex $pending 0]) ""
        start [lindex $pending 0]
        set pending [lrange $pending 1 end]
    }
    vwait running
}

set failed 0
set missed 0
set passed 0
foreach file $files {
    set output [string trimright $outputs($file) "\n"]
    set name [file tail $file]
    if {[info exists broken($file)]} {
        puts $output
        puts "FAIL $name: reading its output failed: $broken($file)"
        incr failed
        continue
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "FAIL $name: no summary (the file stopped)"
        incr failed
        continue
    }
    incr passed $pass
    foreach {line test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$test in $misses} {
            puts "miss $name $test (listed in tests/misses.md)"
            incr missed
        } else {
            puts [join [lsearch -all -inline -regexp [split $output "\n"] "^(====|---- )"] "\n"]
            puts "FAIL $name $test"
            incr failed
        }
    }
    if {$skip > 0} {
        puts "FAIL $name: $skip tests skipped, and a skipped test is not a pass"
        incr failed
    }
    puts "$name: $pass of $total passed"
}
puts "tcltests: $passed passed, $failed failed, $missed known misses"
exit [expr {$failed > 0 || $passed == 0}]
