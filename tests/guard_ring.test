# ------------------------------------------------------------------------------
# guard_ring.test  Guard ring check on good and broken GDS cases
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
# Cases are written under build/, never into the work tree
configure -tmpdir [file join $root build tests guard_ring]
set script [file join $root checks guard_ring.py]
set maker [file join $root tests cases guard_ring make_cases.py]

# The check needs KLayout's Python, so a missing PYTHON_EXE fails every test
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# Path of a case, the cases being written on first use
proc case {name} {
    set folder [file join [tcltest::temporaryDirectory] cases]
    if {![file exists [file join $folder two_cells.gds]]} {
        file delete -force $folder
        exec [python] $::maker $folder 2>@1
    }
    return [file join $folder $name.gds]
}

# Exit status and output of the check. A check that cannot be started is an error.
proc check {args} {
    set status [catch {exec [python] $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc summary {output} {
    lindex [split [string trim $output] \n] end
}

# ==============================================================================
# Passing layouts
# ==============================================================================
test good "the good layout passes" -body {
    lassign [check [case good]] status output
    list $status [string match "*, 0 failing" [summary $output]]
} -result {0 1}

# Counted from make_cases.py: base() draws one NMOS and one PMOS device, each a
# single GatPoly strip across its own Activ, so 2 gates (1 nmos, 1 pmos). It
# adds one p+ ring around the NMOS and one n+ ring around the PMOS, so 2 rings
# (1 p+, 1 n+).
test good-count "the summary of the good layout matches the hand count" -body {
    lassign [check [case good]] status output
    summary $output
} -result {guard_ring: good: 2 gates (1 nmos, 1 pmos), 2 rings (1 p+, 1 n+), 0 failing}

test pieces-abut "rings of four abutting rectangles pass" -body {
    lassign [check [case pieces_abut]] status output
    list $status [summary $output]
} -result {0 {guard_ring: pieces_abut: 2 gates (1 nmos, 1 pmos), 2 rings (1 p+, 1 n+), 0 failing}}

test centred-cuts "cut rows centred as Magic places them pass" -body {
    lassign [check [case centred_cuts]] status output
    list $status [summary $output]
} -result {0 {guard_ring: centred_cuts: 2 gates (1 nmos, 1 pmos), 2 rings (1 p+, 1 n+), 0 failing}}

test hierarchy "rings drawn in a subcell pass" -body {
    lassign [check [case hierarchy]] status output
    list $status [summary $output]
} -result {0 {guard_ring: hierarchy: 2 gates (1 nmos, 1 pmos), 2 rings (1 p+, 1 n+), 0 failing}}

test nested "a bare inner ring passes when the outer ring is good" -body {
    lassign [check [case nested]] status output
    list $status [summary $output]
} -result {0 {guard_ring: nested: 2 gates (1 nmos, 1 pmos), 3 rings (2 p+, 1 n+), 0 failing}}

# ==============================================================================
# Broken rings
# ==============================================================================
# The break is 5 nm high at y 2.000 um on the left side (x 0 to 0.30 um)
test gap-5nm "a 5 nm break is reported as an open ring on the broken side" -body {
    lassign [check [case gap_5nm]] status output
    set found [regexp {nmos gate at \(2.020, 2.020\) um: p\+ ring open at \(([-0-9.]+), ([-0-9.]+)\) um} \
        $output - x y]
    list $status $found [expr {$found && $x >= 0 && $x <= 0.30 && abs($y - 2.0) < 0.01}] \
        [string match "*, 1 failing" [summary $output]]
} -result {1 1 1 1}

# The bottom side meets the right side only at (3.74, 0.30) um
test corner-touch "a ring closed only through a corner point is open there" -body {
    lassign [check [case corner_touch]] status output
    list $status [string match "*nmos gate at (2.020, 2.020) um: p+ ring open at (3.740, 0.300) um*" $output] \
        [summary $output]
} -result {1 1 {guard_ring: corner_touch: 2 gates (1 nmos, 1 pmos), 1 rings (0 p+, 1 n+), 1 failing}}

# Cuts are removed on the right side of the n+ ring (x 9.74 to 10.04 um)
test contacts-removed "a side without cuts is reported on that side" -body {
    lassign [check [case contacts_removed]] status output
    set found [regexp {pmos gate at \(8.020, 2.020\) um: n\+ ring has no contact over a stretch from \(([-0-9.]+), ([-0-9.]+)\) to \(([-0-9.]+), ([-0-9.]+)\) um} \
        $output - x1 y1 x2 y2]
    list $status $found [expr {$found && $x1 >= 9.5 && $x2 <= 10.04 && $y2 - $y1 > 3.0}] \
        [string match "*, 1 failing" [summary $output]]
} -result {1 1 1 1}

# The missing cut was at x 2.11 to 2.27 um on the bottom side (y 0 to 0.30 um)
test one-cut-missing "a single missing cut is reported where it was" -body {
    lassign [check [case one_cut_missing]] status output
    set found [regexp {nmos gate at \(2.020, 2.020\) um: p\+ ring has no contact over a stretch from \(([-0-9.]+), ([-0-9.]+)\) to \(([-0-9.]+), ([-0-9.]+)\) um} \
        $output - x1 y1 x2 y2]
    list $status $found [expr {$found && $x1 >= 2.11 && $x2 <= 2.27 && $y1 >= 0 && $y2 <= 0.30}]
} -result {1 1 1}

# Metal1 is removed over the top side of the p+ ring (y 3.74 to 4.04 um)
test metal1-missing "a side without Metal1 is reported on that side" -body {
    lassign [check [case metal1_missing]] status output
    set found [regexp {nmos gate at \(2.020, 2.020\) um: p\+ ring has no Metal1 over a stretch from \(([-0-9.]+), ([-0-9.]+)\) to \(([-0-9.]+), ([-0-9.]+)\) um} \
        $output - x1 y1 x2 y2]
    list $status $found [expr {$found && $y1 >= 3.74 && $y2 <= 4.04 && $x2 - $x1 > 3.0}] \
        [string match "*, 1 failing" [summary $output]]
} -result {1 1 1 1}

test nested-outer-bad "a good inner ring passes when the outer ring is bad" -body {
    lassign [check [case nested_outer_bad]] status output
    list $status [summary $output]
} -result {0 {guard_ring: nested_outer_bad: 2 gates (1 nmos, 1 pmos), 3 rings (2 p+, 1 n+), 0 failing}}

test nested-bad "the innermost ring's faults are reported when no ring passes" -body {
    lassign [check [case nested_bad]] status output
    list $status [string match "*p+ ring has no contact over a stretch from (0.700, 0.700) to (3.340, 3.340) um*" $output]
} -result {1 1}

test swapped "rings of the wrong type fail both gates" -body {
    lassign [check [case swapped]] status output
    list $status [string match "*nmos gate at (2.020, 2.020) um: no p+ ring*" $output] \
        [string match "*pmos gate at (8.020, 2.020) um: no n+ ring*" $output] \
        [string match "*, 2 failing" [summary $output]]
} -result {1 1 1 1}

test ring-missing "a PMOS without an n+ ring fails" -body {
    lassign [check [case ring_missing]] status output
    list $status [string match "*pmos gate at (8.020, 2.020) um: no n+ ring*" $output] \
        [string match "*nmos gate*" $output] [string match "*, 1 failing" [summary $output]]
} -result {1 1 0 1}

test gate-on-well-edge "a gate across the NWell edge fails" -body {
    lassign [check [case gate_on_well_edge]] status output
    list $status [string match "*gate at (2.020, 2.020) um: gate crosses the NWell edge*" $output] \
        [summary $output]
} -result {1 1 {guard_ring: gate_on_well_edge: 2 gates (0 nmos, 1 pmos), 2 rings (1 p+, 1 n+), 1 failing}}

# ==============================================================================
# Inputs the check cannot judge
# ==============================================================================
test no-gate "a layout without gates fails" -body {
    lassign [check [case no_gate]] status output
    list $status [string match "*no gate, nothing to check*" $output]
} -result {1 1}

test no-ring-layer "a layout without taps fails" -body {
    lassign [check [case no_ring_layer]] status output
    list $status [string match "*no ring layer*" $output]
} -result {1 1}

test two-cells "two top cells without --cell fail" -body {
    lassign [check [case two_cells]] status output
    list $status [string match "*2 top cells (ring_a, ring_b)*" $output]
} -result {1 1}

test two-cells-chosen "a top cell chosen with --cell is checked" -body {
    lassign [check [case two_cells] --cell ring_b] status output
    list $status [summary $output]
} -result {0 {guard_ring: ring_b: 2 gates (1 nmos, 1 pmos), 2 rings (1 p+, 1 n+), 0 failing}}

test unknown-cell "an unknown cell name fails" -body {
    lassign [check [case two_cells] --cell no_such_cell] status output
    list $status [string match "*no cell no_such_cell*" $output]
} -result {1 1}

test missing-gds "a GDS path that does not exist fails" -body {
    lassign [check [file join [tcltest::temporaryDirectory] no_such.gds]] status output
    list $status [string match "*no GDS file*" $output]
} -result {1 1}

test garbled-gds "a file that is not a GDS stream fails" -body {
    set path [file join [tcltest::temporaryDirectory] garbled.gds]
    set channel [open $path w]
    puts $channel "not a GDS stream"
    close $channel
    lassign [check $path] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test no-argument "a call without a GDS fails" -body {
    lassign [check] status output
    list $status [string match "*usage: guard_ring.py GDS*" $output]
} -result {1 1}

file delete -force [tcltest::temporaryDirectory]
cleanupTests
