# ------------------------------------------------------------------------------
# depth.tcl  Path depth margins against the TRO's end codes
# ------------------------------------------------------------------------------
# tclsh bench/path/depth.tcl [-tro FILE] [-table FILE] [-netlist FILE]
#
# At every process corner, Length 3 at Sensitivity 7 must run above the path
# at one condition at least, so that no code below Length 4 calibrates, and
# Length 7 at Sensitivity 7 must run at least 1 % below it at every
# condition, so that some code always does. The TRO figures carry the
# checksum of the extracted netlist they were run on, which must be the one
# that signoff extracts now.

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval depth {
    variable tro     [file join $::fpath::home tro_codes.csv]
    variable netlist [file join $::fpath::root build signoff tro netlists tro.spice]
    variable short {3 7}
    variable long  {7 7}
    variable below 0.01
}

# ------------------------------------------------------------------------------
# TRO figures
# ------------------------------------------------------------------------------
# Netlist checksum of a sweep CSV's header ("" without one) and its rows as
# dicts by column; COLUMNS must all be present
proc depth::read_sweep {path columns} {
    if {![file isfile $path]} {
        error "TRO figures not found: $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set sum ""
    foreach line [lsearch -all -inline -glob $lines #*] {
        regexp {^# sha256 ([0-9a-f]{64}) netlist$} $line - sum
    }
    set lines [lsearch -all -inline -not -glob $lines #*]
    set names [split [lindex $lines 0] ,]
    foreach name $columns {
        if {$name ni $names} {
            error "TRO figures: no $name column in $path"
        }
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [split $line ,]
        if {[llength $values] != [llength $names]} {
            error "TRO figures: row '$line' has [llength $values] fields, not [llength $names]"
        }
        set row [dict create]
        foreach name $names value $values {
            dict set row $name $value
        }
        lappend rows $row
    }
    return [list $sum $rows]
}

# f_tro by "process vdd temp length sensitivity" from a sweep CSV, and the
# netlist checksum of its header
proc depth::read_tro {path} {
    lassign [read_sweep $path {process vdd_v temp_c length sensitivity f_tro_mhz}] sum rows
    set found [dict create]
    foreach row $rows {
        set line [join [dict values $row] ,]
        foreach name {vdd_v temp_c length sensitivity f_tro_mhz} {
            if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?$} [dict get $row $name]]} {
                error "TRO figures: cannot read row '$line'"
            }
        }
        if {[dict get $row f_tro_mhz] <= 0} {
            error "TRO figures: f_tro is not positive in row '$line'"
        }
        set key [list {*}[table::key [dict get $row process] [dict get $row vdd_v] [dict get $row temp_c]] \
            [dict get $row length] [dict get $row sensitivity]]
        if {[dict exists $found $key]} {
            error "TRO figures: $key listed twice"
        }
        dict set found $key [dict get $row f_tro_mhz]
    }
    return [list $sum $found]
}

# The figures must come from the netlist given
proc depth::check_netlist {sum netlist} {
    if {$sum eq ""} {
        error "TRO figures: no netlist checksum in the header"
    }
    if {![file isfile $netlist]} {
        error "extracted TRO netlist not found: $netlist (run signoff first)"
    }
    if {[digest::file $netlist] ne $sum} {
        error "TRO figures were run on another netlist than $netlist; run the sweep again"
    }
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
# For each process, the greatest ratio f_tro / f_path - 1 of each end code
# over the conditions, with its condition, and whether the rule holds
proc depth::margins {tro rows} {
    variable short
    variable long
    variable below
    set result [dict create]
    foreach process $::fpath::processes {
        foreach end {short long} code [list $short $long] {
            set worst ""
            foreach condition [table::conditions] {
                lassign $condition - vdd temp
                if {[lindex $condition 0] ne $process} {
                    continue
                }
                set key [table::key {*}$condition]
                if {![dict exists $tro [list {*}$key {*}$code]]} {
                    error "TRO figures: no Length [lindex $code 0], Sensitivity [lindex $code 1] at $key"
                }
                if {![dict exists $rows $key]} {
                    error "path table: no row for $key"
                }
                set ratio [expr {[dict get $tro [list {*}$key {*}$code]] / [dict get $rows $key f_path_mhz] - 1}]
                if {$worst eq "" || $ratio > [lindex $worst 0]} {
                    set worst [list $ratio $key]
                }
            }
            dict set result $process $end $worst
        }
        set high [lindex [dict get $result $process short] 0]
        set low [lindex [dict get $result $process long] 0]
        dict set result $process holds [expr {$high > 0 && $low <= -$below}]
    }
    return $result
}

proc depth::report {margins depth} {
    puts "path of $depth gates against the TRO at Length 3 and 7, Sensitivity 7"
    puts [format "%-7s %-23s %-23s %s" process "L3S7 greatest (%), at" "L7S7 greatest (%), at" rule]
    set failed 0
    dict for {process found} $margins {
        lassign [dict get $found short] high high_at
        lassign [dict get $found long] low low_at
        set holds [dict get $found holds]
        puts [format "%-7s %+7.2f  %-14s %+7.2f  %-14s %s" $process [expr {100 * $high}] \
            [lrange $high_at 1 end] [expr {100 * $low}] [lrange $low_at 1 end] \
            [expr {$holds ? "holds" : "FAILS"}]]
        if {!$holds} {
            set failed 1
        }
    }
    return $failed
}

proc depth::main {arguments} {
    variable tro
    variable netlist
    set settings [options::parse $arguments \
        [dict create tro $tro table $table::file netlist $netlist]]
    lassign [read_tro [dict get $settings tro]] sum figures
    check_netlist $sum [dict get $settings netlist]
    lassign [table::read_table [dict get $settings table]] header rows
    if {[report [margins $figures $rows] [dict get $header depth]]} {
        error "the path depth does not hold the end codes at every corner"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {depth::main $::argv} message]} {
        puts stderr "depth: $message"
        exit 1
    }
}
