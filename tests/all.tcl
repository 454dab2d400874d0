# ----------------------------------------------------------------------
# all.tcl  Runs every tcltest file under tests/
# ----------------------------------------------------------------------
# Each file runs in its own tclsh, so a crash in one file is counted as
# a failure and cannot hide the others.

set test_dir [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $test_dir *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $test_dir"
    exit 1
}

set passed  0
set failed  0
set skipped 0
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed  $pass
    incr failed  $fail
    incr skipped $skip
    if {$status != 0 && $fail == 0} {
        puts "$name: exited with an error, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {($failed > 0 || $passed == 0) ? 1 : 0}]
