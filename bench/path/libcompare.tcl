# ------------------------------------------------------------------------------
# libcompare.tcl  Chain delay against the sum of Liberty delays
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here fpath.tcl]

namespace eval libcompare {
    variable here $::here

    # Liberty corners of the kit and the matching simulation conditions
    #          name     file                                   process vdd  temp
    variable corners {
        typical sg13g2_stdcell_typ_1p20V_25C.lib   tt 1.20  25
        slow    sg13g2_stdcell_slow_1p08V_125C.lib ss 1.08 125
        fast    sg13g2_stdcell_fast_1p32V_m40C.lib ff 1.32 -40
    }

    # Largest accepted departure of the chain delay from Liberty, either edge
    variable tolerance 0.15
}

# ------------------------------------------------------------------------------
# Liberty timing of the chain
# ------------------------------------------------------------------------------
proc libcompare::levels {tied} {
    set levels {}
    foreach {pin level} $tied {
        lappend levels $pin [expr {$level eq "high" ? 1 : 0}]
    }
    return $levels
}

# Load in pF on one gate output whose edge is given: the next path input (or
# the capturing D) and one load gate input. The mode "range" takes each pin's
# load as static timing does for a max-delay path (liberty::edge_capacitance);
# "nominal" takes the pins' capacitance.
proc libcompare::output_load {library next edge mode} {
    lassign $::chain::load load_cell load_input
    lassign $next cell input
    switch -- $mode {
        range {
            return [expr {[liberty::edge_capacitance $library $cell $input $edge]
                          + [liberty::edge_capacitance $library $load_cell $load_input $edge]}]
        }
        nominal {
            return [expr {[liberty::capacitance $library $cell $input]
                          + [liberty::capacitance $library $load_cell $load_input]}]
        }
        default {
            error "libcompare: load mode '$mode' is not range or nominal"
        }
    }
}

# Loads on each gate output for the given output edges, one a gate
proc libcompare::loads {library gates edges mode} {
    lassign $::chain::flop flop - data
    if {[llength $edges] != [llength $gates]} {
        error "libcompare: [llength $edges] edges for [llength $gates] gates"
    }
    set loads {}
    foreach next [concat [lrange $gates 1 end] [list [list $flop $data]]] edge $edges {
        lappend loads [output_load $library $next $edge $mode]
    }
    return $loads
}

# Output edge of each gate for a launched edge; each negative gate inverts it
proc libcompare::output_edges {gates edge} {
    set edges {}
    foreach gate $gates {
        if {[lindex $gate 3] eq "negative"} {
            set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        lappend edges $edge
    }
    return $edges
}

# Gates of the chain from the launching flip-flop, as in chain.tcl
proc libcompare::gates {depth} {
    set pattern $::chain::pattern
    set gates {}
    for {set k 0} {$k < $depth} {incr k} {
        lappend gates [lindex $pattern [expr {$k % [llength $pattern]}]]
    }
    return $gates
}

# Delay in ns of each gate for a launched edge (rise or fall) entering with
# the given 20-80 % slew. Each arc's sense is held to the one chain.tcl
# states, so a description that disagrees with the library fails.
proc libcompare::chain_timing {library gates edge slew {mode range}} {
    set edges [output_edges $gates $edge]
    set loads [loads $library $gates $edges $mode]
    set delays {}
    foreach gate $gates load $loads edge $edges {
        lassign $gate cell input output sense tied
        set arc [liberty::arc $library $cell $output $input [levels $tied]]
        set library_sense [liberty::attribute $arc timing_sense]
        if {$library_sense ne "${sense}_unate"} {
            error "libcompare: $cell $input to $output is $library_sense in the library, not $sense"
        }
        lappend delays [liberty::lookup [liberty::table $arc cell_$edge] $slew $load]
        set slew [liberty::lookup [liberty::table $arc ${edge}_transition] $slew $load]
    }
    return $delays
}

# Q slew of the launching flip-flop for a clock ramp of the given 20-80 % slew
proc libcompare::launch_slew {library gates edge clock_slew {mode range}} {
    lassign $::chain::flop flop clock - output
    set arc [liberty::arc $library $flop $output $clock]
    set load [output_load $library [lindex $gates 0] $edge $mode]
    return [liberty::lookup [liberty::table $arc ${edge}_transition] $clock_slew $load]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
proc libcompare::sum {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return $total
}

# Root mean square of ln(simulated / Liberty) over every gate of both edges
proc libcompare::spread {simulated library} {
    set squares 0.0
    set count 0
    foreach edge {rise fall} {
        foreach sim [dict get $simulated $edge] lib [dict get $library $edge] {
            if {![string is double -strict $sim] || $sim <= 0 || ![string is double -strict $lib] || $lib <= 0} {
                error "libcompare: gate delays must be positive numbers, not '$sim' and '$lib'"
            }
            set squares [expr {$squares + log($sim / $lib) ** 2}]
            incr count
        }
    }
    if {!$count} {
        error "libcompare: no gate delays to compare"
    }
    return [expr {sqrt($squares / $count)}]
}

# Chain ratio of simulated to Liberty delay for each launched edge, and the
# gate-by-gate spread with the edges as measured and with them swapped. It
# passes when both chain ratios lie within the tolerance and the edges as
# measured fit better than swapped.
proc libcompare::judge {simulated library} {
    variable tolerance
    set result [dict create pass 1]
    foreach edge {rise fall} {
        if {[llength [dict get $simulated $edge]] != [llength [dict get $library $edge]]} {
            error "libcompare: [llength [dict get $simulated $edge]] simulated and [llength [dict get $library $edge]] Liberty gates for the $edge edge"
        }
    }
    set swapped [dict create rise [dict get $simulated fall] fall [dict get $simulated rise]]
    dict set result spread [spread $simulated $library]
    dict set result swapped [spread $swapped $library]
    if {[dict get $result spread] >= [dict get $result swapped]} {
        dict set result pass 0
    }
    foreach edge {rise fall} {
        set ratio [expr {[sum [dict get $simulated $edge]] / [sum [dict get $library $edge]]}]
        dict set result $edge $ratio
        if {abs($ratio - 1.0) > $tolerance} {
            dict set result pass 0
        }
    }
    return $result
}

# Simulated gate delays in ns for each launched edge, from one path run
proc libcompare::simulate {process vdd temp} {
    set settings [::fpath::settings [list -process $process -vdd $vdd -temp $temp]]
    set depth [::fpath::depth $settings]
    set ports [::fpath::read_ports [::fpath::stdcell_netlist] [::fpath::chain_cells]]
    set stop [expr {$::fpath::first_edge + 2 * [::fpath::window $depth]}]
    set text [::fpath::simulate $settings path [::fpath::path_deck $settings $ports] $stop]
    set parts [::fpath::path_parts $text $vdd $depth]
    return [gate_delays $parts $depth]
}

# Gate delays from the node crossing times of a path run: the first crossing
# of each node belongs to the rising launch, the second to the falling one
proc libcompare::gate_delays {parts depth} {
    set edges [dict get $parts edges]
    if {[llength $edges] != 2 * $depth} {
        error "libcompare: [llength $edges] node crossings for $depth gates"
    }
    set delays [dict create]
    foreach edge {rise fall} offset {0 1} {
        set times {}
        for {set k 0} {$k < $depth} {incr k} {
            lappend times [lindex $edges [expr {2 * $k + $offset}]]
        }
        set previous [expr {[lindex $times end] - [dict get $parts chain_${edge}_ps]}]
        set list {}
        foreach time $times {
            lappend list [expr {($time - $previous) / 1000.0}]
            set previous $time
        }
        dict set delays $edge $list
    }
    return $delays
}

proc libcompare::main {arguments} {
    variable corners
    variable tolerance
    set chosen [expr {[llength $arguments] ? $arguments : {typical slow fast}}]
    set names {}
    foreach {name - - - -} $corners {
        lappend names $name
    }
    foreach name $chosen {
        if {$name ni $names} {
            error "libcompare: no Liberty corner '$name'; the corners are [join $names {, }]"
        }
    }
    set lib_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set gates [gates $::chain::depth]
    set clock_slew [expr {0.6 * $::fpath::ramp}]
    set failed 0
    foreach {name file process vdd temp} $corners {
        if {$name ni $chosen} {
            continue
        }
        set library [liberty::read [file join $lib_dir $file]]
        set range_ns [dict create]
        set nominal_ns [dict create]
        foreach edge {rise fall} {
            foreach mode {range nominal} {
                set slew [launch_slew $library $gates $edge $clock_slew $mode]
                dict set ${mode}_ns $edge [chain_timing $library $gates $edge $slew $mode]
            }
        }
        set simulated [simulate $process $vdd $temp]
        set result [judge $simulated $range_ns]
        foreach edge {rise fall} {
            puts [format "%-8s %s launch  simulated %7.1f ps  Liberty %7.1f ps  ratio %.3f  (nominal pin loads %7.1f ps, ratio %.3f)" \
                      $name $edge \
                      [expr {1000 * [sum [dict get $simulated $edge]]}] \
                      [expr {1000 * [sum [dict get $range_ns $edge]]}] [dict get $result $edge] \
                      [expr {1000 * [sum [dict get $nominal_ns $edge]]}] \
                      [expr {[sum [dict get $simulated $edge]] / [sum [dict get $nominal_ns $edge]]}]]
        }
        puts [format "%-8s gate spread %.3f as measured, %.3f with the edges swapped" $name \
                  [dict get $result spread] [dict get $result swapped]]
        if {![dict get $result pass]} {
            puts "$name: simulation and Liberty disagree"
            set failed 1
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {libcompare::main $::argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
