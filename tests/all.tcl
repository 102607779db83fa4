# ==========================================================================
# all.tcl : run every tcltest file in tests/
# ==========================================================================

# Each file runs in its own tclsh and ends with cleanupTests, whose summary
# line is read back. A file that prints no summary counts as one failure.

set test_dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach test_file [lsort [glob -directory $test_dir *.test]] {
    set name [file tail $test_file]
    catch {exec [info nameofexecutable] $test_file 2>@1} output
    puts $output
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> file_passed file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
    } else {
        puts "$name: no summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
