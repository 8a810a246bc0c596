# ------------------------------------------------------------------------------
# cells.tcl  Tri-state inverter and start-up NAND
# ------------------------------------------------------------------------------
# Both cells share one template: VSS rail with its substrate tap at the bottom,
# NMOS, a channel, PMOS, and the VDD rail with its well tap at the top. NMOS and
# PMOS gates are separate poly, and every net that joins the two halves crosses
# the channel on Metal2 only, so that a block can run the inner sides of a p+
# and an n+ guard ring through the channel.

namespace eval nonaring {}

# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------
# Heights in grid units, from the cell's lower edge
proc nonaring::template {wn wp {tracks 0}} {
    set rail [rail_height]
    set head [expr {[rule Cnt.a] + 2 * [rule Cnt.d]}]
    set bar_gap [expr {[rule Gat.c] + [rule Gat.b]}]
    set metal_gap [rule M1.b]
    set tap [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
    set zone [expr {$tracks * [track_pitch]}]

    set nmos_y [expr {$rail + $zone + $metal_gap + $head + $bar_gap}]
    set channel_y1 [expr {$nmos_y + $wn + $bar_gap + $head}]
    set pring_y1 [expr {$channel_y1 + $metal_gap}]
    set pring_y2 [expr {$pring_y1 + $tap}]
    set well_y [expr {$pring_y2 + [rule NW.f]}]
    set nring_y1 [expr {$well_y + [rule NW.e]}]
    set nring_y2 [expr {$nring_y1 + $tap}]
    set channel_y2 [expr {$nring_y2 + $metal_gap}]
    set pmos_y [expr {$channel_y2 + $head + $bar_gap}]
    set vdd_y [expr {$pmos_y + $wp + $bar_gap + $head + $metal_gap + $zone}]
    set top [expr {$vdd_y + ($rail + $tap) / 2 + [rule NW.e]}]

    # Metal3 track slots between each rail and the pads beside it
    set south {}
    set north {}
    for {set k 0} {$k <= $tracks} {incr k} {
        lappend south [expr {$rail / 2 + $k * [track_pitch]}]
        lappend north [expr {$vdd_y + $rail / 2 - $k * [track_pitch]}]
    }

    return [dict create nmos_y $nmos_y pmos_y $pmos_y vdd_y $vdd_y top $top \
                channel [list $channel_y1 $channel_y2] well_y $well_y \
                pring [list $pring_y1 $pring_y2] nring [list $nring_y1 $nring_y2] \
                south $south north $north]
}

# Pitch of Metal3 tracks that carry a via on Metal2 below them
proc nonaring::track_pitch {} {
    set via [expr {[rule Vn.a] / 2 + [rule Mn.c1]}]
    set pitch [expr {[rule Mn.a] / 2 + [rule Mn.b] + $via}]
    return [expr {$pitch + $pitch % 2}]
}

# Left margin from the cell edge to the first diffusion, clear of NW.c
proc nonaring::cell_margin {} {
    return [expr {[rule NW.c] + 8}]
}

proc nonaring::check_sizes {generator params} {
    check_width $generator wn [dict get $params wn]
    check_width $generator wp [dict get $params wp]
    check_length $generator l [dict get $params l]
    check_fingers $generator fingers [dict get $params fingers]
    foreach name {frame_wn frame_wp} {
        if {[dict exists $params $name]} {
            check_grid $generator $name [dict get $params $name]
        }
    }
    if {[dict exists $params dummy] && [dict get $params dummy] ni {0 1}} {
        param_error $generator dummy "= [dict get $params dummy] is not 0 or 1"
    }
    if {[dict exists $params tracks]} {
        set tracks [dict get $params tracks]
        if {![string is integer -strict $tracks] || $tracks < 0} {
            param_error $generator tracks "= $tracks is not a whole number of 0 or more"
        }
    }
    check_origin $generator $params
}

# Widened strap with Via1 at the middle of the diffusion strip
proc nonaring::via_strap {contact diff} {
    lassign $contact cx1 cy1 cx2 cy2
    set x [expr {($cx1 + $cx2) / 2}]
    set half [expr {[rule Cnt.a] / 2 + [strap_extra]}]
    paint m1 [list [expr {$x - $half}] $cy1 [expr {$x + $half}] $cy2]
    set y [expr {([lindex $diff 1] + [lindex $diff 3]) / 2}]
    via1 $x $y
    return [list $x $y]
}

# Strap from a contact column to a rail
proc nonaring::rail_strap {contact rail} {
    lassign $contact cx1 cy1 cx2 cy2
    set rail_y [expr {([lindex $rail 1] + [lindex $rail 3]) / 2}]
    paint m1 [list $cx1 [expr {min($cy1, $rail_y)}] $cx2 [expr {max($cy2, $rail_y)}]]
}

proc nonaring::pad_center {stack k} {
    return [rect_center [dict get $stack pads $k]]
}

proc nonaring::m2_width {} {
    return [expr {[rule V1.a] + 2 * [rule Mn.c1]}]
}

# VDD and VSS pins of a row, from its first stage's rails to its last's
proc nonaring::row_rails {first last} {
    set pins [dict create]
    foreach rail {VDD VSS} {
        lassign [lindex [dict get $first pins $rail] 1] rx1 ry1
        lassign [lindex [dict get $last pins $rail] 1] - - rx2 ry2
        dict set pins $rail [list m1 [list $rx1 $ry1 $rx2 $ry2]]
    }
    return $pins
}

# Rails, taps and NWell over the full cell width
proc nonaring::cell_frame {x1 x2 y0 template} {
    set vss [tap_rail p $x1 $x2 $y0]
    set vdd [tap_rail n $x1 $x2 [expr {$y0 + [dict get $template vdd_y]}]]
    paint nwell [list $x1 [expr {$y0 + [dict get $template well_y]}] \
                      $x2 [expr {$y0 + [dict get $template top]}]]
    return [list $vss $vdd]
}

# ------------------------------------------------------------------------------
# Tri-state inverter
# ------------------------------------------------------------------------------
# Input device (or two in series, depth 3) next to the rail and the enable
# device next to the output, on each side. Fingers are mirrored, so contacts
# alternate between rail and output.
proc nonaring::tristate_inverter {args} {
    set params [options tristate_inverter {
        wn 0.5 wp 1.0 l 0.13 l_enable 0.13 depth 2 fingers 1
        frame_wn 0 frame_wp 0 tracks 0 dummy 0 x 0 y 0
    } $args]
    check_sizes tristate_inverter $params
    check_length tristate_inverter l_enable [dict get $params l_enable]
    if {[dict get $params depth] ni {2 3}} {
        param_error tristate_inverter depth "= [dict get $params depth] is not 2 or 3 devices in series"
    }
    dict with params {}

    # Input devices next to the rail, enable device next to the output
    set enable_pad [expr {$fingers % 2 ? "r" : "ro"}]
    set inputs [expr {$depth - 1}]
    set stage [draw_stage $params \
        [concat [lrepeat $inputs $l] [list $l_enable]] \
        [concat [lrepeat $inputs n] s] [concat [lrepeat $inputs s] n] \
        [concat [lrepeat $inputs l] [list $enable_pad]]]
    if {!$dummy} {
        dict set stage pins EN  [list m1 [dict get $stage nmos pads $inputs]]
        dict set stage pins ENB [list m1 [dict get $stage pmos pads $inputs]]
    }
    return $stage
}

# ------------------------------------------------------------------------------
# Inverter
# ------------------------------------------------------------------------------
proc nonaring::inverter {args} {
    set params [options inverter {
        wn 0.5 wp 1.0 l 0.13 fingers 1 frame_wn 0 frame_wp 0 tracks 0 dummy 0 x 0 y 0
    } $args]
    check_sizes inverter $params
    return [draw_stage $params [list [dict get $params l]] n s l]
}

# ------------------------------------------------------------------------------
# Inverting stage
# ------------------------------------------------------------------------------
# NMOS and PMOS stacks with gate 0 as the input on the channel side. Contacts
# alternate between rail and output, and the input and output cross the
# channel on Metal2. frame_wn and frame_wp, where larger than the device
# widths, set the template so that the stage lines up with wider neighbours.
proc nonaring::draw_stage {params lengths nmos_sides pmos_sides pads} {
    dict with params {}
    set x1 [to_grid $x]
    set y0 [to_grid $y]
    set template [template [to_grid [expr {max($wn, $frame_wn)}]] \
                      [to_grid [expr {max($wp, $frame_wp)}]] $tracks]
    set stack_x [to_um [expr {$x1 + [cell_margin]}]]

    # Devices
    set nmos [mos_stack -type nmos -w $wn -l $lengths -fingers $fingers \
                  -sides $nmos_sides -pads $pads \
                  -x $stack_x -y [to_um [expr {$y0 + [dict get $template nmos_y]}]]]
    set pmos [mos_stack -type pmos -w $wp -l $lengths -fingers $fingers \
                  -sides $pmos_sides -pads $pads \
                  -x $stack_x -y [to_um [expr {$y0 + [dict get $template pmos_y]}]]]
    set x2 [expr {max([lindex [dict get $nmos bbox] 2], [lindex [dict get $pmos bbox] 2]) \
                  + [cell_margin]}]
    lassign [cell_frame $x1 $x2 $y0 $template] vss vdd

    # A dummy ties every contact and gate pad to the rail of its side
    if {[dict exists $params dummy] && $dummy} {
        foreach side {nmos pmos} rail [list $vss $vdd] {
            set stack [set $side]
            foreach contact [dict get $stack contacts] {
                rail_strap $contact $rail
            }
            dict for {k pad} [dict get $stack pads] {
                lassign $pad px1 - px2 -
                set x [expr {($px1 + $px2) / 2}]
                set half [expr {[rule Cnt.a] / 2}]
                rail_strap [list [expr {$x - $half}] [lindex $pad 1] [expr {$x + $half}] [lindex $pad 3]] $rail
            }
        }
        lassign [dict get $template channel] c1 c2
        return [dict create bbox [list $x1 $y0 $x2 [expr {$y0 + [dict get $template top]}]] \
                    pins [dict create VDD [list m1 $vdd] VSS [list m1 $vss]] \
                    channel [list $x1 [expr {$y0 + $c1}] $x2 [expr {$y0 + $c2}]] \
                    template $template nmos $nmos pmos $pmos]
    }

    # Rail and output straps
    set outputs {}
    foreach side {nmos pmos} rail [list $vss $vdd] {
        set stack [set $side]
        set index 0
        foreach contact [dict get $stack contacts] {
            if {$index % 2} {
                dict lappend outputs $side [via_strap $contact [dict get $stack diff]]
            } else {
                rail_strap $contact $rail
            }
            incr index
        }
    }

    # Output on Metal2
    set width [m2_width]
    foreach side {nmos pmos} {
        set points [dict get $outputs $side]
        if {[llength $points] > 1} {
            lassign [lindex $points 0] bx by
            wire m2 $width [list $bx $by [lindex $points end 0] $by]
        }
    }
    lassign [lindex [dict get $outputs nmos] 0] yx yn
    lassign [lindex [dict get $outputs pmos] 0] - yp
    set output [lindex [wire m2 $width [list $yx $yn $yx $yp]] 0]

    # Input on Metal2 across the channel
    lassign [pad_center $nmos 0] ax an
    lassign [pad_center $pmos 0] - ap
    via1 $ax $an
    via1 $ax $ap
    set input [lindex [wire m2 $width [list $ax $an $ax $ap]] 0]

    lassign [dict get $template channel] c1 c2
    return [dict create bbox [list $x1 $y0 $x2 [expr {$y0 + [dict get $template top]}]] \
                pins [dict create A [list m2 $input] Y [list m2 $output] \
                          VDD [list m1 $vdd] VSS [list m1 $vss]] \
                channel [list $x1 [expr {$y0 + $c1}] $x2 [expr {$y0 + $c2}]] \
                template $template nmos $nmos pmos $pmos]
}

# ------------------------------------------------------------------------------
# Start-up NAND
# ------------------------------------------------------------------------------
# NMOS in series (Y, A, B, VSS), PMOS in parallel sharing the output contact
# (VDD, B, Y, A, VDD). The PMOS output column lines up with the NMOS output.
proc nonaring::startup_nand {args} {
    set params [options startup_nand {
        wn 0.5 wp 1.0 l 0.13 fingers 1 frame_wn 0 frame_wp 0 tracks 0 x 0 y 0
    } $args]
    check_sizes startup_nand $params
    if {[dict get $params fingers] != 1} {
        param_error startup_nand fingers "= [dict get $params fingers] is not drawn; the NAND has one finger"
    }
    dict with params {}

    set x1 [to_grid $x]
    set y0 [to_grid $y]
    set template [template [to_grid [expr {max($wn, $frame_wn)}]] \
                      [to_grid [expr {max($wp, $frame_wp)}]] $tracks]
    set left_x [expr {$x1 + 2 * [cell_margin]}]

    # Devices
    set pmos_y [to_um [expr {$y0 + [dict get $template pmos_y]}]]
    set left [mos_stack -type pmos -w $wp -l [list $l] -sides s -pads lo \
                  -x [to_um $left_x] -y $pmos_y]
    set output_x [expr {[lindex [dict get $left cuts] 1 0] - [rule Cnt.c]}]
    set right [mos_stack -type pmos -w $wp -l [list $l] -sides s -pads ro \
                   -x [to_um $output_x] -y $pmos_y]
    set nmos [mos_stack -type nmos -w $wn -l [list $l $l] -sides {n s} -pads {ro lo} \
                  -x [to_um $output_x] -y [to_um [expr {$y0 + [dict get $template nmos_y]}]]]
    set x2 [expr {max([lindex [dict get $nmos bbox] 2], [lindex [dict get $right bbox] 2]) \
                  + [cell_margin]}]
    lassign [cell_frame $x1 $x2 $y0 $template] vss vdd

    # Straps
    rail_strap [lindex [dict get $nmos contacts] 1] $vss
    rail_strap [lindex [dict get $left contacts] 0] $vdd
    rail_strap [lindex [dict get $right contacts] 1] $vdd
    lassign [via_strap [lindex [dict get $nmos contacts] 0] [dict get $nmos diff]] yx yn
    lassign [via_strap [lindex [dict get $right contacts] 0] [dict get $right diff]] - yp

    # Metal2 across the channel, jogging at its middle
    set width [m2_width]
    lassign [dict get $template channel] c1 c2
    set jog [expr {$y0 + ($c1 + $c2) / 2}]
    set output [lindex [wire m2 $width [list $yx $yn $yx $yp]] 0]
    set pins [dict create Y [list m2 $output]]
    set routes [dict create]
    foreach name {A B} lower [list [pad_center $nmos 0] [pad_center $nmos 1]] \
            upper [list [pad_center $right 0] [pad_center $left 0]] {
        lassign $lower lx ly
        lassign $upper ux uy
        via1 $lx $ly
        via1 $ux $uy
        set rects [wire m2 $width [list $lx $ly $lx $jog $ux $jog $ux $uy]]
        dict set pins $name [list m2 [lindex $rects end]]
        dict set routes $name $rects
    }
    dict set pins VDD [list m1 $vdd]
    dict set pins VSS [list m1 $vss]

    return [dict create bbox [list $x1 $y0 $x2 [expr {$y0 + [dict get $template top]}]] \
                pins $pins channel [list $x1 [expr {$y0 + $c1}] $x2 [expr {$y0 + $c2}]] \
                routes $routes template $template nmos $nmos pmos_left $left pmos_right $right]
}

# ------------------------------------------------------------------------------
# Delay cell
# ------------------------------------------------------------------------------
# Inverting 2:1 multiplexer of four tri-state inverters on one output: D0
# nominal, D0 sensitive, D1 nominal, D1 sensitive, left to right. Inputs and
# output join on Metal3 tracks over the channel.
# Sizes of the supply-sensitive tri-state: the nominal circuit with 0.41 um
# input devices and 0.13 um enable devices (long_l041 of the sensitivity study)
proc nonaring::sensitive_variant {} {
    return {wn 0.5 wp 1.0 l 0.41 depth 2}
}

proc nonaring::delay_cell {args} {
    set variant [sensitive_variant]
    set params [options delay_cell [list \
        wn 0.5 wp 1.0 l 0.13 \
        s_wn [dict get $variant wn] s_wp [dict get $variant wp] \
        s_l [dict get $variant l] s_depth [dict get $variant depth] tracks 0 x 0 y 0] $args]
    foreach name {wn wp s_wn s_wp} {
        check_width delay_cell $name [dict get $params $name]
    }
    foreach name {l s_l} {
        check_length delay_cell $name [dict get $params $name]
    }
    check_origin delay_cell $params
    dict with params {}

    set frame [list -frame_wn [expr {max($wn, $s_wn)}] -frame_wp [expr {max($wp, $s_wp)}] -tracks $tracks]
    set nominal [concat [list -wn $wn -wp $wp -l $l] $frame]
    set sensitive [concat [list -wn $s_wn -wp $s_wp -l $s_l -depth $s_depth] $frame]

    # Tri-states side by side
    set cursor [to_grid $x]
    set stages {}
    foreach name {0N 0S 1N 1S} options [list $nominal $sensitive $nominal $sensitive] {
        set stage [tristate_inverter {*}$options -x [to_um $cursor] -y $y]
        dict set stages $name $stage
        set cursor [lindex [dict get $stage bbox] 2]
    }

    # Metal3 tracks over the channel
    lassign [dict get [dict get $stages 0N] channel] - c1 - c2
    set width [rule Mn.a]
    set output_y [expr {$c1 + ($c2 - $c1) / 4}]
    set input_y [expr {$c2 - ($c2 - $c1) / 4}]
    set pins [dict create]
    foreach input {D0 D1} pair [list {0N 0S} {1N 1S}] {
        set xs {}
        foreach name $pair {
            set a [lindex [dict get $stages $name pins A] 1]
            set ax [lindex [rect_center $a] 0]
            via 2 $ax $input_y
            lappend xs $ax
        }
        dict set pins $input [list m3 [lindex [wire m3 $width [list {*}[lrange $xs 0 0] $input_y [lindex $xs end] $input_y]] 0]]
    }
    set xs {}
    dict for {name stage} $stages {
        set yx [lindex [rect_center [lindex [dict get $stage pins Y] 1]] 0]
        via 2 $yx $output_y
        lappend xs $yx
    }
    dict set pins Y [list m3 [lindex [wire m3 $width [list [lindex $xs 0] $output_y [lindex $xs end] $output_y]] 0]]

    # Enables and rails
    dict for {name stage} $stages {
        dict set pins EN$name  [dict get $stage pins EN]
        dict set pins ENB$name [dict get $stage pins ENB]
    }
    set first [dict get $stages 0N]
    set last [dict get $stages 1S]
    set pins [dict merge $pins [row_rails $first $last]]

    lassign [dict get $first bbox] bx1 by1
    lassign [dict get $last bbox] - - bx2 by2
    return [dict create bbox [list $bx1 $by1 $bx2 $by2] pins $pins stages $stages \
                channel [list $bx1 $c1 $bx2 $c2] template [dict get $first template]]
}
