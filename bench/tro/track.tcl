# ------------------------------------------------------------------------------
# track.tcl  Track bench: calibrated code against the path
# ------------------------------------------------------------------------------
# Run by signoff once a corner (command bench, cell tro), or by hand on the
# netlist that signoff writes:
#     tclsh bench/tro/track.tcl -corner ss -temp 125 [-codes FILE] [-table FILE]
#         [-probes FILE] [-extracted FILE]
#
# Each run's header is signoff's with the supply line set to that run's
# supply, because signoff's header fixes the corner's own supply.

foreach part {frequency.tcl ../path/depth.tcl ../../calibration/model.tcl} {
    source [file join [file dirname [file normalize [info script]]] {*}[file split $part]]
}

namespace eval track {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
proc track::settings {arguments} {
    variable root
    set settings [dict create corner "" process "" vdd 1.20 temp "" dir "" header "" netlist "" \
        codes [file join $root calibration codes.tcl] table $::table::file \
        probes [file join $root bench path tro_codes.csv] \
        extracted [file join $root build signoff tro netlists tro.spice]]
    foreach {key name} {corner CORNER process PROCESS temp TEMP dir DIR header HEADER netlist NETLIST} {
        if {[info exists ::env(SIGNOFF_$name)]} {
            dict set settings $key $::env(SIGNOFF_$name)
        }
    }
    set settings [options::parse $arguments $settings]
    set settings [spice::check_condition $settings $::trofreq::processes]
    if {[dict get $settings netlist] eq ""} {
        dict set settings netlist [file join $root build signoff tro netlists tro.spice]
    }
    if {[dict get $settings dir] eq ""} {
        dict set settings dir [file join $root build track [dict get $settings corner]]
    }
    return $settings
}

# Code {Length Sensitivity} of a corner from a code table
proc track::code {path corner} {
    set codes [dict get [options::read_variables $path "code table" codes] codes]
    if {[catch {dict size $codes}]} {
        error "code table $path: codes is not a list of corners and codes"
    }
    if {![dict exists $codes $corner]} {
        error "code table $path has no code for corner $corner"
    }
    set code [dict get $codes $corner]
    if {[catch {model::check_code $code}]} {
        error "code table $path: the code of corner $corner is '$code', not two codes from 0 to 7"
    }
    return $code
}

# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------
# The TRO sweep (bench/path/tro_codes.csv) ran the probe of code (0, 0) at
# every condition on the netlist that its checksum names. A track run on the
# same circuit takes that probe period, printed as the probe prints it, and
# skips its own two probe runs; on any other netlist it probes.

# Probe periods in ns by table::key from a sweep CSV, and the netlist
# checksum of its header
proc track::read_probes {path} {
    lassign [depth::read_sweep $path {process vdd_v temp_c probe_period_ns}] sum rows
    if {$sum eq ""} {
        error "TRO figures: no netlist checksum in $path"
    }
    # The sweep prints ns to five decimals, which are the probe run's own six
    # digits only between 1 and 10 ns
    set probes [dict create]
    foreach row $rows {
        set probe [dict get $row probe_period_ns]
        if {![regexp {^[1-9]\.[0-9]{1,5}$} $probe]
            || [catch {table::key [dict get $row process] [dict get $row vdd_v] [dict get $row temp_c]} key]} {
            error "TRO figures: cannot read row '[join [dict values $row] ,]' in $path"
        }
        if {[dict exists $probes $key] && [dict get $probes $key] ne $probe} {
            error "TRO figures: two probe periods at $key in $path"
        }
        dict set probes $key $probe
    }
    return [list $sum $probes]
}

# Lines of a netlist that carry the circuit, without comments and blanks
proc track::circuit {path} {
    if {![file isfile $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -not -regexp $lines {^\s*(\*.*)?$}]
}

# Probe periods of the sweep table when NETLIST holds the circuit that the
# table was swept on (the file EXTRACTED, by its checksum), or none
proc track::probes {table netlist extracted} {
    lassign [read_probes $table] sum probes
    if {![file isfile $extracted] || [digest::file $extracted] ne $sum} {
        return {}
    }
    if {[circuit $netlist] ne [circuit $extracted]} {
        return {}
    }
    return $probes
}

# Header text with its one supply parameter set to VDD
proc track::header_at {text vdd} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^\s*\.param\s+vdd\s*=}]
    if {[llength $found] != 1} {
        error "signoff's header has [llength $found] lines that set vdd, not one"
    }
    lset lines [lindex $found 0] ".param vdd=$vdd"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
# Least and greatest (f_path - f_tro) / f_path in % over the supplies, from
# two dicts of frequencies in MHz keyed by supply; every supply of the path
# must have a TRO frequency and every frequency must be a positive number
proc track::margins {f_path f_tro} {
    if {![dict size $f_path]} {
        error "no path frequency"
    }
    set margins [dict create]
    dict for {vdd path} $f_path {
        if {![dict exists $f_tro $vdd]} {
            error "no TRO frequency at $vdd V"
        }
        set tro [dict get $f_tro $vdd]
        foreach {name value} [list "path frequency" $path "TRO frequency" $tro] {
            if {![model::positive $value]} {
                error "$name at $vdd V cannot be read: '$value'"
            }
        }
        dict set margins $vdd [expr {100.0 * ($path - $tro) / $path}]
    }
    if {[dict size $f_tro] != [dict size $f_path]} {
        error "TRO frequencies at [dict size $f_tro] supplies, path at [dict size $f_path]"
    }
    lassign [model::extremes $margins] least least_vdd greatest greatest_vdd
    return [dict create margins $margins min $least min_vdd $least_vdd \
        max $greatest max_vdd $greatest_vdd]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc track::main {arguments} {
    set settings [settings $arguments]
    set corner [dict get $settings corner]
    set process [dict get $settings process]
    set temp [dict get $settings temp]
    lassign [code [dict get $settings codes] $corner] length sensitivity
    lassign [table::read_table [dict get $settings table]] header rows

    set header_text ""
    if {[dict get $settings header] ne ""} {
        set channel [open [dict get $settings header] r]
        set header_text [read $channel]
        close $channel
    }
    file mkdir [dict get $settings dir]
    puts "Track bench at corner $corner ($process), $temp C, Length $length, Sensitivity $sensitivity"
    set probes [probes [dict get $settings probes] [dict get $settings netlist] \
        [dict get $settings extracted]]
    if {[dict size $probes]} {
        puts "probe periods from [dict get $settings probes]"
    } else {
        puts "probe periods from probe runs: the sweep table was run on another netlist"
    }
    set f_path [dict create]
    set f_tro [dict create]
    foreach vdd $::table::supplies {
        set key [table::key $process $vdd $temp]
        if {![dict exists $rows $key]} {
            error "path table: no row for $key"
        }
        dict set f_path $vdd [dict get $rows $key f_path_mhz]
        set run [list -process $process -vdd $vdd -temp $temp -length $length \
            -sensitivity $sensitivity -netlist [dict get $settings netlist]]
        if {[dict size $probes]} {
            if {![dict exists $probes $key]} {
                error "sweep table: no probe period at $key"
            }
            lappend run -probe [dict get $probes $key]
        }
        set name [string map {. p} [format %.2f $vdd]]
        set dir [file join [dict get $settings dir] v$name]
        file mkdir $dir
        if {$header_text ne ""} {
            set file [file join $dir header.spice]
            set channel [open $file w]
            puts $channel [header_at $header_text $vdd]
            close $channel
            lappend run -header $file
        }
        lappend run -dir $dir
        set result [trofreq::run [trofreq::settings $run]]
        dict set f_tro $vdd [dict get $result f_tro_mhz]
        puts [format "%.2f V: f_tro %.4f MHz, f_path %.4f MHz, cap %.3f ps, simulated %.2f ns" \
            $vdd [dict get $result f_tro_mhz] [dict get $f_path $vdd] [dict get $result cap_ps] \
            [dict get $result simulated_ns]]
    }
    set found [margins $f_path $f_tro]
    puts [format "least margin at %s V, greatest at %s V" [dict get $found min_vdd] [dict get $found max_vdd]]
    puts [format "margin_min_pct = %.4f" [dict get $found min]]
    puts [format "margin_max_pct = %.4f" [dict get $found max]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {track::main $::argv} message]} {
        puts stderr "track: $message"
        exit 1
    }
}
