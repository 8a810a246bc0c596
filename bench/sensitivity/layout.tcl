# ------------------------------------------------------------------------------
# layout.tcl  Drawn size of each sensitive tri-state variant
# ------------------------------------------------------------------------------
# Nothing is written. The narrow variants have input devices narrower than
# their enable devices, which one stack of the generator cannot draw.

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require nonaring

#        name          depth  wn    wp    l
set variants {
    nominal        2    0.50  1.00  0.13
    stack          3    0.50  1.00  0.13
    stack_w15      3    0.75  1.50  0.13
    long_l020      2    0.50  1.00  0.20
    long_l026      2    0.50  1.00  0.26
    long_l035      2    0.50  1.00  0.35
    weak_w030      2    0.30  0.60  0.13
    weak_w028      2    0.28  0.56  0.13
}

set nominal_width 0
foreach {name depth wn wp l} $variants {
    load sensitivity_$name -silent
    set cell [nonaring::tristate_inverter -wn $wn -wp $wp -l $l -l_enable 0.13 -depth $depth]
    lassign [dict get $cell bbox] x1 y1 x2 y2
    set width [nonaring::to_um [expr {$x2 - $x1}]]
    set height [nonaring::to_um [expr {$y2 - $y1}]]
    if {$name eq "nominal"} {
        set nominal_width $width
    }
    puts [format "layout %-10s width %6.3f um  height %6.3f um  area %6.2f um2  extra width %6.3f um" \
              $name $width $height [expr {$width * $height}] [expr {$width - $nominal_width}]]
}
