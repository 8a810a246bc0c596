# ------------------------------------------------------------------------------
# tro.tcl  Floor plan and wiring of the whole TRO
# ------------------------------------------------------------------------------
# The TRO holds the signed-off cells as instances, read from the folder where
# they were built. The eleven delay pairs abut in one row, with the return
# cells mirrored under the forward cells. The start-up NAND and the output
# buffer sit at the start of the row, the two decoders in a row above it, and
# the control lines run in a channel of Metal3 tracks between the two, with
# Metal2 drops into the pairs. The turn lines reach the pairs from a second
# channel under the row, round the row's far end.

namespace eval nonaring {}

# ------------------------------------------------------------------------------
# Instances and their geometry
# ------------------------------------------------------------------------------
# Generator result of a cell, drawn once in a scratch cell that is not saved
proc nonaring::cell_geometry {name script} {
    set scratch tro_geometry_$name
    ::magic::load $scratch -silent
    set result [uplevel 1 $script]
    return $result
}

# Instance of a built cell with its origin at (x, y), grid units
proc nonaring::place {cell x y} {
    ::magic::box 0 0 0 0
    ::magic::getcell $cell child 0 0 parent [um $x] [um $y]
}

proc nonaring::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc nonaring::shift_pin {pin dx dy} {
    lassign $pin layer rect
    return [list $layer [shift $rect $dx $dy]]
}

# ------------------------------------------------------------------------------
# Rings and supply
# ------------------------------------------------------------------------------
# Gap between a ring's inner edge and a cell edge that holds a rail. A ring
# laid on a child's tap strip would put Magic's cuts of two cells on one
# strip, so the ring stays outside the cell and Metal1 bridges it to the rail.
proc nonaring::rail_clearance {} {
    return [expr {[rule Act.b] - ([rail_height] - [ring_width]) / 2 + 2}]
}

# p+ and n+ rings of one upright row on the template, from x1 to x2 with its
# VSS rail at y0; returns both ring results
proc nonaring::row_rings {x1 x2 y0 template} {
    set gap [rail_clearance]
    lassign [dict get $template pring] p1
    lassign [dict get $template nring] - n2
    set top [expr {$y0 + [dict get $template top]}]
    set vdd_top [expr {$y0 + [dict get $template vdd_y] + [rail_height]}]

    set p [guard_ring -type p -width [to_um [ring_width]] -box [lmap value [list \
        $x1 [expr {$y0 - $gap}] $x2 [expr {$y0 + $p1}]] {to_um $value}]]
    set n [guard_ring -type n -width [to_um [ring_width]] -box [lmap value [list \
        $x1 [expr {$y0 + $n2}] $x2 $top] {to_um $value}]]
    paint m1 [list $x1 [expr {$y0 - $gap}] $x2 $y0]
    paint m1 [list $x1 $vdd_top $x2 $top]
    return [list $p $n]
}

# Via cuts of one level over a rectangle, at the track pitch
proc nonaring::via_array {level rect} {
    lassign $rect x1 y1 x2 y2
    set margin [expr {[rule V1.a] / 2 + [rule Mn.c1]}]
    set step [track_pitch]
    for {set x [expr {$x1 + $margin}]} {$x <= $x2 - $margin} {incr x $step} {
        for {set y [expr {$y1 + $margin}]} {$y <= $y2 - $margin} {incr y $step} {
            via $level $x $y
        }
    }
}

# Metal1 from a rail's end to a Metal2 strap, with vias where they cross
proc nonaring::strap_rail {rail strap} {
    lassign $rail rx1 ry1 rx2 ry2
    lassign $strap sx1 - sx2 -
    paint m1 [list [expr {min($rx1, $sx1)}] $ry1 [expr {max($rx2, $sx2)}] $ry2]
    via_array 1 [list $sx1 $ry1 $sx2 $ry2]
}

# ------------------------------------------------------------------------------
# Wires between instances
# ------------------------------------------------------------------------------
# Metal2 vertical from (x, y1) to (x, y2), kept in a list so that the drops of
# a channel can be checked against each other
proc nonaring::drop {x y1 y2} {
    variable drops
    wire m2 [m2_width] [list $x $y1 $x $y2]
    lappend drops [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc nonaring::check_drops {} {
    variable drops
    set reach [expr {[m2_width] + [rule Mn.b]}]
    set count [llength $drops]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $drops $i] xa a1 a2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $drops $j] xb b1 b2
            if {$xa != $xb && abs($xa - $xb) < $reach && $a1 < $b2 + $reach && $b1 < $a2 + $reach} {
                error "nonaring: Metal2 drops at x [to_um $xa] and [to_um $xb] um are too close"
            }
        }
    }
}

# Position of a decoder from x0 in steps of step, the first at which every
# output that takes a track lies clear of the given drops
proc nonaring::clear_place {decoder track_y drops x0 step} {
    set reach [expr {[m2_width] + [rule Mn.b] + [track_pitch]}]
    for {set k 0} {$k < 50} {incr k} {
        set x [expr {$x0 + $k * $step}]
        set clear 1
        dict for {net pin} [dict get $decoder pins] {
            if {![dict exists $track_y $net]} {
                continue
            }
            foreach drop $drops {
                if {abs($x + [center_x $pin] - $drop) < $reach} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "nonaring: no place for a decoder clear of the pair drops"
}

# Metal4 loop wire: via3 on a Metal3 track at (x1, y1), up or down to the
# level y, across to x2 and on to the Metal3 track at (x2, y2)
proc nonaring::loop_wire {x1 y1 level x2 y2} {
    via 3 $x1 $y1
    via 3 $x2 $y2
    wire m4 [rule Mn.a] [list $x1 $y1 $x1 $level $x2 $level $x2 $y2]
}

# Square pad of a metal at (x, y) that meets the minimum area
proc nonaring::area_pad {layer x y} {
    set half [expr {(int(ceil(sqrt([area_rule Mn.d]))) + 1) / 2}]
    paint $layer [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Vias stacked from level first to level last at (x, y), with the metals
# between them padded to their minimum area
proc nonaring::via_stack {x y {first 2} {last 3}} {
    for {set level $first} {$level <= $last} {incr level} {
        via $level $x $y
        if {$level > $first} {
            area_pad m$level $x $y
        }
    }
}

proc nonaring::left_x {pin} {
    return [expr {[lindex $pin 1 0] + [rule Mn.a] / 2}]
}

proc nonaring::right_x {pin} {
    return [expr {[lindex $pin 1 2] - [rule Mn.a] / 2}]
}

proc nonaring::center_x {pin} {
    return [lindex [rect_center [lindex $pin 1]] 0]
}

proc nonaring::center_y {pin} {
    return [lindex [rect_center [lindex $pin 1]] 1]
}

# ------------------------------------------------------------------------------
# TRO
# ------------------------------------------------------------------------------
proc nonaring::tro {args} {
    variable drops
    set params [options tro {gap 1.5} $args]
    dict with params {}
    check_grid tro gap $gap
    if {[to_grid $gap] < [rule Mn.b]} {
        param_error tro gap "= $gap um is below the Metal2 spacing [rule_um Mn.b] um (Mn.b)"
    }
    # The decoders and the netlist serve eleven pairs
    set pairs 11
    set drops {}
    set space [to_grid $gap]
    set strap_width [expr {4 * [m2_width]}]
    set ring [ring_width]
    set pitch [track_pitch]
    set axis [expr {[rail_height] / 2}]

    # Geometry of every cell, from its own generator
    set logic [concat {*}[lmap {key value} [decode_sizes] {list -$key $value}]]
    set frame {-frame_wn 0.5 -frame_wp 1.0 -tracks 5}
    set pair   [cell_geometry pair {delay_pair}]
    set length [cell_geometry length {length_decoder}]
    set sens   [cell_geometry sensitivity {sensitivity_decoder}]
    set nand   [cell_geometry nand {startup_nand -wn 0.5 -wp 1.0 -l 0.13}]
    set buffer [cell_geometry buffer {output_buffer}]
    set decode_width [lindex [dict get [cell_geometry inverter {inverter {*}$logic {*}$frame}] bbox] 2]
    ::magic::load tro -silent

    lassign [dict get $pair bbox] - pair_y1 pair_width pair_y2
    set template [dict get $pair forward template]
    set pins [dict get $pair pins]

    # ==========================================================================
    # Pair row
    # ==========================================================================
    for {set k 1} {$k <= $pairs} {incr k} {
        set x [expr {($k - 1) * $pair_width}]
        dict set pair_x $k $x
        place delay_pair $x 0
    }
    set row_end [expr {$pairs * $pair_width}]

    # Dummies: pair 12's first tri-state after the last pair, pair 0's last
    # decode gate before the first, so that the end pairs see the same
    # neighbours as the rest
    set right [tristate_inverter {*}$frame -dummy 1 -x [to_um $row_end]]
    mirrored $axis [list tristate_inverter {*}$frame -dummy 1 -x [to_um $row_end]]
    set return_right [dict get $pair return right]
    set left_x [expr {$return_right - $decode_width - $pair_width}]
    mirrored $axis [list inverter {*}$logic {*}$frame -dummy 1 -x [to_um $left_x]]
    set xl $left_x
    set xr [lindex [dict get $right bbox] 2]

    # Rails through the whole row
    set vss_rail [list $xl 0 $xr [rail_height]]
    set fvdd [list $xl [dict get $template vdd_y] $xr [expr {[dict get $template vdd_y] + [rail_height]}]]
    set rvdd [reflect $axis $fvdd]
    foreach rail [list $vss_rail $fvdd $rvdd] {
        paint m1 $rail
    }

    # Rings: one p+ ring round the NMOS of both rows, an n+ ring round the
    # PMOS of each row, outer sides bridged to the VDD rails
    set gap_in [rail_clearance]
    lassign [dict get $template pring] p1
    lassign [dict get $template nring] - n2
    set top [dict get $template top]
    set vdd_top [expr {[dict get $template vdd_y] + [rail_height]}]
    set width [to_um $ring]
    guard_ring -type p -width $width -box [lmap value [list \
        $xl [expr {2 * $axis - $p1}] $xr $p1] {to_um $value}]
    guard_ring -type n -width $width -box [lmap value [list $xl $n2 $xr $top] {to_um $value}]
    guard_ring -type n -width $width -box [lmap value [list \
        $xl [expr {2 * $axis - $top}] $xr [expr {2 * $axis - $n2}]] {to_um $value}]
    paint m1 [list $xl $vdd_top $xr $top]
    paint m1 [reflect $axis [list $xl $vdd_top $xr $top]]
    set row_top [expr {$top + $ring}]
    set row_bottom [expr {2 * $axis - $top - $ring}]

    # ==========================================================================
    # Loop wires
    # ==========================================================================
    # Forward output to the next forward input above the turn wire, return
    # output to the previous return input under it. Every wire lands on its
    # input at x_in and leaves its output at x_out, one via pad and one space
    # to the right, so that a wire ends before the next one starts: the forward
    # and the return wires have the same shape, a pitch less one step long.
    set fin [dict get $pins FIN]
    set fout [dict get $pins FOUT]
    set rin [dict get $pins RIN]
    set rout [dict get $pins ROUT]
    set via_half [expr {[rule Vn.a] / 2 + [rule Vn.c1]}]
    set step [expr {2 * $via_half + [rule Mn.b]}]
    set x_in [left_x $fout]
    set x_out [expr {$x_in + $step}]
    foreach pin [list $fin $rout] {
        if {$x_in < [left_x $pin] || $x_in > [right_x $pin]} {
            error "nonaring: loop wire input off its pin"
        }
    }
    foreach pin [list $fout $rin] {
        if {$x_out < [left_x $pin] || $x_out > [right_x $pin]} {
            error "nonaring: loop wire output off its pin"
        }
    }
    set turn_bottom [expr {[center_y $rin] - $via_half}]
    set return_level [expr {$turn_bottom - [rule Mn.b] - [rule Mn.a] / 2 - 4}]
    set forward_level [expr {2 * $axis - $return_level}]
    for {set k 1} {$k < $pairs} {incr k} {
        set here [dict get $pair_x $k]
        set next [dict get $pair_x [expr {$k + 1}]]
        loop_wire [expr {$here + $x_out}] [center_y $fout] $forward_level \
                  [expr {$next + $x_in}] [center_y $fin]
        loop_wire [expr {$next + $x_in}] [center_y $rout] $return_level \
                  [expr {$here + $x_out}] [center_y $rin]
    }

    # Pair 11's return input to VSS, shaped as the others up to the row's end
    set last [dict get $pair_x $pairs]
    set tie_x [expr {$row_end + $x_in}]
    via 3 [expr {$last + $x_out}] [center_y $rin]
    wire m4 [rule Mn.a] [list [expr {$last + $x_out}] [center_y $rin] \
        [expr {$last + $x_out}] $return_level $tie_x $return_level $tie_x $axis]
    via_stack $tie_x $axis 1 3
    paint m1 [list $xr 0 [expr {$tie_x + $via_half}] [rail_height]]

    # ==========================================================================
    # Start-up NAND and output buffer
    # ==========================================================================
    lassign [dict get $nand bbox] - - nand_width
    lassign [dict get $buffer bbox] - - buffer_width
    set vss_strap_x2 [expr {$xl - $ring - $space}]
    set vss_strap_x1 [expr {$vss_strap_x2 - $strap_width}]
    set vdd_strap_x2 [expr {$vss_strap_x1 - $space}]
    set vdd_strap_x1 [expr {$vdd_strap_x2 - $strap_width}]
    set nand_x [expr {$vdd_strap_x1 - $space - $ring - $nand_width}]
    set buffer_x [expr {$nand_x - $buffer_width}]
    place output_buffer $buffer_x 0
    place startup_nand $nand_x 0
    set group_template [dict get [lindex [dict get $buffer stages] 0] template]
    row_rings $buffer_x [expr {$nand_x + $nand_width}] 0 $group_template

    # NAND output to pair 1 and the buffer, pair 1's return output to NAND B
    set first [dict get $pair_x 1]
    set nand_y [shift_pin [dict get $nand pins Y] $nand_x 0]
    set y_x [center_x $nand_y]
    set y_top [expr {[lindex $nand_y 1 3] - [m2_width] / 2}]
    via_stack $y_x $y_top
    loop_wire $y_x $y_top $forward_level [expr {$first + $x_in}] [center_y $fin]
    set middle [expr {[lindex [dict get $group_template channel] 0] + \
                      ([lindex [dict get $group_template channel] 1] - [lindex [dict get $group_template channel] 0]) / 2}]
    set buffer_a [shift_pin [dict get $buffer pins A] $buffer_x 0]
    via 2 $y_x $middle
    via 2 [center_x $buffer_a] $middle
    wire m3 [rule Mn.a] [list [center_x $buffer_a] $middle $y_x $middle]
    lassign [lindex [dict get $nand routes B] 0] bx1 by1 bx2 -
    set b_x [expr {$nand_x + ($bx1 + $bx2) / 2}]
    set b_y [expr {$by1 + [m2_width] / 2}]
    wire m2 [m2_width] [list $b_x $b_y $b_x $return_level]
    via_stack $b_x $return_level
    loop_wire [expr {$first + $x_in}] [center_y $rout] $return_level $b_x $return_level

    # ==========================================================================
    # Decoders and control channel
    # ==========================================================================
    # Tracks from the bottom: the turn lines, which leave to the right, then
    # ACT and SENS
    set channel_y [expr {$row_top + $space}]
    set nets {}
    for {set i 4} {$i <= 11} {incr i} { lappend nets TURN$i }
    for {set i 5} {$i <= 11} {incr i} { lappend nets ACT$i }
    for {set i 1} {$i <= 7} {incr i} { lappend nets SENS$i }
    set index 0
    foreach net $nets {
        dict set track_y $net [expr {$channel_y + $pitch / 2 + $index * $pitch}]
        incr index
    }
    set decoder_y [expr {$channel_y + $index * $pitch + $space + $gap_in + $ring}]

    # Length decoder over the row's far end, Sensitivity decoder over its
    # start, each moved along by whole track pitches until no output lies
    # beside a pair's drop
    set act_x [right_x [dict get $pins ACT]]
    set sens_x_pair [left_x [dict get $pins SENS]]
    set pair_drops {}
    for {set k 1} {$k <= $pairs} {incr k} {
        if {$k > 4} { lappend pair_drops [expr {[dict get $pair_x $k] + $act_x}] }
        if {$k < 8} { lappend pair_drops [expr {[dict get $pair_x $k] + $sens_x_pair}] }
    }
    set length_x [clear_place $length $track_y $pair_drops \
                      [expr {$xr - [lindex [dict get $length bbox] 2]}] [expr {-$pitch}]]
    set sens_x [clear_place $sens $track_y $pair_drops $xl $pitch]
    place length_decoder $length_x $decoder_y
    place sensitivity_decoder $sens_x $decoder_y
    row_rings $length_x $xr $decoder_y [dict get $length template]
    row_rings $sens_x [expr {$sens_x + [lindex [dict get $sens bbox] 2]}] $decoder_y [dict get $sens template]

    # Decoder outputs down to their tracks
    set ends [dict create]
    foreach {decoder x0} [list $length $length_x $sens $sens_x] {
        dict for {net pin} [dict get $decoder pins] {
            if {![dict exists $track_y $net]} {
                continue
            }
            set x [expr {$x0 + [center_x $pin]}]
            set y [dict get $track_y $net]
            drop $x [expr {$decoder_y + [lindex $pin 1 1] + [m2_width] / 2}] $y
            via 2 $x $y
            dict lappend ends $net $x
        }
    }

    # Pair drops: ACT at its track's right end, SENS up the column of the
    # first decode gate's input
    set act_y [center_y [dict get $pins ACT]]
    set sens_y [center_y [dict get $pins SENS]]
    set turn_x [left_x [dict get $pins TURN]]
    set turn_y [center_y [dict get $pins TURN]]
    set column_y [lindex [dict get $template channel] 1]
    # A line held at its rail in the pair (ACT of pairs 1 to 4, SENS of pairs
    # 8 to 11) takes a Via1 on its pin instead of a drop
    for {set k 1} {$k <= $pairs} {incr k} {
        set x0 [dict get $pair_x $k]
        foreach {net fixed x pin_y from_y} [list \
                ACT  [expr {$k <= 4}] $act_x       $act_y  $act_y \
                SENS [expr {$k >= 8}] $sens_x_pair $sens_y $column_y] {
            set x [expr {$x0 + $x}]
            if {$fixed} {
                via 1 $x $pin_y
            } else {
                set y [dict get $track_y $net$k]
                drop $x $from_y $y
                via 2 $x $y
                dict lappend ends $net$k $x
            }
        }
    }

    # Turn lines round the far end into a channel under the row. Its lowest
    # track ties the turn of pairs 1 to 3 to VSS.
    set wrap_x [expr {$xr + $ring + $space + [m2_width] / 2}]
    set bottom_y [expr {$row_bottom - $space - $pitch / 2}]
    set tie_y $bottom_y
    set turns [dict create]
    for {set i 4} {$i <= 11} {incr i} {
        set x [expr {$wrap_x + ($i - 4) * ([m2_width] + [rule Mn.b] + 2)}]
        set low [expr {$bottom_y - ($i - 3) * $pitch}]
        set high [dict get $track_y TURN$i]
        drop $x $high $low
        via 2 $x $high
        via 2 $x $low
        dict lappend ends TURN$i $x
        dict set turns $i [list $low $x]
    }
    set last_wrap [expr {$wrap_x + 7 * ([m2_width] + [rule Mn.b] + 2)}]
    set tie_ends {}
    for {set k 1} {$k <= $pairs} {incr k} {
        set x [expr {[dict get $pair_x $k] + $turn_x}]
        if {$k <= 3} {
            set y $tie_y
            lappend tie_ends $x
        } else {
            lassign [dict get $turns $k] y wx
            wire m3 [rule Mn.a] [list $x $y $wx $y]
        }
        drop $x $turn_y $y
        via 2 $x $y
    }
    dict for {net xs} $ends {
        track [dict get $track_y $net] $xs
    }
    check_drops

    # ==========================================================================
    # Supply straps
    # ==========================================================================
    set strap_bottom [expr {$tie_y - $pitch / 2}]
    set left_top [expr {$decoder_y + [lindex [dict get $sens pins VDD] 1 3]}]
    set right_top [expr {$decoder_y + [lindex [dict get $length pins VDD] 1 3]}]
    set left_vss [list $vss_strap_x1 $strap_bottom $vss_strap_x2 [expr {$decoder_y + [rail_height]}]]
    set left_vdd [list $vdd_strap_x1 [lindex $rvdd 1] $vdd_strap_x2 $left_top]
    set right_vss_x1 [expr {$last_wrap + [m2_width] / 2 + $space}]
    set right_vdd_x1 [expr {$right_vss_x1 + $strap_width + $space}]
    set right_vss [list $right_vss_x1 0 [expr {$right_vss_x1 + $strap_width}] [expr {$decoder_y + [rail_height]}]]
    set right_vdd [list $right_vdd_x1 [lindex $rvdd 1] [expr {$right_vdd_x1 + $strap_width}] $right_top]
    foreach strap [list $left_vss $left_vdd $right_vss $right_vdd] {
        paint m2 $strap
    }

    # Rails of the row, the decoders and the NAND group to the straps. The
    # NAND group's rails go out at the full height of rail and ring, so the
    # buffer's supply wires are wider than a cell's rail.
    foreach strap [list $left_vss $right_vss] {
        strap_rail $vss_rail $strap
    }
    foreach strap [list $left_vdd $right_vdd] {
        strap_rail $fvdd $strap
        strap_rail $rvdd $strap
    }
    set group_right [expr {$nand_x + $nand_width + $ring}]
    set group_vdd_y [dict get $group_template vdd_y]
    strap_rail [list $group_right [expr {-$gap_in - $ring}] $group_right [rail_height]] $left_vss
    strap_rail [list $group_right $group_vdd_y $group_right \
                    [expr {[dict get $group_template top] + $ring}]] $left_vdd
    foreach {decoder x0 vss_strap vdd_strap} [list $sens $sens_x $left_vss $left_vdd \
                                                  $length $length_x $right_vss $right_vdd] {
        strap_rail [shift [lindex [dict get $decoder pins VSS] 1] $x0 $decoder_y] $vss_strap
        strap_rail [shift [lindex [dict get $decoder pins VDD] 1] $x0 $decoder_y] $vdd_strap
    }
    set tie_strap_x [lindex [rect_center $left_vss] 0]
    via 2 $tie_strap_x $tie_y
    track $tie_y [concat $tie_ends $tie_strap_x]

    # CLK: the buffer's output column out to the block's left edge on a
    # Metal3 wire four tracks wide, in the NMOS half under the wire to the
    # buffer's input
    lassign [lindex [dict get $buffer pins Y] 1] yx1 yy1 yx2 -
    set clk_width [expr {4 * [rule Mn.a]}]
    set clk_top [expr {$middle - [rule Mn.a] / 2 - [rule Mn.b] - $pitch}]
    set clk_wire [list [expr {$buffer_x - $ring}] [expr {$clk_top - $clk_width}] \
                       [expr {$buffer_x + $yx2}] $clk_top]
    if {[lindex $clk_wire 1] < $yy1} {
        error "nonaring: CLK wire below the buffer's output column"
    }
    paint m3 $clk_wire
    via_array 2 [list [expr {$buffer_x + $yx1}] [lindex $clk_wire 1] [expr {$buffer_x + $yx2}] $clk_top]

    # ==========================================================================
    # Ports
    # ==========================================================================
    set ports [dict create \
        EN  [shift_pin [dict get $nand pins A] $nand_x 0] \
        CLK [list m3 $clk_wire] \
        VDD [list m2 $left_vdd] \
        VSS [list m2 $left_vss]]
    foreach bit {0 1 2} {
        dict set ports LEN$bit [shift_pin [dict get $length pins LEN$bit] $length_x $decoder_y]
        dict set ports SEN$bit [shift_pin [dict get $sens pins SEN$bit] $sens_x $decoder_y]
    }
    dict for {name pin} $ports {
        paint {*}$pin
    }

    set bbox [list [expr {$buffer_x - $ring}] $strap_bottom \
                   [expr {$right_vdd_x1 + $strap_width}] [expr {$decoder_y + [dict get $length template top] + $ring}]]
    return [dict create bbox $bbox pins $ports pair_x $pair_x]
}
