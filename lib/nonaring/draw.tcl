# ------------------------------------------------------------------------------
# draw.tcl  Painting, wiring and parameter helpers
# ------------------------------------------------------------------------------
# Coordinates inside the generators are integers in grid units of 5 nm.

namespace eval nonaring {}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
proc nonaring::um {value} {
    return [format %.3fum [expr {$value * [rule_um grid]}]]
}

proc nonaring::to_grid {value} {
    return [expr {int(round($value / [rule_um grid]))}]
}

proc nonaring::to_um {value} {
    return [expr {double($value) * [rule_um grid]}]
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------
# Drawing can be mirrored about a horizontal axis, so that a row is drawn in
# its own upright frame and lands upside down under the row above.
namespace eval nonaring {
    variable mirror ""
}

proc nonaring::reflect {axis rect} {
    lassign $rect x1 y1 x2 y2
    return [list $x1 [expr {2 * $axis - $y2}] $x2 [expr {2 * $axis - $y1}]]
}

proc nonaring::placed {rect} {
    variable mirror
    if {$mirror eq ""} {
        return $rect
    }
    return [reflect $mirror $rect]
}

proc nonaring::placed_y {y} {
    variable mirror
    if {$mirror eq ""} {
        return $y
    }
    return [expr {2 * $mirror - $y}]
}

# Runs a script with drawing mirrored about y = axis (grid units)
proc nonaring::mirrored {axis script} {
    variable mirror
    set mirror $axis
    set status [catch {uplevel 1 $script} result options]
    set mirror ""
    return -options $options $result
}

proc nonaring::paint {layer rect} {
    lassign [placed $rect] x1 y1 x2 y2
    ::magic::box [um $x1] [um $y1] [um $x2] [um $y2]
    ::magic::paint $layer
}

proc nonaring::label {text layer rect} {
    lassign [placed $rect] x1 y1 x2 y2
    ::magic::box [um $x1] [um $y1] [um $x2] [um $y2]
    ::magic::label $text c $layer
}

proc nonaring::rect_center {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc nonaring::rect_union {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                 [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# Widening of a contact strap on each side, so that Via1 sits inside it
proc nonaring::strap_extra {} {
    return [expr {([rule V1.a] + 2 * [rule V1.c1] - [rule Cnt.a]) / 2}]
}

# Metal1 round a short contact column, widened as a via strap and grown
# along the column until it meets rule M1.d
proc nonaring::min_area_metal {contact} {
    lassign $contact x1 y1 x2 y2
    set extra [strap_extra]
    set width [expr {$x2 - $x1 + 2 * $extra}]
    set height [expr {max($y2 - $y1 + 2 * [rule M1.c1], ([area_rule M1.d] + $width - 1) / $width)}]
    set grow [expr {($height - ($y2 - $y1) + 1) / 2}]
    return [list [expr {$x1 - $extra}] [expr {$y1 - $grow}] [expr {$x2 + $extra}] [expr {$y2 + $grow}]]
}

# Via1, Via2 or Via3 centred on a point, with the metals above and below enclosing
# it by the endcap rule all round. Magic draws a via as the cut plus the Mn.c
# border, and cuts it back on output.
proc nonaring::via {level x y} {
    switch -- $level {
        1 { set lower m1; set upper m2; set below [rule V1.c1] }
        2 { set lower m2; set upper m3; set below [rule Vn.c1] }
        3 { set lower m3; set upper m4; set below [rule Vn.c1] }
        default { error "nonaring: no via level $level" }
    }
    set half [expr {[rule Vn.a] / 2}]
    set drawn [expr {$half + [rule Mn.c]}]
    foreach layer [list $lower $upper] enclosure [list $below [rule Mn.c1]] {
        set size [expr {$half + $enclosure}]
        paint $layer [list [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]]
    }
    paint via$level [list [expr {$x - $drawn}] [expr {$y - $drawn}] [expr {$x + $drawn}] [expr {$y + $drawn}]]
}

proc nonaring::via1 {x y} {
    via 1 $x $y
}

# Metal2 from a pin to a Metal3 track at height y, with the vias at both ends.
# A Metal1 pad gets Via1 at its centre; a Metal2 wire is extended from its
# nearer end. Returns the x of the via on the track.
proc nonaring::to_track {pin y} {
    lassign $pin layer rect
    lassign [rect_center $rect] x cy
    lassign $rect - y1 - y2
    switch -- $layer {
        m1 {
            via 1 $x $cy
            set from $cy
        }
        m2 {
            set from [expr {abs($y - $y1) < abs($y - $y2) ? $y1 : $y2}]
        }
        default {
            error "nonaring: a pin on $layer cannot reach a track"
        }
    }
    if {$from != $y} {
        wire m2 [m2_width] [list $x $from $x $y]
    }
    via 2 $x $y
    return $x
}

# Metal3 track at height y through a list of x positions
proc nonaring::track {y xs} {
    set xs [lsort -integer $xs]
    if {[lindex $xs 0] == [lindex $xs end]} {
        return {}
    }
    return [lindex [wire m3 [rule Mn.a] [list [lindex $xs 0] $y [lindex $xs end] $y]] 0]
}

# Manhattan wire through a list of points; returns the rectangles drawn
proc nonaring::wire {layer width points} {
    set half [expr {$width / 2}]
    set rects {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        if {$x1 != $x2 && $y1 != $y2} {
            error "nonaring: wire segment ($x1,$y1) to ($x2,$y2) is not Manhattan"
        }
        set rect [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                       [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
        paint $layer $rect
        lappend rects $rect
    }
    return $rects
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Options are given as -name value. Unknown names and missing values fail.
proc nonaring::options {generator defaults arguments} {
    set params $defaults
    if {[llength $arguments] % 2} {
        param_error $generator "" "options must come in -name value pairs"
    }
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} {
            param_error $generator $name "is not a parameter (known: [join [dict keys $defaults] {, }])"
        }
        dict set params $name $value
    }
    return $params
}

proc nonaring::param_error {generator name message} {
    set text "$generator: "
    if {$name ne ""} {
        append text "$name "
    }
    append text $message
    return -code error -errorcode [list NONARING PARAM $generator $name] $text
}

proc nonaring::check_number {generator name value} {
    if {![string is double -strict $value]} {
        param_error $generator $name "= $value is not a number"
    }
}

proc nonaring::check_grid {generator name value} {
    check_number $generator $name $value
    set units [expr {$value / [rule_um grid]}]
    if {abs($units - round($units)) > 1e-6} {
        param_error $generator $name "= $value um is off the [rule_um grid] um grid ([rule_section grid])"
    }
}

proc nonaring::check_width {generator name value} {
    check_grid $generator $name $value
    if {$value < [rule_um Act.a] - 1e-9} {
        param_error $generator $name "= $value um is below the minimum width [rule_um Act.a] um (Act.a)"
    }
}

# Model range of sg13_lv_nmos and sg13_lv_pmos is 0.13 um to 10 um
proc nonaring::check_length {generator name value} {
    check_grid $generator $name $value
    if {$value < [rule_um Gat.a1] - 1e-9} {
        param_error $generator $name "= $value um is below the minimum length [rule_um Gat.a1] um (Gat.a1)"
    }
    if {$value > 10.0 + 1e-9} {
        param_error $generator $name "= $value um is above the model range of 10 um"
    }
}

proc nonaring::check_fingers {generator name value} {
    if {![string is integer -strict $value]} {
        param_error $generator $name "= $value is not a whole number"
    }
    if {$value < 1} {
        param_error $generator $name "= $value is below 1"
    }
}

proc nonaring::check_type {generator name value} {
    if {$value ni {nmos pmos}} {
        param_error $generator $name "= $value is not a known device type (nmos, pmos)"
    }
}

proc nonaring::check_origin {generator params} {
    foreach name {x y} {
        check_grid $generator $name [dict get $params $name]
    }
}

# ------------------------------------------------------------------------------
# Cell output
# ------------------------------------------------------------------------------
# Labels every pin on its metal, in the order given, and makes it a port
proc nonaring::label_pins {result order} {
    set pins [dict get $result pins]
    set index 1
    foreach name $order {
        lassign [dict get $pins $name] layer rect
        label $name $layer $rect
        ::magic::port make $index
        incr index
    }
}

# Saves the edit cell and writes its GDS; prints Magic's own DRC count
proc nonaring::write_cell {name directory} {
    file mkdir $directory
    select top cell
    drc check
    drc catchup
    set count [lindex [drc listall count total] 0]
    puts "$name: Magic DRC errors $count"
    foreach entry [drc listall why] {
        puts "  $entry"
    }
    # Magic names the cell after the path it is saved to, so save from its folder
    set here [pwd]
    cd $directory
    save $name
    gds write $name
    cd $here
}
