# ------------------------------------------------------------------------------
# figures.tcl  Ring and leakage figures, S, r and span
# ------------------------------------------------------------------------------
namespace eval sensitivity {
    variable ratio_min 1.5
    variable ratio_max 2.5
    variable span_min  2.2
    variable v_low     1.08
    variable v_high    1.32

    # Loop: k = base + Length pairs, two cells each, and the NAND as 1.5
    # nominal cell delays
    variable base_pairs 4
    variable nand_cells 1.5
    variable length_max 7
    variable code_max   7
}

# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------
proc sensitivity::read_log {path} {
    if {![file readable $path]} {
        error "sensitivity: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures printed as "name = value", one a line. A failed measure, a simulator
# error, a missing figure, a figure printed twice or a value that is not a
# number all fail.
proc sensitivity::parse_figures {text names source} {
    set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^meas\M.*failed!$} $line] || [regexp {^Error\M} $line]
                || [regexp {^Warning from checkvalid} $line]} {
            error "sensitivity: $source: simulator reports '$line'"
        }
        set word [lindex [split $line " ="] 0]
        if {$word ni $names} {
            continue
        }
        if {![regexp "^$word\\s*=\\s*(\\S+)\$" $line - value]
                || ![regexp "^$number\$" $value]} {
            error "sensitivity: $source: garbled line '$line'"
        }
        if {[dict exists $figures $word]} {
            error "sensitivity: $source: $word is printed twice"
        }
        dict set figures $word [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "sensitivity: $source: no $name"
        }
    }
    return $figures
}

# Ring figures, with the mean cell delay taken from the frequency
proc sensitivity::ring {path} {
    set text [read_log $path]
    set figures [parse_figures $text {stages tran_ns freq_mhz rise_ps fall_ps idd_ua} $path]
    dict with figures {}
    if {$freq_mhz <= 0} {
        error "sensitivity: $path: frequency $freq_mhz MHz is not above 0"
    }
    if {$stages < 3 || $stages != int($stages) || int($stages) % 2 == 0} {
        error "sensitivity: $path: $stages stages is not an odd ring"
    }
    dict set figures delay_ps [expr {1e6 / (2 * $stages * $freq_mhz)}]
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $text - seconds]} {
        dict set figures cpu_s $seconds
    }
    return $figures
}

proc sensitivity::leakage {path names} {
    return [parse_figures [read_log $path] $names $path]
}

proc sensitivity::leakage_figure {variant state} {
    lassign $state enabled d0 d1
    return "leak_${variant}_[string index $enabled 0]_${d0}_${d1}_pa"
}

# Idle current of one cell in pA: the mean of Y high and Y low, the larger of
# the nominal and the sensitive tri-state enabled. d1 is same or other.
proc sensitivity::idle_current {figures variant d1} {
    set worst 0
    foreach enabled {nominal sensitive} {
        set sum 0
        foreach d0 {low high} {
            set name [leakage_figure $variant [list $enabled $d0 $d1]]
            if {![dict exists $figures $name]} {
                error "sensitivity: no $name"
            }
            set sum [expr {$sum + [dict get $figures $name]}]
        }
        set worst [expr {max($worst, $sum / 2.0)}]
    }
    return $worst
}

# ------------------------------------------------------------------------------
# S, r and span
# ------------------------------------------------------------------------------
# d(ln f)/d(VDD) in 1/V
proc sensitivity::supply_sensitivity {f_low f_high} {
    variable v_low
    variable v_high
    if {$f_low <= 0 || $f_high <= 0} {
        error "sensitivity: frequencies $f_low and $f_high MHz must be above 0"
    }
    return [expr {log(double($f_high) / $f_low) / ($v_high - $v_low)}]
}

proc sensitivity::ratio {t_sensitive t_nominal} {
    if {$t_sensitive <= 0 || $t_nominal <= 0} {
        error "sensitivity: delays $t_sensitive and $t_nominal ps must be above 0"
    }
    return [expr {double($t_sensitive) / $t_nominal}]
}

# Half period of the loop in ps. Pairs 1 to code are sensitive.
proc sensitivity::loop_delay {length code t_nominal t_sensitive {base ""}} {
    variable base_pairs
    variable nand_cells
    if {$base eq ""} {
        set base $base_pairs
    }
    set pairs [expr {$base + $length}]
    set sensitive [expr {min($code, $pairs)}]
    set nominal [expr {$pairs - $sensitive}]
    return [expr {2 * $sensitive * $t_sensitive + (2 * $nominal + $nand_cells) * $t_nominal}]
}

proc sensitivity::loop_mhz {length code t_nominal t_sensitive {base ""}} {
    return [expr {1e6 / (2 * [loop_delay $length $code $t_nominal $t_sensitive $base])}]
}

# S of the loop from the cell delays at the low and the high supply
proc sensitivity::loop_sensitivity {length code low high {base ""}} {
    lassign $low t_nominal_low t_sensitive_low
    lassign $high t_nominal_high t_sensitive_high
    supply_sensitivity [loop_mhz $length $code $t_nominal_low $t_sensitive_low $base] \
                       [loop_mhz $length $code $t_nominal_high $t_sensitive_high $base]
}

# Supply current of the loop at Length 0 and Sensitivity 0, from the charge
# that one ring cell draws in a period. The NAND is taken as 1.5 cells.
proc sensitivity::loop_current {ring_ua ring_mhz stages t_nominal t_sensitive} {
    variable base_pairs
    variable nand_cells
    set charge [expr {$ring_ua / ($ring_mhz * $stages)}]
    set cells [expr {2 * $base_pairs + $nand_cells}]
    return [expr {$charge * $cells * [loop_mhz 0 0 $t_nominal $t_sensitive]}]
}

# f(Length 0) / f(Length 7) at one Sensitivity code
proc sensitivity::span {code t_nominal t_sensitive {base ""}} {
    variable length_max
    ratio [loop_delay $length_max $code $t_nominal $t_sensitive $base] \
          [loop_delay 0 $code $t_nominal $t_sensitive $base]
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# rows is a dict of corner -> figures. The first corner wins a tie.
proc sensitivity::extreme {rows key direction} {
    if {$direction ni {min max}} {
        error "sensitivity: direction $direction is not min or max"
    }
    if {![dict size $rows]} {
        error "sensitivity: no corners"
    }
    set best ""
    dict for {corner figures} $rows {
        if {![dict exists $figures $key]} {
            error "sensitivity: corner $corner has no $key"
        }
        set value [dict get $figures $key]
        if {$best eq ""
                || ($direction eq "min" && $value < $best_value)
                || ($direction eq "max" && $value > $best_value)} {
            set best $corner
            set best_value $value
        }
    }
    return [list $best $best_value]
}

# Bounds on r and on the span at the top Sensitivity code. Returns the list
# of faults, empty when every corner holds.
proc sensitivity::faults {rows {span_key span_top}} {
    variable ratio_min
    variable ratio_max
    variable span_min
    set faults {}
    lassign [extreme $rows ratio min] corner value
    if {$value < $ratio_min} {
        lappend faults [format "r %.3f at %s is below %.1f" $value $corner $ratio_min]
    }
    lassign [extreme $rows ratio max] corner value
    if {$value > $ratio_max} {
        lappend faults [format "r %.3f at %s is above %.1f" $value $corner $ratio_max]
    }
    lassign [extreme $rows $span_key min] corner value
    if {$value < $span_min} {
        lappend faults [format "span %.3f at %s is below %.1f" $value $corner $span_min]
    }
    return $faults
}

# Of the variants that hold every bound, the one whose least S over the
# corners is largest. variants is a dict of variant -> corner rows, each row
# holding s_sensitive.
proc sensitivity::choose {variants {span_key span_top}} {
    set best ""
    dict for {variant rows} $variants {
        if {[llength [faults $rows $span_key]]} {
            continue
        }
        lassign [extreme $rows s_sensitive min] corner value
        if {$best eq "" || $value > $best_value} {
            set best $variant
            set best_value $value
        }
    }
    if {$best eq ""} {
        error "sensitivity: no variant holds every bound"
    }
    return [list $best $best_value]
}

# Corner figures from the nominal and sensitive rings at one supply
proc sensitivity::corner_row {nominal sensitive {base ""}} {
    variable code_max
    set t_nominal [dict get $nominal delay_ps]
    set t_sensitive [dict get $sensitive delay_ps]
    return [dict create \
                t_nominal $t_nominal t_sensitive $t_sensitive \
                ratio [ratio $t_sensitive $t_nominal] \
                span_zero [span 0 $t_nominal $t_sensitive $base] \
                span_top [span $code_max $t_nominal $t_sensitive $base]]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
# Prints an RST list table under its intro; the first row is the header
proc sensitivity::rst_table {intro header rows} {
    set lines [list $intro "" ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    puts [join $lines \n]\n
}
