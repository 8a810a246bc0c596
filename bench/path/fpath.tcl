# ------------------------------------------------------------------------------
# fpath.tcl  Critical-path maximum frequency at one condition
# ------------------------------------------------------------------------------
# The path's settings, its run and the figures of one condition. The chain is
# described in chain.tcl, the decks are written by decks.tcl, the setup is
# bisected by setup.tcl and ngspice runs through ngspice.tcl; table.tcl runs
# every condition of the specification and checks the committed table.
foreach part {chain.tcl ngspice.tcl} {
    source [file join [file dirname [file normalize [info script]]] $part]
}

namespace eval fpath {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]

    variable processes {tt ss ff sf fs}

    # Path transient, times in ns. Each launched edge gets a window of
    # window_base plus window_gate per gate, which holds clock-to-Q and the
    # whole chain at ss, 1.08 V, 125 C (about 0.15 ns a gate) with room to settle.
    variable ramp        0.05
    variable step        0.005
    variable first_edge  0.2
    variable window_base 1.0
    variable window_gate 0.2

    # Setup bench, bracket and reference setup in ps, other times in ns
    variable bracket     {0 400}
    variable steps       6
    variable reference   900
    variable push_out    1.10
    variable setup_step  0.001
    variable init_edge   0.2
    variable clock_fall  0.6
    variable test_edge   1.7
    variable settle      0.8

    variable runs      0
    variable simulated 0.0
}
foreach part {decks.tcl setup.tcl} {
    source [file join $fpath::home $part]
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
proc fpath::settings {arguments} {
    variable root
    variable processes

    set names {corner CORNER process PROCESS vdd VDD temp TEMP dir DIR header HEADER}
    set settings [dict create corner "" process "" vdd "" temp "" dir "" header "" depth ""]
    foreach {key name} $names {
        if {[info exists ::env(SIGNOFF_$name)]} {
            dict set settings $key $::env(SIGNOFF_$name)
        }
    }

    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -corner - -process - -vdd - -temp - -dir - -header - -depth {
                if {![llength $arguments]} {
                    error "option $option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set settings [string range $option 1 end] $value
            }
            default {
                error "unknown option $option (use -corner, -process, -vdd, -temp, -dir, -header or -depth)"
            }
        }
    }

    if {[dict get $settings depth] ne ""} {
        set depth [dict get $settings depth]
        if {![string is integer -strict $depth] || $depth < 1} {
            error "depth must be a positive integer, not '$depth'"
        }
    }
    set settings [spice::check_condition $settings $processes]
    if {[dict get $settings dir] eq ""} {
        dict set settings dir [file join $root build path [condition_name $settings]]
    }
    return $settings
}

# Folder name of one condition, for example ff_1p32_m40c
proc fpath::condition_name {settings} {
    set volts [string map {. p} [format %.2f [dict get $settings vdd]]]
    set temp [string map {- m} [format %g [dict get $settings temp]]]
    return "[dict get $settings process]_${volts}_${temp}c"
}

proc fpath::depth {settings} {
    if {[dict exists $settings depth] && [dict get $settings depth] ne ""} {
        return [dict get $settings depth]
    }
    return $::chain::depth
}

proc fpath::window {depth} {
    variable window_base
    variable window_gate
    return [expr {$window_base + $window_gate * $depth}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Runs one deck in the folder of the settings, counting runs and simulated ns
proc fpath::simulate {settings name deck stop} {
    variable runs
    variable simulated
    set text [spice::simulate [dict get $settings dir] $name $deck]
    incr runs
    set simulated [expr {$simulated + $stop}]
    return $text
}

proc fpath::check_supply {values vdd what} {
    set supply [dict get $values supply]
    if {abs($supply - $vdd) > 1e-3} {
        error "supply in $what is $supply V, not the $vdd V asked for"
    }
}

# ------------------------------------------------------------------------------
# Path run
# ------------------------------------------------------------------------------
proc fpath::path_names {depth} {
    set names {supply q_start q_launched q_end out_start out_launched out_end
               tcq_rise tcq_fall chain_rise chain_fall slew_rise slew_fall}
    for {set k 1} {$k <= $depth} {incr k} {
        lappend names edge_rise$k edge_fall$k
    }
    return $names
}

# Clock-to-Q and chain delays in ps from the path log
proc fpath::path_parts {text vdd depth} {
    set values [spice::measures $text [path_names $depth]]
    spice::require $values [path_names $depth] "the path run"
    check_supply $values $vdd "the path run"

    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    lassign [arrivals [chain_inversions $depth]] - out_rise
    set out_high [expr {$out_rise eq "rise"}]
    foreach {name expected} [list q_start 0 q_launched 1 q_end 0 \
            out_start [expr {!$out_high}] out_launched $out_high out_end [expr {!$out_high}]] {
        set level [dict get $values $name]
        if {($expected && $level <= $high) || (!$expected && $level >= $low)} {
            error "path run: $name is $level V, not [expr {$expected ? "high" : "low"}]; the chain did not settle or has the wrong sense"
        }
    }

    set parts [dict create]
    foreach name {tcq_rise tcq_fall chain_rise chain_fall slew_rise slew_fall} {
        set delay [expr {1e12 * [dict get $values $name]}]
        if {$delay <= 0} {
            error "path run: $name is $delay ps"
        }
        dict set parts ${name}_ps $delay
    }

    # per-gate crossing times
    set edges {}
    for {set k 1} {$k <= $depth} {incr k} {
        lappend edges [expr {1e12 * [dict get $values edge_rise$k]}] [expr {1e12 * [dict get $values edge_fall$k]}]
    }
    dict set parts edges $edges
    return $parts
}

# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------
# For each launched edge, its clock-to-Q and chain delay and the setup of the
# data edge that reaches the capturing flip-flop; the slower sum sets the period.
proc fpath::combine {parts setups inversions} {
    lassign [arrivals $inversions] launch_rise arrive_rise launch_fall arrive_fall
    set result $parts
    foreach launch {rise fall} arrive [list $arrive_rise $arrive_fall] {
        set sum [expr {[dict get $parts tcq_${launch}_ps] + [dict get $parts chain_${launch}_ps] \
                       + [dict get $setups $arrive]}]
        dict set result launch_${launch}_ps $sum
    }
    dict set result setup_rise_ps [dict get $setups rise]
    dict set result setup_fall_ps [dict get $setups fall]
    set period [expr {max([dict get $result launch_rise_ps], [dict get $result launch_fall_ps])}]
    dict set result period_ps $period
    dict set result f_path_mhz [expr {1e6 / $period}]
    return $result
}

proc fpath::run_condition {settings} {
    variable runs
    variable simulated
    variable first_edge
    set runs 0
    set simulated 0.0

    set depth [depth $settings]
    set ports [read_ports [stdcell_netlist] [chain_cells]]
    set stop [expr {$first_edge + 2 * [window $depth]}]
    set text [simulate $settings path [path_deck $settings $ports] $stop]
    set parts [path_parts $text [dict get $settings vdd] $depth]
    set slews [dict create rise [dict get $parts slew_rise_ps] fall [dict get $parts slew_fall_ps]]
    set setups [setup_times $settings $ports $slews]

    set result [combine $parts $setups [chain_inversions $depth]]
    dict set result ngspice_runs $runs
    dict set result simulated_ns $simulated
    return $result
}

proc fpath::report {settings result} {
    set depth [depth $settings]
    set lines [list [format "critical path at %s (%s), %.2f V, %g C, %d gates, %d inversions" \
        [dict get $settings corner] [dict get $settings process] [dict get $settings vdd] \
        [dict get $settings temp] $depth [chain_inversions $depth]]]
    foreach name {tcq_rise_ps chain_rise_ps launch_rise_ps tcq_fall_ps chain_fall_ps launch_fall_ps
                  slew_rise_ps slew_fall_ps setup_rise_ps setup_fall_ps period_ps f_path_mhz} {
        lappend lines [format "%-15s = %.2f" $name [dict get $result $name]]
    }
    lappend lines [format "%-15s = %d" ngspice_runs [dict get $result ngspice_runs]]
    lappend lines [format "%-15s = %.1f" simulated_ns [dict get $result simulated_ns]]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
# The run folder keeps the report and each gate's 50 % crossing on both
# launches, in ps from time zero, for depth studies
proc fpath::write_file {settings name text} {
    set channel [open [file join [dict get $settings dir] $name] w]
    puts $channel $text
    close $channel
}

proc fpath::main {arguments} {
    set settings [settings $arguments]
    set result [run_condition $settings]
    set lines [list "gate rise_ps fall_ps"]
    set gate 0
    foreach {rise fall} [dict get $result edges] {
        lappend lines [format "%d %.3f %.3f" [incr gate] $rise $fall]
    }
    write_file $settings edges.txt [join $lines \n]
    write_file $settings report.txt [report $settings $result]
    puts [report $settings $result]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fpath::main $::argv} message]} {
        puts stderr "fpath: $message"
        exit 1
    }
}
