# ------------------------------------------------------------------------------
# tro_frequency.test  Frequency tables and plot of the TRO benches
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
# Cases are written under build/, never into the work tree
configure -tmpdir [file join $root build tests tro_frequency]
set script [file join $root doc figures tro_frequency.py]
set maker [file join $root tests cases tro_frequency make_good.py]

# A fresh good case in a temporary folder; returns the folder
proc good_case {} {
    set folder [file join [tcltest::temporaryDirectory] tro_frequency_[pid]_[incr ::case_count]]
    file delete -force $folder
    exec python3 $::maker $folder
    return $folder
}
set case_count 0

# Exit status and output of the script on a folder
proc run_script {folder args} {
    set status [catch {exec python3 $::script $folder {*}$args 2>@1} output]
    return [list $status $output]
}

proc edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

test good-tables "the tables carry each corner's figures, rounded to 0.01 MHz" -body {
    lassign [run_script [good_case]] status output
    list $status [regexp {\* - tt, 1.20 V, 27 C\n     - 280.00\n     - 231.30} $output] \
        [regexp {\* - ss, 1.08 V, 125 C\n     - 168.00} $output]
} -result {0 1 1}

test good-plot "the plot holds three series for each of the five corners" -body {
    set folder [good_case]
    set svg [file join $folder plot.svg]
    run_script $folder $svg
    set channel [open $svg]
    set text [read $channel]
    close $channel
    regexp -all {<polyline } $text
} -result 15

test missing-log "a missing run log fails" -body {
    set folder [good_case]
    file delete [file join $folder sensitivity fs run.log]
    lassign [run_script $folder] status output
    list $status [string match "*no run log*sensitivity*fs*" $output]
} -result {1 1}

test garbled-value "a garbled frequency fails" -body {
    set folder [good_case]
    edit [file join $folder length ff run.log] "freq03 = " "freq03 = x"
    lassign [run_script $folder] status output
    list $status [string match "*is not a number*" $output]
} -result {1 1}

test missing-code "a code left out fails" -body {
    set folder [good_case]
    edit [file join $folder length ss run.log] "freq75 = " "* left out: "
    lassign [run_script $folder] status output
    list $status [string match "*no Length \\\[5\\\] at Sensitivity 7*" $output]
} -result {1 1}

test unparsed-line "a freq line out of form fails" -body {
    set folder [good_case]
    edit [file join $folder sensitivity tt run.log] "freq37 = " "freq3x7 = "
    lassign [run_script $folder] status output
    list $status [string match "*unparsed line*" $output]
} -result {1 1}

test zero-frequency "a frequency of zero fails" -body {
    set folder [good_case]
    edit [file join $folder sensitivity sf run.log] "freq07 = 112.2000" "freq07 = 0.0"
    lassign [run_script $folder] status output
    list $status [string match "*not above 0*" $output]
} -result {1 1}

test no-folder "a folder that does not exist fails" -body {
    lassign [run_script [file join $root nokit_spec]] status output
    list $status [string match "*no run log*" $output]
} -result {1 1}

file delete -force [tcltest::temporaryDirectory]
cleanupTests
