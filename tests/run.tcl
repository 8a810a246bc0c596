# ------------------------------------------------------------------------------
# run.tcl  Test runner: generator tests in Magic
# ------------------------------------------------------------------------------
# Runs each test file of a folder (default tests) in batch Magic, reads
# tcltest's totals and prints one closing line. A file whose totals cannot be
# read counts as a failure, and so does a skipped test.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

set folder [expr {$argc ? [lindex $argv 0] : "tests"}]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $files]} {
    puts "$folder: no test files"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
foreach file $files {
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile layout/run.tcl $file < /dev/null 2>@1
    } output]
    set totals [regexp -all -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    set failing 0
    foreach line [split $output \n] {
        if {[regexp {^==== \S+ .*FAILED$} $line]} {
            set failing 1
        }
        if {$failing || [regexp {^(\+\+\+\+|Test file error|error in )} $line]} {
            puts $line
        }
        if {[regexp {^==== \S+ FAILED$} $line]} {
            set failing 0
        }
    }
    if {[llength $totals] != 5} {
        puts "$file: no tcltest totals (exit status $status)"
        puts [string range $output end-2000 end]
        incr failed
        continue
    }
    lassign $totals - total pass skip fail
    puts "$file: $total tests, $pass passed, $skip skipped, $fail failed"
    incr passed $pass
    incr failed $fail
    if {$skip} {
        puts "$file: skipped tests count as failed"
        incr failed $skip
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
