# Runs every tests/tcl/*.test in a tclsh of its own; a failed test listed in tests/misses.md
# is a known miss and does not fail the run, any other failure or a file that stops does.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

# test names in the first column of tests/misses.md's tables
set misses {}
set channel [open [file join $root tests misses.md]]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\|\s*([A-Za-z0-9_.:-]+)\s*\|} $line -> name]} { lappend misses $name }
}
close $channel

set failed 0
set missed 0
set passed 0
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    set name [file tail $file]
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
