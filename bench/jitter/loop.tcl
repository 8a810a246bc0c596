# ------------------------------------------------------------------------------
# loop.tcl  Loop nets, flat TRO body and noise sources
# ------------------------------------------------------------------------------

foreach part {{.. tro frequency.tcl} {.. .. calibration model.tcl}} {
    source [file join [file dirname [file normalize [info script]]] {*}$part]
}

namespace eval loop {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]

    variable cell  tro
    variable ports {en len0 len1 len2 sen0 sen1 sen2 clk vdd vss}
    variable kinds  {nominal sensitive nand}
    variable noises {trrandom trnoise}
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Lines of a netlist with its continuation lines joined
proc loop::joined {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Body of the TRO subcircuit, to be placed at the top of a deck so that its
# nets can be driven and probed by name; the ports must be those of the
# testbenches, in order
proc loop::body {path} {
    variable cell
    variable ports
    if {![file isfile $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set body {}
    set inside 0
    set found 0
    foreach line [joined $text] {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {$found} {
                error "netlist $path defines $cell twice"
            }
            set found 1
            set inside 1
            if {[lrange $words 2 end] ne $ports} {
                error "netlist $path: $cell has ports '[lrange $words 2 end]', not '$ports'"
            }
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            if {[lindex $words 0] eq ".subckt"} {
                error "netlist $path: a subcircuit is defined inside $cell"
            }
            lappend body $line
        }
    }
    if {!$found} {
        error "netlist $path has no subcircuit $cell"
    }
    if {$inside} {
        error "netlist $path: $cell has no .ends"
    }
    if {![llength [lsearch -all -regexp $body {^\s*[xXmM]}]]} {
        error "netlist $path: $cell holds no devices"
    }
    return $body
}

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
# Output nets of the loop's stages at a code, each with its stage kind: the
# NAND drives f0, forward cell i drives fi and return cell i drives ri, and
# pairs 1 to Sensitivity use the sensitive tri-state
proc loop::nets {length sensitivity} {
    model::check_code [list $length $sensitivity]
    set pairs [expr {4 + $length}]
    set stages [list f0 nand]
    foreach row {f r} {
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            lappend stages $row$pair [expr {$pair <= $sensitivity ? "sensitive" : "nominal"}]
        }
    }
    return $stages
}

# One Gaussian current source a loop net, from the net to VSS: SOURCES maps a
# stage kind to its standard deviation in A, drawn every SAMPLE seconds, and
# SCALE multiplies every amplitude (0 keeps the sources and their steps but
# injects nothing). NOISE is trrandom, which holds each value, or trnoise,
# which ramps between values. Both have the density 2 sigma^2 SAMPLE well
# below 1 / (2 SAMPLE). ngspice 45 seeds trnoise from its process id, so a
# trnoise run cannot be repeated.
proc loop::source_lines {stages sources sample {scale 1} {noise trrandom}} {
    variable noises
    if {$noise ni $noises} {
        error "noise source must be [join $noises { or }], not '$noise'"
    }
    if {![model::positive $sample]} {
        error "noise sample time must be a positive number, not '$sample'"
    }
    if {![model::number $scale] || $scale < 0} {
        error "noise scale must be a number of 0 or more, not '$scale'"
    }
    set lines {}
    foreach {net kind} $stages {
        if {![dict exists $sources $kind]} {
            error "no noise source sized for stage kind $kind (net $net)"
        }
        set sigma [dict get $sources $kind]
        if {![model::positive $sigma]} {
            error "noise amplitude of stage kind $kind must be a positive number, not '$sigma'"
        }
        set amplitude [format %.6g [expr {$scale * $sigma}]]
        set interval [format %g $sample]
        if {$noise eq "trnoise"} {
            set function "trnoise($amplitude $interval 0 0)"
        } else {
            set function "trrandom(2 $interval 0 $amplitude 0)"
        }
        lappend lines [format "inoise_%-4s %-4s vss dc 0 %s" $net $net $function]
    }
    return $lines
}

# The flat TRO body with its supplies, EN source, code and CLK load
proc loop::circuit_lines {body length sensitivity enable} {
    set lines [list ".include \"$body\"" ""]
    lappend lines "vsupply vdd  0 {vdd}" "vground vss  0 0" "ven     en   0 $enable"
    foreach name {len0 len1 len2 sen0 sen1 sen2} bit [trofreq::code_bits $length $sensitivity] {
        lappend lines [format "v%-6s %-4s 0 %s" $name $name [expr {$bit ? "{vdd}" : "0"}]]
    }
    lappend lines "cload   clk vss $::trofreq::load"
    return $lines
}

# Writes the flat TRO body to FILE
proc loop::write_body {body file} {
    set channel [open $file w]
    puts $channel "* TRO body, flattened from the extracted netlist by bench/jitter/loop.tcl"
    puts $channel [join $body \n]
    close $channel
}
