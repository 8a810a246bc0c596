# ------------------------------------------------------------------------------
# cost.test  Core-time script of the TRO (bench/cost/time_tro.sh)
# ------------------------------------------------------------------------------
# Each case copies the script and its deck into a small tree under build/,
# with stand-in netlists, and puts a stand-in ngspice first on PATH, so no
# simulation runs.
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
configure -tmpdir [file join $root build tests cost]
set case_count 0

# A tree with the script, its deck and both netlists; returns its folder
proc tree {} {
    set folder [file join [tcltest::temporaryDirectory] tree_[pid]_[incr ::case_count]]
    file delete -force $folder
    file mkdir [file join $folder bench cost] [file join $folder netlist] \
        [file join $folder build signoff tro netlists] [file join $folder bin]
    foreach name {time_tro.sh tro_77.spice} {
        file copy [file join $::root bench cost $name] [file join $folder bench cost $name]
    }
    foreach path {netlist/tro.spice build/signoff/tro/netlists/tro.spice} {
        set channel [open [file join $folder $path] w]
        puts $channel ".subckt tro EN LEN0 LEN1 LEN2 SEN0 SEN1 SEN2 CLK VDD VSS\n.ends"
        close $channel
    }
    return $folder
}

# A stand-in ngspice that runs the given shell lines
proc fake_ngspice {folder lines} {
    set path [file join $folder bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$lines"
    close $channel
    file attributes $path -permissions 0755
}

# Exit status and output of the script in a tree
proc run_cost {folder args} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder bin]:$saved
    set status [catch {exec bash [file join $folder bench cost time_tro.sh] {*}$args 2>@1} output]
    set ::env(PATH) $saved
    return [list $status $output]
}

# The core time is the stand-in's 1 s sleep, so the cost per simulated ns of
# the 100 ns run is 0.010 to 0.015 s by hand
test hand-check "one second over 100 ns is 0.01 s per simulated ns" -body {
    set folder [tree]
    fake_ngspice $folder "sleep 1\necho 'freq_mhz = 34.75'"
    lassign [run_cost $folder extracted 50 0] status output
    set found [regexp {extracted cap 50 ps: 34.750 MHz, ([0-9.]+) s, ([0-9.]+) s per simulated ns} \
        $output - seconds per_ns]
    list $status $found [expr {$found && $seconds >= 1.0 && $seconds < 1.5}] \
        [expr {$found && $per_ns >= 0.010 && $per_ns <= 0.015}]
} -result {0 1 1 1}

test cap-set "the deck is run at the cap given" -body {
    set folder [tree]
    fake_ngspice $folder "echo 'freq_mhz = 46.6'"
    run_cost $folder schematic 20 0
    set channel [open [file join $folder build cost schematic_20 run.sp]]
    set text [read $channel]
    close $channel
    list [regexp -line {^\.param cap_ps = 20$} $text] [regexp -line {^\.param cap_ps = 50$} $text]
} -result {1 0}

test unknown-view "a view other than extracted or schematic fails" -body {
    set folder [tree]
    fake_ngspice $folder "echo 'freq_mhz = 46.6'"
    lassign [run_cost $folder layout 50 0] status output
    list $status [string match "*unknown view layout*" $output]
} -result {1 1}

test cap-garbled "a cap that is not a whole number of ps fails" -body {
    set folder [tree]
    fake_ngspice $folder "echo 'freq_mhz = 46.6'"
    lassign [run_cost $folder extracted 5x 0] status output
    lassign [run_cost $folder extracted 0 0] status0 output0
    list $status [string match "*step cap 5x*" $output] $status0
} -result {1 1 1}

test missing-netlist "a missing extracted netlist fails" -body {
    set folder [tree]
    fake_ngspice $folder "echo 'freq_mhz = 46.6'"
    file delete [file join $folder build signoff tro netlists tro.spice]
    lassign [run_cost $folder extracted 50 0] status output
    list $status [string match "*no netlist build/signoff/tro/netlists/tro.spice*" $output]
} -result {1 1}

test ngspice-fails "an ngspice that exits non-zero fails the run" -body {
    set folder [tree]
    fake_ngspice $folder "echo 'freq_mhz = 46.6'\nexit 1"
    lassign [run_cost $folder extracted 50 0] status output
    list $status [string match "*ngspice failed*" $output]
} -result {1 1}

foreach {name lines} {
    no-frequency  {echo 'Note: nothing measured'}
    garbled       {echo 'freq_mhz = abc'}
    negative      {echo 'freq_mhz = -5'}
    zero          {echo 'freq_mhz = 0'}
    error-line    {echo 'freq_mhz = 46.6'; echo 'Error: measure t_b failed'}
} {
    test frequency-$name "a run with $name in its log fails" -body {
        set folder [tree]
        fake_ngspice $folder $lines
        lassign [run_cost $folder extracted 50 0] status output
        list $status [string match "*no frequency*" $output]
    } -result {1 1}
}

cleanupTests
