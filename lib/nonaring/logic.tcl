# ------------------------------------------------------------------------------
# logic.tcl  Rows of static gates, the Length and Sensitivity decoders and the
# output buffer
# ------------------------------------------------------------------------------
# A gate row draws inverters and two-input NANDs side by side in the cell
# template, left to right in the order of its plan, and joins every net of two
# or more pins on a Metal3 track in the zone between a rail and the pads beside
# it. Tracks are given slots by the left-edge rule, so nets whose spans do not
# overlap share a slot. A NAND's A input reaches only the north zone and its B
# input only the south zone (see startup_nand); inverter pins and NAND outputs
# reach both. A net of one pin keeps its Metal2 pin and takes no track.

namespace eval nonaring {}

# Pins of each gate kind and the zones that each pin can reach
proc nonaring::gate_pins {kind} {
    switch -- $kind {
        inverter { return {A {south north} Y {south north}} }
        nand     { return {A {north} B {south} Y {south north}} }
    }
    error "nonaring: gate kind $kind is not drawn (inverter, nand)"
}

# Checks a plan of {name kind {pin net ...}} entries
proc nonaring::check_plan {generator plan} {
    if {![llength $plan] || [llength $plan] % 3} {
        param_error $generator plan "must be a list of name, kind and pin-net list, one gate or more"
    }
    set names {}
    foreach {name kind nets} $plan {
        if {$kind ni {inverter nand}} {
            param_error $generator plan "gate $name: kind $kind is not drawn (inverter, nand)"
        }
        if {$name in $names} {
            param_error $generator plan "gate $name is named twice"
        }
        lappend names $name
        if {[llength $nets] % 2} {
            param_error $generator plan "gate $name: pins and nets must come in pairs"
        }
        set wanted [lsort [dict keys [gate_pins $kind]]]
        set given [lsort [dict keys $nets]]
        if {$given ne $wanted} {
            set inputs [expr {[llength $given] - 1}]
            param_error $generator plan "gate $name: a $kind has pins [join $wanted {, }], not [join $given {, }] ($inputs inputs given)"
        }
    }
}

# Left-edge slot assignment. spans is a list of {net zones x1 x2}, where zones
# lists the zones that the net may take. Nets are taken in order of their left
# end; each takes the lowest slot that is free at its left end, in whichever
# of its zones has the lower one (south on a tie). Returns a dict net ->
# {zone slot}, or an error naming the zone that has too few slots.
proc nonaring::assign_slots {generator spans slots gap} {
    set result [dict create]
    set ends [dict create south {} north {}]
    foreach entry [lsort -integer -index 2 $spans] {
        lassign $entry net zones x1 x2
        set best ""
        foreach zone $zones {
            set used [dict get $ends $zone]
            set free [llength $used]
            for {set slot 0} {$slot < [llength $used]} {incr slot} {
                if {[lindex $used $slot] + $gap <= $x1} {
                    set free $slot
                    break
                }
            }
            if {$best eq "" || $free < [lindex $best 1]} {
                set best [list $zone $free]
            }
        }
        lassign $best zone slot
        if {$slot >= $slots} {
            param_error $generator tracks "= [expr {$slots - 1}] leaves too few slots in the $zone zone for net $net"
        }
        set used [dict get $ends $zone]
        if {$slot == [llength $used]} {
            lappend used $x2
        } else {
            lset used $slot $x2
        }
        dict set ends $zone $used
        dict set result $net [list $zone $slot]
    }
    return $result
}

# One row of gates from x (grid units) with its lower edge at 0. sizes is a
# dict of wn, wp and l; zones is a dict net -> south or north for nets that
# must sit in one zone. Returns bbox, pins by net, rails and the template.
proc nonaring::gate_row {generator plan sizes zones tracks x} {
    check_plan $generator $plan
    set frame [list -frame_wn [dict get $sizes wn] -frame_wp [dict get $sizes wp] -tracks $tracks]
    set logic [concat {*}[lmap {key value} $sizes {list -$key $value}]]

    # Gates
    set cursor $x
    set net_pins [dict create]
    set first ""
    foreach {name kind nets} $plan {
        if {$kind eq "nand"} {
            set gate [startup_nand {*}$logic {*}$frame -x [to_um $cursor]]
        } else {
            set gate [inverter {*}$logic {*}$frame -x [to_um $cursor]]
        }
        set reach [gate_pins $kind]
        foreach {pin net} $nets {
            set rect [dict get $gate pins $pin]
            if {$kind eq "nand" && $pin eq "B"} {
                set rect [list m2 [lindex [dict get $gate routes B] 0]]
            }
            dict lappend net_pins $net [list $rect [dict get $reach $pin]]
        }
        if {$first eq ""} {
            set first $gate
        }
        set last $gate
        set cursor [lindex [dict get $gate bbox] 2]
    }
    set template [dict get $first template]

    # Zone of each net of two or more pins: the zones that all its pins reach
    set spans {}
    dict for {net pins} $net_pins {
        if {[llength $pins] < 2} {
            continue
        }
        set allowed {south north}
        set xs {}
        foreach pin $pins {
            lassign $pin rect reach
            set allowed [lmap zone $allowed {expr {$zone in $reach ? $zone : [continue]}}]
            lappend xs [lindex [rect_center [lindex $rect 1]] 0]
        }
        if {[dict exists $zones $net]} {
            set zone [dict get $zones $net]
            if {$zone ni $allowed} {
                param_error $generator zones "net $net is set to the $zone zone, which one of its pins cannot reach"
            }
            set allowed [list $zone]
        } elseif {![llength $allowed]} {
            param_error $generator plan "net $net joins a NAND A input and a NAND B input, which reach different zones"
        }
        lappend spans [list $net $allowed [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set slots [assign_slots $generator $spans [expr {$tracks + 1}] [track_pitch]]

    # Tracks, and pins by net
    set pins [dict create]
    foreach span $spans {
        set net [lindex $span 0]
        lassign [dict get $slots $net] zone slot
        set y [lindex [dict get $template $zone] $slot]
        set xs {}
        foreach pin [dict get $net_pins $net] {
            lappend xs [to_track [lindex $pin 0] $y]
        }
        dict set pins $net [list m3 [track $y $xs]]
    }
    dict for {net entries} $net_pins {
        if {[llength $entries] == 1} {
            dict set pins $net [lindex $entries 0 0]
        }
    }

    lassign [dict get $first pins VSS] - vss1
    lassign [dict get $last pins VSS] - vss2
    lassign [dict get $first pins VDD] - vdd1
    lassign [dict get $last pins VDD] - vdd2
    dict set pins VSS [list m1 [rect_union $vss1 $vss2]]
    dict set pins VDD [list m1 [rect_union $vdd1 $vdd2]]
    lassign [dict get $first bbox] bx1 by1
    lassign [dict get $last bbox] - - bx2 by2
    return [dict create bbox [list $bx1 $by1 $bx2 $by2] pins $pins template $template \
                slots $slots]
}

# ------------------------------------------------------------------------------
# Decoders
# ------------------------------------------------------------------------------
# Both decoders are predecoded into two-input NANDs and inverters, so no
# three-input gate is needed. Bits c0, c1 and c2 of a code, with b marking a
# complement; q00 to q11 are the four products of c1 and c0 and q00b, q11b
# their NAND outputs.
#
# Sizes of the decoder and control-strip gates: minimum width and length. The
# kit's LV NMOS leaks more at a longer channel at 27 C, and the gates with it
# (Nonaring cell sheet, section 6), so the length is the minimum.
proc nonaring::logic_sizes {} {
    return {wn 0.15 wp 0.15 l 0.13}
}

# Inverters that give the complements of the three code bits
proc nonaring::input_gates {bit} {
    set plan {}
    foreach k {0 1 2} {
        lappend plan ${bit}i$k inverter [list A $bit$k Y $bit${k}b]
    }
    return $plan
}

# NAND and inverter for each product of c1 and c0 named in codes (c1 c0)
proc nonaring::product_gates {bit q codes} {
    set plan {}
    foreach code $codes {
        lassign [split $code ""] one zero
        set a [expr {$zero ? "${bit}0" : "${bit}0b"}]
        set b [expr {$one ? "${bit}1" : "${bit}1b"}]
        lappend plan ${q}n$code nand [list A $a B $b Y $q${code}b]
        lappend plan ${q}v$code inverter [list A $q${code}b Y $q$code]
    }
    return $plan
}

# Thermometer gates: output i high when the code is i or more, i = 1 to 7,
# named by the command out; q is the prefix of the products q00 and q11
proc nonaring::thermometer_gates {bit out q} {
    set c1 ${bit}1; set c2 ${bit}2
    set plan {}
    # 1: c2 + c1 + c0       2: c2 + c1           3: c2 + c1 c0
    lappend plan ${bit}t1 nand [list A ${c2}b B ${q}00 Y [$out 1]]
    lappend plan ${bit}t2 nand [list A ${c2}b B ${c1}b Y [$out 2]]
    lappend plan ${bit}t3 nand [list A ${c2}b B ${q}11b Y [$out 3]]
    # 4: c2
    lappend plan ${bit}t4 inverter [list A ${c2}b Y [$out 4]]
    # 5: c2 (c1 + c0)       6: c2 c1             7: c2 c1 c0
    lappend plan ${bit}n5 nand [list A $c2 B ${q}00b Y ${bit}t5b]
    lappend plan ${bit}t5 inverter [list A ${bit}t5b Y [$out 5]]
    lappend plan ${bit}n6 nand [list A $c2 B $c1 Y ${bit}t6b]
    lappend plan ${bit}t6 inverter [list A ${bit}t6b Y [$out 6]]
    lappend plan ${bit}n7 nand [list A $c2 B ${q}11 Y ${bit}t7b]
    lappend plan ${bit}t7 inverter [list A ${bit}t7b Y [$out 7]]
    return $plan
}

proc nonaring::act_name {i} {
    return ACT[expr {4 + $i}]
}

proc nonaring::sens_name {i} {
    return SENS$i
}

# LEN0 to LEN2 into TURN4 to TURN11 (one-hot) and ACT5 to ACT11 (thermometer)
proc nonaring::length_decoder_plan {} {
    set plan [concat [input_gates LEN] [product_gates LEN Lq {00 01 10 11}]]
    # TURN of code 4 c2 + 2 c1 + c0, ordered so that each product's two users
    # sit side by side
    foreach code {00 01 10 11} {
        foreach c2 {0 1} {
            set turn TURN[expr {4 + 4 * $c2 + [scan $code %b]}]
            set select [expr {$c2 ? "LEN2" : "LEN2b"}]
            lappend plan m$turn nand [list A $select B Lq$code Y ${turn}b]
            lappend plan o$turn inverter [list A ${turn}b Y $turn]
        }
    }
    return [concat $plan [thermometer_gates LEN act_name Lq]]
}

# SEN0 to SEN2 into SENS1 to SENS7 (thermometer)
proc nonaring::sensitivity_decoder_plan {} {
    return [concat [input_gates SEN] [product_gates SEN Sq {00 11}] \
                [thermometer_gates SEN sens_name Sq]]
}

# Track counts (7 and 5) are the fewest with which the plans fit.
# Zones of the long input nets: c0 and c2 with their complements north, c1
# and its complement south, so that every NAND takes them on the pin that
# reaches that zone
proc nonaring::decoder_zones {bit} {
    return [list ${bit}0 north ${bit}0b north ${bit}2 north ${bit}2b north \
                 ${bit}1 south ${bit}1b south]
}

proc nonaring::decoder {generator plan bit tracks args} {
    set params [options $generator [list tracks $tracks x 0 y 0] $args]
    check_origin $generator $params
    set tracks [dict get $params tracks]
    if {![string is integer -strict $tracks] || $tracks < 1} {
        param_error $generator tracks "= $tracks is not a whole number of 1 or more"
    }
    if {[to_grid [dict get $params y]] != 0} {
        param_error $generator y "= [dict get $params y] must be 0; the row sits on its VSS rail"
    }
    return [gate_row $generator $plan [logic_sizes] [decoder_zones $bit] $tracks \
                [to_grid [dict get $params x]]]
}

proc nonaring::length_decoder {args} {
    return [decoder length_decoder [length_decoder_plan] LEN 7 {*}$args]
}

proc nonaring::sensitivity_decoder {args} {
    return [decoder sensitivity_decoder [sensitivity_decoder_plan] SEN 5 {*}$args]
}

# Port order of the decoders
proc nonaring::length_decoder_ports {} {
    set ports {LEN0 LEN1 LEN2}
    for {set i 4} {$i <= 11} {incr i} { lappend ports TURN$i }
    for {set i 5} {$i <= 11} {incr i} { lappend ports ACT$i }
    return [concat $ports VDD VSS]
}

proc nonaring::sensitivity_decoder_ports {} {
    set ports {SEN0 SEN1 SEN2}
    for {set i 1} {$i <= 7} {incr i} { lappend ports SENS$i }
    return [concat $ports VDD VSS]
}

# ------------------------------------------------------------------------------
# Output buffer
# ------------------------------------------------------------------------------
# Inverters in a row, stage k with fingers k of wn and wp each, joined on
# Metal2 across the middle of the channel. The last stage takes a Metal2
# column at every output contact, and each rail carries a Metal2 strap on
# Via1 over its whole length, so that the output and supply wires are wider
# than in a logic gate.
proc nonaring::output_buffer {args} {
    set params [options output_buffer {wn 0.5 wp 1.0 l 0.13 fingers {2 6} x 0 y 0} $args]
    check_width output_buffer wn [dict get $params wn]
    check_width output_buffer wp [dict get $params wp]
    check_length output_buffer l [dict get $params l]
    check_origin output_buffer $params
    set stages [dict get $params fingers]
    if {[llength $stages] < 1} {
        param_error output_buffer fingers "needs one entry or more, one for each stage"
    }
    foreach count $stages {
        check_fingers output_buffer fingers $count
    }
    if {[to_grid [dict get $params y]] != 0} {
        param_error output_buffer y "= [dict get $params y] must be 0; the row sits on its VSS rail"
    }
    dict with params {}

    # Stages
    set cursor [to_grid $x]
    set drawn {}
    foreach count $stages {
        set stage [inverter -wn $wn -wp $wp -l $l -fingers $count -x [to_um $cursor]]
        lappend drawn $stage
        set cursor [lindex [dict get $stage bbox] 2]
    }
    set first [lindex $drawn 0]
    set last [lindex $drawn end]
    lassign [dict get $first channel] - c1 - c2
    set middle [expr {($c1 + $c2) / 2}]
    set width [m2_width]

    # Each output to the next input across the channel
    foreach from [lrange $drawn 0 end-1] to [lrange $drawn 1 end] {
        set yx [lindex [rect_center [lindex [dict get $from pins Y] 1]] 0]
        set ax [lindex [rect_center [lindex [dict get $to pins A] 1]] 0]
        wire m2 $width [list $yx $middle $ax $middle]
    }

    # Metal2 column at every output contact of the last stage
    set nmos [dict get $last nmos]
    set pmos [dict get $last pmos]
    set yn [expr {([lindex [dict get $nmos diff] 1] + [lindex [dict get $nmos diff] 3]) / 2}]
    set yp [expr {([lindex [dict get $pmos diff] 1] + [lindex [dict get $pmos diff] 3]) / 2}]
    set index 0
    foreach contact [dict get $nmos contacts] {
        if {$index % 2} {
            set cx [lindex [rect_center $contact] 0]
            wire m2 $width [list $cx $yn $cx $yp]
        }
        incr index
    }

    # Metal2 strap over each rail, on Via1 at the track pitch
    set pins [dict create A [dict get $first pins A] Y [dict get $last pins Y]]
    foreach rail {VSS VDD} {
        lassign [dict get $first pins $rail] - r1
        lassign [dict get $last pins $rail] - r2
        set rect [rect_union $r1 $r2]
        lassign $rect rx1 ry1 rx2 ry2
        set ry [expr {($ry1 + $ry2) / 2}]
        set inset [expr {[rule V1.a] / 2 + [rule V1.c1]}]
        set step [track_pitch]
        for {set vx [expr {$rx1 + $inset}]} {$vx <= $rx2 - $inset} {incr vx $step} {
            via1 $vx $ry
        }
        paint m2 [list [expr {$rx1 + $inset - [rule V1.a] / 2 - [rule Mn.c1]}] [expr {$ry - $width / 2}] \
                       [expr {$vx - $step + [rule V1.a] / 2 + [rule Mn.c1]}] [expr {$ry + $width / 2}]]
        dict set pins $rail [list m1 $rect]
    }
    lassign [dict get $first bbox] bx1 by1
    lassign [dict get $last bbox] - - bx2 by2
    return [dict create bbox [list $bx1 $by1 $bx2 $by2] pins $pins stages $drawn]
}
