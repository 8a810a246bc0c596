# ------------------------------------------------------------------------------
# pair.tcl  Delay pair with its local enable decode
# ------------------------------------------------------------------------------
# The forward cell F sits upright on the shared VSS rail and the return cell R
# is drawn in its own upright frame and mirrored under it. Each row carries its
# decode gates beside the delay cell, and every enable runs on a Metal3 track
# in the zone between a rail and the pads beside it. Slot 0 of both south
# zones lies over the shared rail and carries SENS for both rows.
#
# F selects D0 (FIN) when ACT is high and D1 (tied low) otherwise. R selects
# D1 (FOUT, the turn) when TURN is high and D0 (RIN) otherwise. SENS picks the
# sensitive tri-state of the selected input in both cells.

namespace eval nonaring {}

# The decode gates take the logic sizes of the decoders (logic.tcl)
proc nonaring::decode_sizes {} {
    return [logic_sizes]
}

# Decode gates of one row, left to right: name, kind and the net of each pin
proc nonaring::decode_plan {row} {
    if {$row eq "F"} {
        return {
            g1 inverter {A s Y sb}
            g2 inverter {A a Y ab}
            g3 nand     {A a B sb Y enb0n}
            g4 inverter {A enb0n Y en0n}
            g5 nand     {A a B s Y enb0s}
            g6 inverter {A enb0s Y en0s}
        }
    }
    return {
        h0 inverter {A s Y sb}
        h1 inverter {A t Y tb}
        h2 nand     {A tb B sb Y enb0n}
        h3 inverter {A enb0n Y en0n}
        h4 nand     {A tb B s Y enb0s}
        h5 inverter {A enb0s Y en0s}
        h6 nand     {A t B sb Y enb1n}
        h7 inverter {A enb1n Y en1n}
        h8 nand     {A t B s Y enb1s}
        h9 inverter {A enb1s Y en1s}
    }
}

# Track slots of each row: zone and slot index of every net
proc nonaring::decode_slots {row} {
    if {$row eq "F"} {
        return {
            s {south 0} sb {south 1} ab {south 2} en0n {south 3} en0s {south 4}
            a {north 0} enb0n {north 1} enb0s {north 2}
        }
    }
    return {
        s {south 0} sb {south 1} en0n {south 2} en0s {south 3} en1n {south 4} en1s {south 5}
        t {north 0} tb {north 1} enb0n {north 2} enb0s {north 3} enb1n {north 4} enb1s {north 5}
    }
}

# Delay cell enables of each row and the nets they take
proc nonaring::cell_enables {row} {
    if {$row eq "F"} {
        return {EN0N en0n ENB0N enb0n EN0S en0s ENB0S enb0s EN1N ab ENB1N a}
    }
    return {
        EN0N en0n ENB0N enb0n EN0S en0s ENB0S enb0s
        EN1N en1n ENB1N enb1n EN1S en1s ENB1S enb1s
    }
}

# One row in its upright frame: delay cell, decode gates and their tracks
proc nonaring::pair_row {row x tracks} {
    set cell [delay_cell -x [to_um $x] -tracks $tracks]
    set template [dict get $cell template]
    set frame [list -frame_wn 0.5 -frame_wp 1.0 -tracks $tracks]
    set logic [concat {*}[lmap {key value} [decode_sizes] {list -$key $value}]]

    # Decode gates
    set cursor [lindex [dict get $cell bbox] 2]
    set net_pins [dict create]
    foreach {name kind nets} [decode_plan $row] {
        if {$kind eq "nand"} {
            set gate [startup_nand {*}$logic {*}$frame -x [to_um $cursor]]
        } else {
            set gate [inverter {*}$logic {*}$frame -x [to_um $cursor]]
        }
        foreach {pin net} $nets {
            set rect [dict get $gate pins $pin]
            # The NAND's B reaches the south zone from its NMOS side
            if {$kind eq "nand" && $pin eq "B"} {
                set rect [list m2 [lindex [dict get $gate routes B] 0]]
            }
            dict lappend net_pins $net $rect
        }
        set cursor [lindex [dict get $gate bbox] 2]
        set vss [lindex [dict get $gate pins VSS] 1]
        set vdd [lindex [dict get $gate pins VDD] 1]
    }

    # Delay cell enables
    foreach {pin net} [cell_enables $row] {
        dict lappend net_pins $net [dict get $cell pins $pin]
    }

    # Tracks
    set tracks_drawn [dict create]
    dict for {net pins} $net_pins {
        lassign [dict get [decode_slots $row] $net] zone slot
        set y [lindex [dict get $template $zone] $slot]
        set xs {}
        foreach pin $pins {
            lappend xs [to_track $pin $y]
        }
        dict set tracks_drawn $net [list $y [track $y $xs]]
    }

    lassign [dict get $cell pins VSS] - cell_vss
    lassign [dict get $cell pins VDD] - cell_vdd
    return [dict create cell $cell tracks $tracks_drawn template $template \
                right $cursor vss [rect_union $cell_vss $vss] vdd [rect_union $cell_vdd $vdd]]
}

proc nonaring::delay_pair {args} {
    set params [options delay_pair {tracks 5 x 0 y 0} $args]
    check_origin delay_pair $params
    set tracks [dict get $params tracks]
    if {![string is integer -strict $tracks] || $tracks < 5} {
        param_error delay_pair tracks "= $tracks is below the 5 the decode needs"
    }
    set x0 [to_grid [dict get $params x]]
    set y0 [to_grid [dict get $params y]]
    if {$y0 != 0} {
        param_error delay_pair y "= [dict get $params y] must be 0; the pair sits on its shared VSS rail"
    }

    # Rows; R is mirrored about the middle of the shared VSS rail
    set axis [expr {[rail_height] / 2}]
    set forward [pair_row F $x0 $tracks]
    set return [mirrored $axis {pair_row R $x0 $tracks}]
    set flip [list reflect $axis]

    set fcell [dict get $forward cell]
    set rcell [dict get $return cell]

    # Forward D1 tied low through the D1 nominal input to the rail
    lassign [lindex [dict get $fcell stages 1N pins A] 1] ax1 ay1 ax2 -
    set tie_x [expr {($ax1 + $ax2) / 2}]
    wire m2 [m2_width] [list $tie_x $ay1 $tie_x $axis]
    via 1 $tie_x $axis

    # Forward EN1S low and ENB1S high
    lassign [dict get $fcell pins EN1S] - pad
    lassign [rect_center $pad] px py
    set half [expr {[rule Cnt.a] / 2}]
    paint m1 [list [expr {$px - $half}] $axis [expr {$px + $half}] $py]
    lassign [dict get $fcell pins ENB1S] - pad
    lassign [rect_center $pad] px py
    set vdd_y [lindex [dict get $forward vdd] 1]
    paint m1 [list [expr {$px - $half}] $py [expr {$px + $half}] [expr {$vdd_y + $axis}]]

    # Turn: FOUT on Metal4 down to the return cell's D1
    lassign [dict get $fcell pins Y] - fy
    lassign [dict get $rcell pins D1] - rd
    set turn_x [expr {([lindex $rd 0] + [lindex $rd 2]) / 2}]
    set fy_y [lindex [rect_center $fy] 1]
    set rd_y [lindex [rect_center [{*}$flip $rd]] 1]
    via 3 $turn_x $fy_y
    via 3 $turn_x $rd_y
    wire m4 [rule Mn.a] [list $turn_x $fy_y $turn_x $rd_y]

    # VDD of both rows joined on Metal2 beyond the decode
    set right [expr {max([dict get $forward right], [dict get $return right])}]
    set column [expr {$right + [rule Mn.b] + [m2_width]}]
    set fvdd [dict get $forward vdd]
    set rvdd [{*}$flip [dict get $return vdd]]
    foreach rail [list $fvdd $rvdd] {
        lassign $rail - ry1 - ry2
        paint m1 [list [lindex $rail 2] $ry1 [expr {$column + [m2_width]}] $ry2]
    }
    set fvdd_y [lindex [rect_center $fvdd] 1]
    set rvdd_y [lindex [rect_center $rvdd] 1]
    via 1 $column $fvdd_y
    via 1 $column $rvdd_y
    wire m2 [m2_width] [list $column $fvdd_y $column $rvdd_y]

    # Pins
    set pins [dict create \
        FIN  [dict get $fcell pins D0] \
        FOUT [dict get $fcell pins Y] \
        RIN  [list m3 [{*}$flip [lindex [dict get $rcell pins D0] 1]]] \
        ROUT [list m3 [{*}$flip [lindex [dict get $rcell pins Y] 1]]] \
        ACT  [list m3 [lindex [dict get $forward tracks a] 1]] \
        TURN [list m3 [{*}$flip [lindex [dict get $return tracks t] 1]]] \
        SENS [list m3 [lindex [dict get $forward tracks s] 1]] \
        VDD  [list m1 $fvdd] \
        VSS  [list m1 [dict get $forward vss]]]

    set top [dict get $forward template top]
    return [dict create bbox [list $x0 [expr {2 * $axis - $top}] [expr {$column + [m2_width]}] $top] \
                pins $pins forward $forward return $return axis $axis]
}
