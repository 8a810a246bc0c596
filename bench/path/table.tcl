# ------------------------------------------------------------------------------
# table.tcl  Path table over every condition, and its check
# ------------------------------------------------------------------------------
# tclsh bench/path/table.tcl write [-depth N] [-jobs N] [-out FILE]
# tclsh bench/path/table.tcl check [-table FILE]
#
# The track bench and the calibration read f_path from the committed table,
# so CI does not run the path at every condition. The header carries a
# checksum of every input that sets the figures; check fails when one of
# them changed, and runs the path again at one point.

foreach part {fpath.tcl ../options.tcl ../digest.tcl} {
    source [file join [file dirname [file normalize [info script]]] $part]
}

namespace eval table {
    variable supplies  {1.08 1.14 1.20 1.26 1.32}
    variable temps     {-40 27 125}
    variable columns   {process vdd_v temp_c f_path_mhz period_ps launch_rise_ps launch_fall_ps
                        setup_rise_ps setup_fall_ps ngspice_runs simulated_ns}
    variable file      [file join $::fpath::home table.csv]

    # Point run again by check, and the largest relative difference allowed
    variable point     {tt 1.20 27}
    variable tolerance 2e-4

    # Files of the path, relative to root
    variable root      $::fpath::root
    variable sources   {bench/path/fpath.tcl bench/path/chain.tcl bench/path/decks.tcl
                        bench/path/setup.tcl bench/path/ngspice.tcl}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# Depth and gate list as one text
proc table::chain_text {depth} {
    set gates [lmap gate [fpath::chain_gates $depth] {lindex $gate 0}]
    return "depth $depth\ngates $gates\nload [lindex $::chain::load 0]\nflop [lindex $::chain::flop 0]"
}

proc table::ngspice_version {} {
    if {[catch {exec ngspice -v 2>@1} text]} {
        error "ngspice -v failed: $text"
    }
    set lines [lsearch -all -inline -regexp [split $text \n] {^\*\* ngspice-}]
    if {[llength $lines] != 1} {
        error "ngspice -v printed no single version line"
    }
    return [string trim [lindex $lines 0]]
}

# Name and checksum of every input, in order: the kit's model files (by
# their path under the kit), the cell netlist, the path's sources, the
# chain and the simulator
proc table::inputs {depth} {
    variable sources
    variable root
    set kit [spice::kit_path]
    set files [list [spice::corner_library] \
        [spice::kit_path libs.tech ngspice models sg13g2_moslv_mod.lib] \
        [spice::kit_path libs.tech ngspice models sg13g2_moslv_parm.lib] \
        {*}[spice::osdi_files] [fpath::stdcell_netlist]]
    set sums {}
    foreach path $files {
        set name kit/[string range [file normalize $path] [string length [file normalize $kit]]+1 end]
        lappend sums $name [digest::file $path]
    }
    foreach source $sources {
        lappend sums $source [digest::file [file join $root $source]]
    }
    lappend sums chain [digest::text [chain_text $depth]]
    lappend sums ngspice [digest::text [ngspice_version]]
    return $sums
}

proc table::conditions {} {
    variable supplies
    variable temps
    set found {}
    foreach process $::fpath::processes {
        foreach vdd $supplies {
            foreach temp $temps {
                lappend found [list $process $vdd $temp]
            }
        }
    }
    return $found
}

proc table::refuse_header {} {
    if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        error "SIGNOFF_HEADER holds a single corner; the table runs every condition with the kit's corner sections"
    }
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
# One row from a run's printed figures. f_path is taken from the period
# (printed to 0.01 ps), not from the printed f_path (0.01 MHz, up to 0.011 %
# off at the slowest condition), so that the point check's 0.02 % is not spent
# on rounding.
proc table::row {process vdd temp result} {
    set period [dict get $result period_ps]
    if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $period] || $period <= 0} {
        error "run at $process $vdd $temp gives period '$period'"
    }
    set values [list $process [format %.2f $vdd] [format %g $temp] \
        [format %.4f [expr {1e6 / $period}]]]
    foreach name {period_ps launch_rise_ps launch_fall_ps setup_rise_ps setup_fall_ps} {
        lappend values [format %.3f [dict get $result $name]]
    }
    lappend values [format %d [expr {int([dict get $result ngspice_runs])}]] \
        [format %.1f [dict get $result simulated_ns]]
    return [join $values ,]
}

proc table::write {arguments} {
    variable columns
    refuse_header
    set options [dict create depth $::chain::depth jobs 2 out $table::file]
    set options [options::parse $arguments $options]
    set depth [dict get $options depth]
    if {![string is integer -strict $depth] || $depth < 1} {
        error "depth must be a positive integer, not '$depth'"
    }

    # One tclsh and folder a condition
    set commands {}
    set script [file join $::fpath::home fpath.tcl]
    foreach condition [conditions] {
        lassign $condition process vdd temp
        set settings [dict create process $process vdd $vdd temp $temp]
        set dir [file join $::fpath::root build path d$depth [fpath::condition_name $settings]]
        lappend commands [list [info nameofexecutable] $script -process $process -corner $process \
            -vdd $vdd -temp $temp -depth $depth -dir $dir]
    }
    set began [clock seconds]
    set results [spice::run_jobs $commands [dict get $options jobs]]

    set rows {}
    set failures {}
    set core 0.0
    foreach condition [conditions] result $results {
        lassign $condition process vdd temp
        if {[dict get $result status] eq "not run"} {
            continue
        }
        if {[dict get $result status]} {
            lappend failures "$condition: [string trim [dict get $result output]]"
            continue
        }
        set core [expr {$core + [dict get $result wall_s]}]
        lappend rows [row $process $vdd $temp [spice::figures [dict get $result output]]]
    }
    if {[llength $failures]} {
        error "path runs failed:\n[join $failures \n]"
    }

    set command [list tclsh bench/path/table.tcl write -depth $depth]
    set lines [list "# Critical-path f_path at every condition, generated by the command below; do not edit" \
        "# command $command" "# depth $depth"]
    foreach {name sum} [inputs $depth] {
        lappend lines "# sha256 $sum $name"
    }
    lappend lines [join $columns ,] {*}$rows
    set channel [open [dict get $options out] w]
    puts $channel [join $lines \n]
    close $channel
    puts [format "path table: %d conditions at %d gates in %s, %.0f s of run time, %d s wall" \
        [llength $rows] $depth [dict get $options out] $core [expr {[clock seconds] - $began}]]
}

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------
# Header and rows of a table; anything out of form is an error
proc table::read_table {path} {
    variable columns
    if {![file isfile $path]} {
        error "path table not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header [dict create sums {}]
    set rows [dict create]
    set seen_columns 0
    set number {^[-+]?[0-9]+(\.[0-9]+)?$}
    foreach line [split [string trimright $text \n] \n] {
        if {!$seen_columns} {
            if {[regexp {^# Critical-path f_path at every condition} $line]} {
                dict set header title 1
            } elseif {[regexp {^# command (.+)$} $line - command]} {
                dict set header command $command
            } elseif {[regexp {^# depth ([0-9]+)$} $line - depth]} {
                dict set header depth $depth
            } elseif {[regexp {^# sha256 ([0-9a-f]{64}) (\S+)$} $line - sum name]} {
                if {[dict exists $header sums $name]} {
                    error "path table: input $name listed twice"
                }
                dict set header sums $name $sum
            } elseif {$line eq [join $columns ,]} {
                set seen_columns 1
            } else {
                error "path table: cannot read header line '$line'"
            }
            continue
        }
        set values [split $line ,]
        if {[llength $values] != [llength $columns]} {
            error "path table: row '$line' has [llength $values] fields, not [llength $columns]"
        }
        foreach value [lrange $values 1 end] {
            if {![regexp $number $value]} {
                error "path table: cannot read row '$line'"
            }
        }
        set row [dict create]
        foreach name $columns value $values {
            dict set row $name $value
        }
        set key [key [dict get $row process] [dict get $row vdd_v] [dict get $row temp_c]]
        if {[dict exists $rows $key]} {
            error "path table: condition $key listed twice"
        }
        if {[dict get $row f_path_mhz] <= 0 || abs([dict get $row f_path_mhz] * [dict get $row period_ps] / 1e6 - 1) > 1e-4} {
            error "path table: f_path and period disagree in row '$line'"
        }
        dict set rows $key $row
    }
    foreach name {title command depth} {
        if {![dict exists $header $name]} {
            error "path table: header has no $name line"
        }
    }
    if {!$seen_columns} {
        error "path table: no column line"
    }
    foreach condition [conditions] {
        if {![dict exists $rows [key {*}$condition]]} {
            error "path table: no row for [key {*}$condition]"
        }
    }
    if {[dict size $rows] != [llength [conditions]]} {
        error "path table: [dict size $rows] rows, not [llength [conditions]]"
    }
    return [list $header $rows]
}

proc table::key {process vdd temp} {
    return "$process [format %.2f $vdd] [format %g $temp]"
}

# f_path in MHz at one condition of a table
proc table::f_path {path process vdd temp} {
    lassign [read_table $path] header rows
    set key [key $process $vdd $temp]
    if {![dict exists $rows $key]} {
        error "path table: no row for $key"
    }
    return [dict get $rows $key f_path_mhz]
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
# Differences between the header's checksums and the inputs found now
proc table::changed_inputs {header found} {
    set problems {}
    set listed [dict get $header sums]
    foreach {name sum} $found {
        if {![dict exists $listed $name]} {
            lappend problems "input $name has no checksum in the header"
        } elseif {[dict get $listed $name] ne $sum} {
            lappend problems "input $name changed since the table was written"
        }
    }
    foreach name [dict keys $listed] {
        if {$name ni [dict keys $found]} {
            lappend problems "header lists $name, which is not an input"
        }
    }
    return $problems
}

# Relative difference of a point run again; an error past the tolerance
proc table::compare_point {listed simulated} {
    variable tolerance
    if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $simulated] || $simulated <= 0} {
        error "the point run again gives f_path = '$simulated'"
    }
    set difference [expr {$simulated / $listed - 1}]
    if {abs($difference) > $tolerance} {
        error [format "f_path run again is %.4f MHz against %.4f MHz in the table (%+.4f %%, limit %.2f %%)" \
            $simulated $listed [expr {100 * $difference}] [expr {100 * $tolerance}]]
    }
    return $difference
}

proc table::check {arguments} {
    variable point
    refuse_header
    set path [dict get [options::parse $arguments [dict create table $table::file]] table]

    lassign [read_table $path] header rows
    set depth [dict get $header depth]
    if {$depth != $::chain::depth} {
        error "path table is for $depth gates, chain.tcl has $::chain::depth"
    }
    set problems [changed_inputs $header [inputs $depth]]
    if {[llength $problems]} {
        error "path table: [join $problems "; "]; write it again with [dict get $header command]"
    }
    puts "path table: [dict size [dict get $header sums]] checksums match, [dict size $rows] conditions"

    lassign $point process vdd temp
    set settings [fpath::settings [list -process $process -vdd $vdd -temp $temp \
        -dir [file join $::fpath::root build path check [fpath::condition_name \
            [dict create process $process vdd $vdd temp $temp]]]]]
    set result [fpath::run_condition $settings]
    set listed [dict get $rows [key $process $vdd $temp] f_path_mhz]
    set difference [compare_point $listed [dict get $result f_path_mhz]]
    puts [format "path table: %s run again, %.4f MHz against %.4f MHz (%+.4f %%)" \
        [key $process $vdd $temp] [dict get $result f_path_mhz] $listed [expr {100 * $difference}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set arguments [lassign $::argv mode]
    if {$mode ni {write check} || [catch {table::$mode $arguments} message]} {
        if {$mode ni {write check}} {
            set message "use 'write' or 'check', not '$mode'"
        }
        puts stderr "table: $message"
        exit 1
    }
}
