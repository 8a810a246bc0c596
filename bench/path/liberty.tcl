# ------------------------------------------------------------------------------
# liberty.tcl  Liberty reader and NLDM table look-up
# ------------------------------------------------------------------------------
# A group is kept as a dict: type, name, attributes (simple and complex, by
# name, in file order) and groups (a list of child groups).

namespace eval liberty {}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
proc liberty::read {path} {
    if {![file readable $path]} {
        error "liberty: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc liberty::parse {text {source text}} {
    # Comments and line continuations
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text

    set tokens [tokenize $text $source]
    set position 0
    set top [parse_group tokens position $source]
    if {$position < [llength $tokens]} {
        error "liberty: $source: text after the library group"
    }
    return $top
}

# Words, quoted strings and the marks ( ) { } : ; ,
proc liberty::tokenize {text source} {
    set tokens {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        if {[string is space $char]} {
            incr index
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$index + 1}]]
            if {$end < 0} {
                error "liberty: $source: unterminated string"
            }
            lappend tokens [list string [string range $text [expr {$index + 1}] [expr {$end - 1}]]]
            set index [expr {$end + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list mark $char]
            incr index
        } else {
            regexp -start $index -indices {[^\s()\{\}:;,"]+} $text range
            lassign $range first last
            lappend tokens [list word [string range $text $first $last]]
            set index [expr {$last + 1}]
        }
    }
    return $tokens
}

proc liberty::expect {tokensVar positionVar mark source} {
    upvar $tokensVar tokens $positionVar position
    set token [lindex $tokens $position]
    if {$token ne [list mark $mark]} {
        error "liberty: $source: expected '$mark' at token $position, found '[lindex $token 1]'"
    }
    incr position
}

# One statement: name (args) { ... } or name (args) ; or name : value ;
proc liberty::parse_group {tokensVar positionVar source} {
    upvar $tokensVar tokens $positionVar position
    lassign [lindex $tokens $position] kind type
    if {$kind ne "word"} {
        error "liberty: $source: expected a group name at token $position"
    }
    incr position
    set arguments [parse_arguments tokens position $source]
    expect tokens position "\{" $source

    set group [dict create type $type name [lindex $arguments 0] attributes {} groups {}]
    while 1 {
        set token [lindex $tokens $position]
        if {$token eq ""} {
            error "liberty: $source: group $type ([lindex $arguments 0]) is not closed"
        }
        if {$token eq [list mark "\}"]} {
            incr position
            break
        }
        lassign $token kind name
        if {$kind ne "word"} {
            error "liberty: $source: unexpected '$name' at token $position"
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq [list mark :]} {
            incr position 2
            lassign [lindex $tokens $position] kind value
            if {$kind ni {word string}} {
                error "liberty: $source: attribute $name has no value"
            }
            incr position
            expect tokens position ";" $source
            add_attribute group $name $value
        } elseif {$next eq [list mark (]} {
            set start $position
            incr position
            set arguments [parse_arguments tokens position $source]
            if {[lindex $tokens $position] eq [list mark "\{"]} {
                set position $start
                dict lappend group groups [parse_group tokens position $source]
            } else {
                if {[lindex $tokens $position] eq [list mark ";"]} {
                    incr position
                }
                add_attribute group $name $arguments
            }
        } else {
            error "liberty: $source: statement $name is neither an attribute nor a group"
        }
    }
    return $group
}

# Attributes keep every occurrence, in file order
proc liberty::add_attribute {groupVar name value} {
    upvar $groupVar group
    set values {}
    if {[dict exists $group attributes $name]} {
        set values [dict get $group attributes $name]
    }
    lappend values $value
    dict set group attributes $name $values
}

# ( a, b, "c" ) as a list
proc liberty::parse_arguments {tokensVar positionVar source} {
    upvar $tokensVar tokens $positionVar position
    expect tokens position ( $source
    set arguments {}
    while 1 {
        lassign [lindex $tokens $position] kind value
        if {$kind eq ""} {
            error "liberty: $source: argument list is not closed"
        }
        incr position
        if {$kind eq "mark" && $value eq ")"} {
            break
        }
        if {$kind eq "mark" && $value eq ","} {
            continue
        }
        if {$kind eq "mark"} {
            error "liberty: $source: unexpected '$value' in an argument list"
        }
        lappend arguments $value
    }
    return $arguments
}

# ------------------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------------------
proc liberty::children {group type {name *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && [string match $name [dict get $child name]]} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::attribute {group name {default ""}} {
    if {[dict exists $group attributes $name]} {
        return [lindex [dict get $group attributes $name] end]
    }
    if {$default ne ""} {
        return $default
    }
    error "liberty: [dict get $group type] [dict get $group name] has no $name"
}

proc liberty::cell {library name} {
    set cells [children $library cell $name]
    if {[llength $cells] != 1} {
        error "liberty: no cell $name in library [dict get $library name]"
    }
    return [lindex $cells 0]
}

proc liberty::pin {cell name} {
    set pins [children $cell pin $name]
    if {[llength $pins] != 1} {
        error "liberty: no pin $name in cell [dict get $cell name]"
    }
    return [lindex $pins 0]
}

proc liberty::capacitance {library cell_name pin_name} {
    set value [attribute [pin [cell $library $cell_name] $pin_name] capacitance]
    return [number $value "capacitance of $cell_name/$pin_name"]
}

# Load of an input pin for a max-delay path, for an edge (rise or fall) at that
# pin: the upper end of the edge's capacitance range where the library gives
# one, else the edge's own capacitance, else the pin's capacitance
proc liberty::edge_capacitance {library cell_name pin_name edge} {
    if {$edge ni {rise fall}} {
        error "liberty: edge '$edge' is not rise or fall"
    }
    set pin [pin [cell $library $cell_name] $pin_name]
    set what "${edge}_capacitance_range of $cell_name/$pin_name"
    if {[dict exists $pin attributes ${edge}_capacitance_range]} {
        set range [attribute $pin ${edge}_capacitance_range]
        if {[llength $range] != 2} {
            error "liberty: $what has [llength $range] values, not 2"
        }
        lassign $range low high
        set low [number $low $what]
        set high [number $high $what]
        if {$low > $high} {
            error "liberty: $what runs from $low down to $high"
        }
        return $high
    }
    if {[dict exists $pin attributes ${edge}_capacitance]} {
        return [number [attribute $pin ${edge}_capacitance] "${edge}_capacitance of $cell_name/$pin_name"]
    }
    return [capacitance $library $cell_name $pin_name]
}

# Timing arc from a related pin to an output. Where the library splits the arc
# by a when condition, the one that holds for the given side-input levels is
# taken; otherwise the arc with no condition.
proc liberty::arc {library cell_name output related {levels {}}} {
    set cell [cell $library $cell_name]
    set plain {}
    foreach timing [children [pin $cell $output] timing] {
        if {[attribute $timing related_pin] ne $related} {
            continue
        }
        if {![dict exists $timing attributes when]} {
            lappend plain $timing
            continue
        }
        if {[condition_holds [attribute $timing when] $levels]} {
            return $timing
        }
    }
    if {[llength $plain] != 1} {
        error "liberty: $cell_name has [llength $plain] plain arcs from $related to $output"
    }
    return [lindex $plain 0]
}

# A when condition of !P, P and * or & over pins whose levels are known
proc liberty::condition_holds {condition levels} {
    set expression [string map {* " && " & " && " ! " !"} $condition]
    set expression [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $expression {$level(\1)}]
    array set level $levels
    foreach name [regexp -all -inline {\m[A-Za-z_][A-Za-z0-9_]*\M} $condition] {
        if {![info exists level($name)]} {
            return 0
        }
    }
    return [expr $expression]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
proc liberty::number {text what} {
    set text [string trim $text]
    if {![string is double -strict $text]} {
        error "liberty: $what is not a number: '$text'"
    }
    return $text
}

proc liberty::numbers {text what} {
    set values {}
    foreach item [split $text ,] {
        lappend values [number $item $what]
    }
    return $values
}

# Table of an arc as {index_1 index_2 rows}
proc liberty::table {timing name} {
    set groups [children $timing $name]
    if {[llength $groups] != 1} {
        error "liberty: arc from [attribute $timing related_pin] has no $name table"
    }
    set group [lindex $groups 0]
    set index_1 [numbers [lindex [attribute $group index_1] 0] "$name index_1"]
    set index_2 [numbers [lindex [attribute $group index_2] 0] "$name index_2"]
    set rows {}
    foreach row [attribute $group values] {
        set values [numbers $row "$name values"]
        if {[llength $values] != [llength $index_2]} {
            error "liberty: $name row has [llength $values] values for [llength $index_2] loads"
        }
        lappend rows $values
    }
    if {[llength $rows] != [llength $index_1]} {
        error "liberty: $name has [llength $rows] rows for [llength $index_1] slews"
    }
    return [list $index_1 $index_2 $rows]
}

# Bracketing pair of indices; outside the axis the end pair extrapolates
proc liberty::bracket {axis value} {
    set last [expr {[llength $axis] - 1}]
    if {$last < 1} {
        error "liberty: an axis needs two points"
    }
    for {set index 0} {$index < $last - 1} {incr index} {
        if {$value <= [lindex $axis [expr {$index + 1}]]} {
            break
        }
    }
    return [list $index [expr {$index + 1}]]
}

# Bilinear interpolation in slew (index_1) and load (index_2)
proc liberty::lookup {table slew load} {
    lassign $table index_1 index_2 rows
    lassign [bracket $index_1 $slew] i1 i2
    lassign [bracket $index_2 $load] j1 j2
    set x1 [lindex $index_1 $i1]; set x2 [lindex $index_1 $i2]
    set y1 [lindex $index_2 $j1]; set y2 [lindex $index_2 $j2]
    set fx [expr {($slew - $x1) / double($x2 - $x1)}]
    set fy [expr {($load - $y1) / double($y2 - $y1)}]
    set v11 [lindex $rows $i1 $j1]; set v12 [lindex $rows $i1 $j2]
    set v21 [lindex $rows $i2 $j1]; set v22 [lindex $rows $i2 $j2]
    return [expr {(1 - $fx) * (1 - $fy) * $v11 + (1 - $fx) * $fy * $v12 \
                  + $fx * (1 - $fy) * $v21 + $fx * $fy * $v22}]
}
