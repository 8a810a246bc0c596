# ------------------------------------------------------------------------------
# ring.tcl  Guard rings, dummy-edged rows and guarded cells
# ------------------------------------------------------------------------------

namespace eval nonaring {}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
# Width of the narrowest contacted tap
proc nonaring::ring_width {} {
    return [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
}

# Closed ring of contacted tap round box (x1 y1 x2 y2, um, the ring's inner
# edge): p+ in the substrate or n+ in an NWell that encloses it by NW.e.
# Side contacts stop Cnt.b short of the top and bottom contacts, so that the
# cuts Magic places in each area keep their spacing at the corners.
proc nonaring::guard_ring {args} {
    set params [options guard_ring {type p box {} width 0.30} $args]
    dict with params {}

    if {$type ni {p n}} {
        param_error guard_ring type "= $type is not a known ring type (p, n)"
    }
    if {[llength $box] != 4} {
        param_error guard_ring box "= {$box} is not four coordinates x1 y1 x2 y2"
    }
    foreach value $box {
        check_grid guard_ring box $value
    }
    check_grid guard_ring width $width
    set w [to_grid $width]
    if {$w < [ring_width]} {
        param_error guard_ring width "= $width um is below the contacted tap width [to_um [ring_width]] um (Cnt.a and Cnt.c)"
    }
    lassign [lmap value $box {to_grid $value}] ix1 iy1 ix2 iy2
    if {$ix2 <= $ix1 || $iy2 <= $iy1} {
        param_error guard_ring box "= {$box} is empty"
    }
    if {min($ix2 - $ix1, $iy2 - $iy1) < [rule Act.b]} {
        param_error guard_ring box "= {$box} is narrower than the tap spacing [rule_um Act.b] um (Act.b)"
    }

    # Sides
    set x1 [expr {$ix1 - $w}]
    set y1 [expr {$iy1 - $w}]
    set x2 [expr {$ix2 + $w}]
    set y2 [expr {$iy2 + $w}]
    set sides [list \
        [list $x1 $y1 $x2 $iy1] [list $x1 $iy2 $x2 $y2] \
        [list $x1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $x2 $iy2]]
    if {$type eq "p"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
        set inset [rule NW.e]
        paint nwell [list [expr {$x1 - $inset}] [expr {$y1 - $inset}] \
                          [expr {$x2 + $inset}] [expr {$y2 + $inset}]]
    }
    set metal {}
    foreach side $sides {
        paint $diff $side
        paint m1 $side
        lappend metal $side
    }

    # Contact areas
    set c [rule Cnt.c]
    foreach side [lrange $sides 0 1] {
        lassign $side sx1 sy1 sx2 sy2
        paint $cont [list [expr {$sx1 + $c}] [expr {$sy1 + $c}] [expr {$sx2 - $c}] [expr {$sy2 - $c}]]
    }
    set cy1 [expr {$iy1 - $c + [rule Cnt.b]}]
    set cy2 [expr {$iy2 + $c - [rule Cnt.b]}]
    if {$cy2 - $cy1 >= [rule Cnt.a]} {
        foreach side [lrange $sides 2 3] {
            lassign $side sx1 - sx2 -
            paint $cont [list [expr {$sx1 + $c}] $cy1 [expr {$sx2 - $c}] $cy2]
        }
    }

    return [dict create box [list $x1 $y1 $x2 $y2] inner [list $ix1 $iy1 $ix2 $iy2] \
                metal $metal type $type]
}

# p+ ring round the NMOS group and n+ ring round the PMOS group of a cell
# drawn on the template. The outer sides lie on the tap strips of the rails
# and the inner sides run along the channel.
proc nonaring::guard_cell_rings {cell y0} {
    set template [dict get $cell template]
    lassign [dict get $cell bbox] x1 - x2 -
    set tap [ring_width]
    set rail_tap [expr {([rail_height] - $tap) / 2}]
    set vdd_y [expr {$y0 + [dict get $template vdd_y]}]
    lassign [dict get $template pring] p1
    lassign [dict get $template nring] - n2

    set width [to_um $tap]
    set p [guard_ring -type p -width $width -box [lmap value [list \
        $x1 [expr {$y0 + $rail_tap + $tap}] $x2 [expr {$y0 + $p1}]] {to_um $value}]]
    set n [guard_ring -type n -width $width -box [lmap value [list \
        $x1 [expr {$y0 + $n2}] $x2 [expr {$vdd_y + $rail_tap}]] {to_um $value}]]
    return [list $p $n]
}

# ------------------------------------------------------------------------------
# Dummy-edged row
# ------------------------------------------------------------------------------
# count units of one stage generator at a pitch, with a dummy of the same
# stage at each end. The dummies' gates and contacts are tied to the rail of
# their side, which keeps every dummy device off. A pitch of 0 abuts the units.
proc nonaring::dummy_array {args} {
    set params [options dummy_array {
        unit tristate_inverter options {} count 4 pitch 0 x 0 y 0
    } $args]
    dict with params {}

    if {$unit ni {tristate_inverter inverter}} {
        param_error dummy_array unit "= $unit has no dummy form (tristate_inverter, inverter)"
    }
    if {![string is integer -strict $count] || $count < 1} {
        param_error dummy_array count "= $count is not a whole number of 1 or more"
    }
    check_grid dummy_array pitch $pitch
    if {$pitch < 0} {
        param_error dummy_array pitch "= $pitch um is below 0"
    }
    check_origin dummy_array $params
    if {[llength $options] % 2} {
        param_error dummy_array options "must come in -name value pairs"
    }
    foreach {key value} $options {
        if {[string trimleft $key -] in {x y dummy}} {
            param_error dummy_array options "set [string trimleft $key -], which the row places"
        }
    }

    # Units left to right
    set cursor [to_grid $x]
    set step ""
    set units {}
    for {set k 0} {$k < $count + 2} {incr k} {
        set dummy [expr {$k == 0 || $k == $count + 1}]
        set stage [$unit {*}$options -dummy $dummy -x [to_um $cursor] -y $y]
        lassign [dict get $stage bbox] bx1 - bx2 -
        set natural [expr {$bx2 - $bx1}]
        if {$step eq ""} {
            set step [expr {$pitch > 0 ? [to_grid $pitch] : $natural}]
            if {$step < $natural} {
                param_error dummy_array pitch "= $pitch um is below the unit width [to_um $natural] um"
            }
        }
        if {$step > $natural && $k < $count + 1} {
            cell_frame $bx2 [expr {$bx1 + $step}] [to_grid $y] [dict get $stage template]
        }
        lappend units $stage
        set cursor [expr {$cursor + $step}]
    }

    set first [lindex $units 0]
    set last [lindex $units end]
    set pins [row_rails $first $last]
    lassign [dict get $first bbox] bx1 by1
    lassign [dict get $last bbox] - - bx2 by2
    return [dict create bbox [list $bx1 $by1 $bx2 $by2] pins $pins \
                units [lrange $units 1 end-1] dummies [list $first $last] \
                pitch $step template [dict get $first template]]
}

# ------------------------------------------------------------------------------
# Guarded cells
# ------------------------------------------------------------------------------
# Delay cell with its PMOS in an n+ ring and its NMOS in a p+ ring
proc nonaring::guarded_delay_cell {args} {
    set cell [delay_cell {*}$args]
    set y [expr {[dict exists $args -y] ? [dict get $args -y] : 0}]
    set rings [guard_cell_rings $cell [to_grid $y]]
    dict set cell rings $rings
    dict set cell bbox [rect_union [dict get [lindex $rings 0] box] [dict get [lindex $rings 1] box]]
    return $cell
}

# Dummy-edged row of tri-state inverters inside both rings; pins of unit k
# are A<k>, EN<k>, ENB<k> and Y<k>, counted from 1 at the left
proc nonaring::tristate_row {args} {
    set params [options tristate_row {count 4 options {} pitch 0 x 0 y 0} $args]
    dict with params {}
    set row [dummy_array -unit tristate_inverter -options $options -count $count \
                 -pitch $pitch -x $x -y $y]
    set index 1
    foreach unit [dict get $row units] {
        foreach name {A EN ENB Y} {
            dict set row pins $name$index [dict get $unit pins $name]
        }
        incr index
    }
    set rings [guard_cell_rings $row [to_grid $y]]
    dict set row rings $rings
    dict set row bbox [rect_union [dict get [lindex $rings 0] box] [dict get [lindex $rings 1] box]]
    return $row
}
