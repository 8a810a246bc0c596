# ------------------------------------------------------------------------------
# mos.tcl  Series MOS stack on one diffusion strip
# ------------------------------------------------------------------------------
# The strip runs along x with its lower edge at y. Each finger holds the gates
# in order between two contact columns, and odd fingers are mirrored so that
# neighbouring fingers share a contact. Gate k of every finger joins a poly bar
# on side n or s of the strip, with one poly contact and a Metal1 pad at the
# place given in pads: l or r over the end contact, lo or ro beyond the strip.
# Gates on the same side share its bar, so they must be one net.

namespace eval nonaring {}

proc nonaring::mos_stack {args} {
    set params [options mos_stack {
        type nmos w 0.5 l {0.13 0.13} fingers 1 sides {n s} pads {l r} x 0 y 0
    } $args]
    dict with params {}

    check_type mos_stack type $type
    check_width mos_stack w $w
    if {[llength $l] < 1} {
        param_error mos_stack l "needs at least one gate length"
    }
    foreach length $l {
        check_length mos_stack l $length
    }
    check_fingers mos_stack fingers $fingers
    check_origin mos_stack $params
    set depth [llength $l]
    if {[llength $sides] != $depth || [llength $pads] != $depth} {
        param_error mos_stack sides "and pads need one entry for each of the $depth gates"
    }
    foreach side $sides {
        if {$side ni {n s}} {
            param_error mos_stack sides "entry $side is not n or s"
        }
    }
    foreach pad $pads {
        if {$pad ni {l r lo ro}} {
            param_error mos_stack pads "entry $pad is not l, r, lo or ro"
        }
    }
    foreach side {n s} {
        set bar_pads {}
        foreach gate_side $sides pad $pads {
            if {$gate_side eq $side} {
                lappend bar_pads $pad
            }
        }
        if {[llength [lsort -unique $bar_pads]] > 1} {
            param_error mos_stack pads "must be the same for gates that share the $side bar"
        }
    }

    # Grid values
    set x0 [to_grid $x]
    set y0 [to_grid $y]
    set width [to_grid $w]
    set lengths {}
    foreach length $l {
        lappend lengths [to_grid $length]
    }
    set contact   [rule Cnt.a]
    set enclosure [rule Cnt.c]
    set to_gate   [rule Cnt.f]
    set gate_gap  [rule Gat.b]
    set endcap    [rule Gat.c]
    set metal_end [rule M1.c1]
    set head      [expr {$contact + 2 * [rule Cnt.d]}]
    set bar_gap   [expr {$endcap + $gate_gap}]
    # Outer pads clear a contact strap widened to carry Via1, and a via on the
    # pad clears a via on that strap
    set via_metal [expr {[rule V1.a] / 2 + [rule Mn.c1]}]
    set pad_step  [expr {max($contact / 2 + [strap_extra] + [rule M1.b] + $head / 2, \
                             2 * $via_metal + [rule Mn.b])}]
    if {$type eq "nmos"} {
        set diff ndiff; set cont ndc
    } else {
        set diff pdiff; set cont pdc
    }

    # Narrow strips widen at the contacts, and the widened diffusion keeps
    # rule Gat.d from the gates
    set top [expr {$y0 + $width}]
    set contact_span [expr {$contact + 2 * $enclosure}]
    if {$width < $contact_span} {
        set to_gate [expr {max($to_gate, $enclosure + [rule Gat.d])}]
    }
    if {$width >= $contact_span} {
        set cy1 [expr {$y0 + $enclosure}]
        set cy2 [expr {$top - $enclosure}]
    } else {
        set mid [expr {$y0 + $width / 2}]
        set cy1 [expr {$mid - $contact / 2}]
        set cy2 [expr {$cy1 + $contact}]
    }

    # Contact columns and gates along x
    set cursor [expr {$x0 + $enclosure}]
    set columns [list $cursor]
    set gates [dict create]
    for {set k 0} {$k < $depth} {incr k} {
        dict set gates $k {}
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set order {}
        for {set k 0} {$k < $depth} {incr k} {
            lappend order $k
        }
        if {$finger % 2} {
            set order [lreverse $order]
        }
        set cursor [expr {$cursor + $contact + $to_gate}]
        foreach k $order {
            set length [lindex $lengths $k]
            dict lappend gates $k [list $cursor $y0 [expr {$cursor + $length}] $top]
            set cursor [expr {$cursor + $length + $gate_gap}]
        }
        set cursor [expr {$cursor - $gate_gap + $to_gate}]
        lappend columns $cursor
    }
    set x_end [expr {[lindex $columns end] + $contact + $enclosure}]

    # Diffusion and contact columns
    paint $diff [list $x0 $y0 $x_end $top]
    set contacts {}
    set cuts {}
    foreach cx $columns {
        if {$width < $contact_span} {
            paint $diff [list [expr {$cx - $enclosure}] [expr {$cy1 - $enclosure}] \
                              [expr {$cx + $contact + $enclosure}] [expr {$cy2 + $enclosure}]]
        }
        set rect [list $cx $cy1 [expr {$cx + $contact}] $cy2]
        paint $cont $rect
        lappend cuts $rect
        set metal [list $cx [expr {$cy1 - $metal_end}] [expr {$cx + $contact}] [expr {$cy2 + $metal_end}]]
        if {$contact * ($cy2 - $cy1 + 2 * $metal_end) < [area_rule M1.d]} {
            set metal [min_area_metal $rect]
        }
        paint m1 $metal
        lappend contacts $metal
    }

    # Gates, bars and pads
    set pad_rects [dict create]
    set bbox [list $x0 [expr {min($y0, $cy1 - $metal_end)}] $x_end [expr {max($top, $cy2 + $metal_end)}]]
    for {set k 0} {$k < $depth} {incr k} {
        set side [lindex $sides $k]
        if {$side eq "n"} {
            set bar [list [expr {$top + $bar_gap}] [expr {$top + $bar_gap + $head}]]
        } else {
            set bar [list [expr {$y0 - $bar_gap - $head}] [expr {$y0 - $bar_gap}]]
        }
        lassign $bar bar_y1 bar_y2
        set first_column [expr {[lindex $columns 0] + $contact / 2}]
        set last_column [expr {[lindex $columns end] + $contact / 2}]
        switch -- [lindex $pads $k] {
            l  { set px $first_column }
            r  { set px $last_column }
            lo { set px [expr {$first_column - $pad_step}] }
            ro { set px [expr {$last_column + $pad_step}] }
        }
        set pad [list [expr {$px - $head / 2}] $bar_y1 [expr {$px + $head / 2}] $bar_y2]
        set span $pad
        foreach gate [dict get $gates $k] {
            lassign $gate gx1 gy1 gx2 gy2
            if {$side eq "n"} {
                paint poly [list $gx1 [expr {$y0 - $endcap}] $gx2 $bar_y1]
            } else {
                paint poly [list $gx1 $bar_y2 $gx2 [expr {$top + $endcap}]]
            }
            set span [rect_union $span [list $gx1 $bar_y1 $gx2 $bar_y2]]
        }
        paint poly $span
        set half [expr {$contact / 2}]
        paint pc [list [expr {$px - $half}] [expr {$bar_y1 + [rule Cnt.d]}] \
                       [expr {$px + $half}] [expr {$bar_y2 - [rule Cnt.d]}]]
        paint m1 $pad
        dict set pad_rects $k $pad
        set bbox [rect_union $bbox $span]
    }

    return [dict create type $type diff [list $x0 $y0 $x_end $top] \
                contacts $contacts cuts $cuts gates $gates pads $pad_rects bbox $bbox]
}
