# ------------------------------------------------------------------------------
# tap.tcl  Supply rails with substrate and well tap strips
# ------------------------------------------------------------------------------

namespace eval nonaring {}

# Rail height in grid units; the tap diffusion and its contacts are centred in it
proc nonaring::rail_height {} {
    return 88
}

# Rail on Metal1 from x1 to x2 with its lower edge at y. A p rail ties the
# substrate (p+ in psd), an n rail ties the NWell (n+ in nsd), and the NWell is
# drawn round the n tap with the enclosure of rule NW.e.
proc nonaring::tap_rail {type x1 x2 y} {
    set height [rail_height]
    set tap [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
    set ty1 [expr {$y + ($height - $tap) / 2}]
    set ty2 [expr {$ty1 + $tap}]
    set inset [rule NW.e]
    set tx1 [expr {$x1 + $inset}]
    set tx2 [expr {$x2 - $inset}]
    if {$type eq "p"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
        paint nwell [list $x1 [expr {$ty1 - $inset}] $x2 [expr {$ty2 + $inset}]]
    }
    paint $diff [list $tx1 $ty1 $tx2 $ty2]
    paint $cont [list [expr {$tx1 + [rule Cnt.c]}] [expr {$ty1 + [rule Cnt.c]}] \
                      [expr {$tx2 - [rule Cnt.c]}] [expr {$ty2 - [rule Cnt.c]}]]
    set rail [list $x1 $y $x2 [expr {$y + $height}]]
    paint m1 $rail
    return $rail
}
