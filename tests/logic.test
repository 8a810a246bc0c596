# ------------------------------------------------------------------------------
# logic.test  Gate rows, decoders and output buffer in Magic
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require nonaring

set cell_count 0

proc draw {generator args} {
    incr ::cell_count
    load logic_cell_$::cell_count -silent
    return [nonaring::$generator {*}$args]
}

# Error code and message of a call that must fail
proc failure {script} {
    incr ::cell_count
    load logic_cell_$::cell_count -silent
    if {![catch {uplevel #0 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Types that carry each pin layer
set carries(m1) m1,pc,ndc,pdc,psc,nsc,via1
set carries(m2) m2,via1,via2
set carries(m3) m3,via2,via3

# Node under the middle of a pin
proc pin_node {cell name} {
    lassign [dict get $cell pins $name] layer rect
    lassign [nonaring::rect_center $rect] x y
    box [nonaring::um $x] [nonaring::um $y] [nonaring::um [expr {$x + 1}]] [nonaring::um [expr {$y + 1}]]
    select clear
    select area $::carries($layer)
    set node [getnode]
    select clear
    return $node
}

proc drc_count {} {
    select top cell
    drc check
    drc catchup
    return [lindex [drc listall count total] 0]
}

# ------------------------------------------------------------------------------
# Slot assignment (no drawing)
# ------------------------------------------------------------------------------
test slots-share "nets whose spans do not overlap share a slot" -body {
    nonaring::assign_slots t {{a south 0 100} {b south 200 300}} 2 50
} -result {a {south 0} b {south 0}}

test slots-share-reversed "the same nets given in the other order" -body {
    nonaring::assign_slots t {{b south 200 300} {a south 0 100}} 2 50
} -result {a {south 0} b {south 0}}

test slots-gap "nets closer than the gap take two slots" -body {
    nonaring::assign_slots t {{a south 0 100} {b south 149 300}} 2 50
} -result {a {south 0} b {south 1}}

test slots-gap-met "nets exactly the gap apart share a slot" -body {
    nonaring::assign_slots t {{a south 0 100} {b south 150 300}} 2 50
} -result {a {south 0} b {south 0}}

test slots-either-zone "a net that reaches both zones takes the one with the lower free slot" -body {
    nonaring::assign_slots t {{a south 0 300} {b {south north} 100 200}} 2 50
} -result {a {south 0} b {north 0}}

test slots-either-zone-tie "a tie goes to the south zone" -body {
    nonaring::assign_slots t {{b {south north} 100 200}} 2 50
} -result {b {south 0}}

test slots-too-few "too few slots names the parameter and the zone" -body {
    failure {nonaring::assign_slots t {{a north 0 300} {b north 100 200}} 1 50}
} -match glob -result [list {NONARING PARAM t tracks} "*too few slots in the north zone for net b"]

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------
test plan-kind "a gate kind that is not drawn is refused" -body {
    failure {nonaring::check_plan t {g1 nor {A a B b Y y}}}
} -match glob -result [list {NONARING PARAM t plan} "*kind nor is not drawn*"]

test plan-three-inputs "a NAND with three inputs is refused, naming the input count" -body {
    failure {nonaring::check_plan t {g1 nand {A a B b C c Y y}}}
} -match glob -result [list {NONARING PARAM t plan} "*(3 inputs given)"]

test plan-missing-pin "an inverter without its output is refused" -body {
    failure {nonaring::check_plan t {g1 inverter {A a}}}
} -match glob -result [list {NONARING PARAM t plan} "*(0 inputs given)"]

test plan-odd "pins and nets must pair up" -body {
    failure {nonaring::check_plan t {g1 inverter {A a Y}}}
} -match glob -result [list {NONARING PARAM t plan} "*must come in pairs"]

test plan-duplicate "a gate named twice is refused" -body {
    failure {nonaring::check_plan t {g1 inverter {A a Y b} g1 inverter {A b Y c}}}
} -match glob -result [list {NONARING PARAM t plan} "*named twice"]

test plan-empty "an empty plan is refused" -body {
    failure {nonaring::check_plan t {}}
} -match glob -result [list {NONARING PARAM t plan} "*one gate or more"]

test row-a-and-b "a net on a NAND A input and a NAND B input is refused" -body {
    failure {nonaring::gate_row t {g1 nand {A a B b Y c} g2 nand {A c B c Y d}} \
                 [nonaring::logic_sizes] {} 2 0}
} -match glob -result [list {NONARING PARAM t plan} "*net c joins a NAND A input and a NAND B input*"]

test row-zone-unreachable "a zone that a pin cannot reach is refused" -body {
    failure {nonaring::gate_row t {g1 nand {A a B b Y c} g2 inverter {A a Y d}} \
                 [nonaring::logic_sizes] {a south} 2 0}
} -match glob -result [list {NONARING PARAM t zones} "*net a is set to the south zone*"]

# ------------------------------------------------------------------------------
# Decoder and buffer parameters
# ------------------------------------------------------------------------------
foreach {generator fewest} {length_decoder 7 sensitivity_decoder 5} {
    test $generator-tracks-short "$generator needs $fewest track slots" -body {
        failure [list nonaring::$generator -tracks [expr {$fewest - 1}]]
    } -match glob -result [list [list NONARING PARAM $generator tracks] "*too few slots*"]

    test $generator-tracks-garbled "$generator rejects a track count that is not a whole number" -body {
        failure [list nonaring::$generator -tracks 2.5]
    } -match glob -result [list [list NONARING PARAM $generator tracks] "*not a whole number*"]

    test $generator-origin "$generator sits on its VSS rail at y = 0" -body {
        failure [list nonaring::$generator -y 1.0]
    } -match glob -result [list [list NONARING PARAM $generator y] "*must be 0*"]

    test $generator-off-grid "$generator rejects an origin off the grid" -body {
        failure [list nonaring::$generator -x 0.0025]
    } -match glob -result [list [list NONARING PARAM $generator x] "*off the 0.005 um grid*"]

    test $generator-unknown "$generator rejects an unknown parameter" -body {
        failure [list nonaring::$generator -inputs 3]
    } -match glob -result [list [list NONARING PARAM $generator inputs] "*is not a parameter*"]
}

test output_buffer-fingers-empty "output_buffer needs a stage" -body {
    failure {nonaring::output_buffer -fingers {}}
} -match glob -result [list {NONARING PARAM output_buffer fingers} "*one entry or more*"]

test output_buffer-fingers-zero "output_buffer rejects a stage of no fingers" -body {
    failure {nonaring::output_buffer -fingers {2 0}}
} -match glob -result [list {NONARING PARAM output_buffer fingers} "*below 1"]

test output_buffer-wn-below "output_buffer rejects wn just below 0.15 um" -body {
    failure {nonaring::output_buffer -wn 0.145}
} -match glob -result [list {NONARING PARAM output_buffer wn} "*below the minimum width*"]

test output_buffer-l-below "output_buffer rejects l just below 0.13 um" -body {
    failure {nonaring::output_buffer -l 0.125}
} -match glob -result [list {NONARING PARAM output_buffer l} "*below the minimum length*"]

test output_buffer-origin "output_buffer sits on its VSS rail at y = 0" -body {
    failure {nonaring::output_buffer -y 0.5}
} -match glob -result [list {NONARING PARAM output_buffer y} "*must be 0*"]

# ------------------------------------------------------------------------------
# Drawn cells: every port on a node of its own, and no Magic DRC error
# ------------------------------------------------------------------------------
foreach {generator ports} [list \
        length_decoder [nonaring::length_decoder_ports] \
        sensitivity_decoder [nonaring::sensitivity_decoder_ports] \
        output_buffer {A Y VDD VSS}] {
    test $generator-ports "$generator ports lie on distinct nodes, and Magic finds no DRC error" -body {
        set cell [draw $generator]
        set nodes {}
        foreach port $ports {
            lappend nodes [pin_node $cell $port]
        }
        set shared {}
        foreach node [lsort -unique $nodes] {
            if {$node eq "" || [llength [lsearch -all -exact $nodes $node]] > 1} {
                lappend shared $node
            }
        }
        list $shared [drc_count]
    } -result {{} 0}
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
test decoder-netlists-current "the committed decoder netlists are what the plans give" -body {
    set folder [file join [tcltest::temporaryDirectory] decoders_[pid]]
    file mkdir $folder
    exec tclsh [file join $root netlist decoders.tcl] $folder
    set stale {}
    foreach name {length_decoder sensitivity_decoder} {
        set channel [open [file join $folder $name.spice]]
        set fresh [read $channel]
        close $channel
        set channel [open [file join $root netlist $name.spice]]
        set committed [read $channel]
        close $channel
        if {$fresh ne $committed} {
            lappend stale $name
        }
    }
    file delete -force $folder
    set stale
} -result {}

test decoder-netlists-missing-folder "the netlist writer fails on a missing folder" -body {
    catch {exec tclsh [file join $root netlist decoders.tcl] [file join $root nokit_folder]} message
    set message
} -match glob -result "*no folder*"

cleanupTests
