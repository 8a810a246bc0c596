# ------------------------------------------------------------------------------
# generators.test  Generator parameter checks, pins and DRC in Magic
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nonaring

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
set cell_count 0

# Draws into a new empty cell and returns the generator's result
proc draw {generator args} {
    incr ::cell_count
    load test_cell_$::cell_count -silent
    return [nonaring::$generator {*}$args]
}

# Paint types of the given layers, and their node, at one grid point
proc probe {x y layers} {
    box [nonaring::um $x] [nonaring::um $y] [nonaring::um [expr {$x + 1}]] [nonaring::um [expr {$y + 1}]]
    select clear
    select area $layers
    set types [lindex [what -list] 0]
    set node [getnode]
    select clear
    return [list $types $node]
}

proc node_at {x y layers} {
    return [lindex [probe $x $y $layers] 1]
}

proc inset_points {rect} {
    lassign $rect x1 y1 x2 y2
    set points {}
    foreach x [list [expr {$x1 + 2}] [expr {($x1 + $x2) / 2}] [expr {$x2 - 3}]] {
        foreach y [list [expr {$y1 + 2}] [expr {($y1 + $y2) / 2}] [expr {$y2 - 3}]] {
            lappend points $x $y
        }
    }
    return $points
}

# Types that carry each pin layer
set carries(m1) m1,pc,ndc,pdc,psc,nsc,via1
set carries(m2) m2,via1,via2
set carries(m3) m3,via2,via3

# Every point of the pin lies on its metal and on one node; returns that node
proc pin_node {result name} {
    lassign [dict get $result pins $name] layer rect
    set nodes {}
    foreach {x y} [inset_points $rect] {
        lassign [probe $x $y $::carries($layer)] types node
        if {$types eq ""} {
            return "pin $name at ($x,$y) has no $layer"
        }
        lappend nodes $node
    }
    set nodes [lsort -unique $nodes]
    if {[llength $nodes] != 1 || $nodes eq "{}"} {
        return "pin $name lies on nodes {$nodes}"
    }
    return $nodes
}

# Point on a gate's poly just outside the diffusion, on the side of its bar
proc gate_point {stack k side} {
    lassign [lindex [dict get $stack gates $k] 0] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    if {$side eq "n"} {
        return [list $x [expr {$y2 + 10}] poly]
    }
    return [list $x [expr {$y1 - 10}] poly]
}

proc contact_point {stack index} {
    return [concat [nonaring::rect_center [lindex [dict get $stack contacts] $index]] $::carries(m1)]
}

# Problems found when each pin is held to the device terminals it must reach,
# and to a node of its own
proc pin_problems {cell expected} {
    set problems {}
    set seen {}
    dict for {name points} $expected {
        set node [pin_node $cell $name]
        foreach point $points {
            set other [node_at {*}$point]
            if {$other ne $node} {
                lappend problems "$name pin on $node, device terminal at ($point) on $other"
            }
        }
        if {[dict exists $seen $node]} {
            lappend problems "$name and [dict get $seen $node] share node $node"
        }
        dict set seen $node $name
    }
    return $problems
}

proc drc_count {} {
    select top cell
    drc check
    drc catchup
    return [lindex [drc listall count total] 0]
}

# Error code and message of a generator call that must fail
proc failure {generator args} {
    incr ::cell_count
    load test_cell_$::cell_count -silent
    if {![catch {nonaring::$generator {*}$args} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
foreach generator {tristate_inverter startup_nand inverter} {
    test $generator-wn-below "$generator rejects wn just below 0.15 um" -body {
        failure $generator -wn 0.145
    } -match glob -result [list [list NONARING PARAM $generator wn] "*wn = 0.145 um is below the minimum width 0.15 um (Act.a)"]

    test $generator-wp-below "$generator rejects wp just below 0.15 um" -body {
        failure $generator -wp 0.145
    } -match glob -result [list [list NONARING PARAM $generator wp] "*below the minimum width 0.15 um*"]

    test $generator-l-below "$generator rejects l just below 0.13 um" -body {
        failure $generator -l 0.125
    } -match glob -result [list [list NONARING PARAM $generator l] "*l = 0.125 um is below the minimum length 0.13 um (Gat.a1)"]

    test $generator-l-above "$generator rejects l just above the model range" -body {
        failure $generator -l 10.005
    } -match glob -result [list [list NONARING PARAM $generator l] "*above the model range of 10 um"]

    test $generator-off-grid "$generator rejects a width off the 5 nm grid" -body {
        failure $generator -wn 0.502
    } -match glob -result [list [list NONARING PARAM $generator wn] "*wn = 0.502 um is off the 0.005 um grid (3.1)"]

    test $generator-origin-off-grid "$generator rejects an origin off the grid" -body {
        failure $generator -x 0.0025
    } -match glob -result [list [list NONARING PARAM $generator x] "*off the 0.005 um grid*"]

    test $generator-fingers-zero "$generator rejects fingers below 1" -body {
        failure $generator -fingers 0
    } -match glob -result [list [list NONARING PARAM $generator fingers] "*fingers = 0 is below 1"]

    test $generator-fingers-fraction "$generator rejects a fractional finger count" -body {
        failure $generator -fingers 1.5
    } -match glob -result [list [list NONARING PARAM $generator fingers] "*not a whole number"]

    test $generator-garbled "$generator rejects a width that is not a number" -body {
        failure $generator -wn 0.5u
    } -match glob -result [list [list NONARING PARAM $generator wn] "*wn = 0.5u is not a number"]

    test $generator-unknown "$generator rejects an unknown parameter" -body {
        failure $generator -width 0.5
    } -match glob -result [list [list NONARING PARAM $generator width] "*is not a parameter*"]

    test $generator-missing-value "$generator rejects an option with no value" -body {
        failure $generator -wn
    } -match glob -result [list [list NONARING PARAM $generator {}] "*-name value pairs"]
}

test mos_stack-type "mos_stack rejects an unknown device type" -body {
    failure mos_stack -type nokit
} -match glob -result [list {NONARING PARAM mos_stack type} "*type = nokit is not a known device type (nmos, pmos)"]

test mos_stack-w-below "mos_stack rejects w just below 0.15 um" -body {
    failure mos_stack -w 0.145
} -match glob -result [list {NONARING PARAM mos_stack w} "*below the minimum width 0.15 um (Act.a)"]

test mos_stack-l-below "mos_stack rejects a gate length just below 0.13 um" -body {
    failure mos_stack -l {0.13 0.125}
} -match glob -result [list {NONARING PARAM mos_stack l} "*below the minimum length 0.13 um*"]

test mos_stack-fingers-zero "mos_stack rejects fingers below 1" -body {
    failure mos_stack -fingers 0
} -match glob -result [list {NONARING PARAM mos_stack fingers} "*below 1"]

test mos_stack-shared-bar-pads "gates that share a bar must ask for one pad place" -body {
    failure mos_stack -sides {n n} -pads {l r}
} -match glob -result [list {NONARING PARAM mos_stack pads} "*must be the same for gates that share the n bar"]

test tristate_inverter-depth "tristate_inverter draws two or three devices in series" -body {
    failure tristate_inverter -depth 4
} -match glob -result [list {NONARING PARAM tristate_inverter depth} "*depth = 4 is not 2 or 3 devices in series"]

test tristate_inverter-l-enable-below "tristate_inverter rejects an enable length below 0.13 um" -body {
    failure tristate_inverter -l_enable 0.125
} -match glob -result [list {NONARING PARAM tristate_inverter l_enable} "*below the minimum length 0.13 um (Gat.a1)"]

test startup_nand-fingers-two "startup_nand draws one finger only" -body {
    failure startup_nand -fingers 2
} -match glob -result [list {NONARING PARAM startup_nand fingers} "*one finger"]

# ------------------------------------------------------------------------------
# Pins on their nets
# ------------------------------------------------------------------------------
foreach {fingers depth} {1 2 2 2 3 2 1 3 2 3} {
    test tristate_inverter-pins-$fingers-$depth "tri-state pins lie on the nets of their devices, $fingers finger(s), $depth in series" -body {
        set cell [draw tristate_inverter -fingers $fingers -depth $depth]
        set nmos [dict get $cell nmos]
        set pmos [dict get $cell pmos]
        set enable [expr {$depth - 1}]
        set inputs {}
        for {set k 0} {$k < $enable} {incr k} {
            lappend inputs [gate_point $nmos $k n] [gate_point $pmos $k s]
        }
        set expected [dict create \
            A   $inputs \
            EN  [list [gate_point $nmos $enable s]] \
            ENB [list [gate_point $pmos $enable n]] \
            Y   [list [contact_point $nmos 1] [contact_point $pmos 1] [contact_point $nmos end] [contact_point $pmos end]] \
            VSS [list [contact_point $nmos 0]] \
            VDD [list [contact_point $pmos 0]]]
        if {$fingers % 2 == 0} {
            dict set expected Y [list [contact_point $nmos 1] [contact_point $pmos 1]]
            dict lappend expected VSS [contact_point $nmos end]
            dict lappend expected VDD [contact_point $pmos end]
        }
        pin_problems $cell $expected
    } -result {}
}

foreach fingers {1 2} {
    test inverter-pins-$fingers "inverter pins lie on the nets of their devices, $fingers finger(s)" -body {
        set cell [draw inverter -fingers $fingers]
        set nmos [dict get $cell nmos]
        set pmos [dict get $cell pmos]
        set expected [dict create \
            A   [list [gate_point $nmos 0 n] [gate_point $pmos 0 s]] \
            Y   [list [contact_point $nmos 1] [contact_point $pmos 1]] \
            VSS [list [contact_point $nmos 0]] \
            VDD [list [contact_point $pmos 0]]]
        pin_problems $cell $expected
    } -result {}
}

test startup_nand-pins "NAND pins lie on the nets of their devices" -body {
    set cell [draw startup_nand]
    set nmos [dict get $cell nmos]
    set left [dict get $cell pmos_left]
    set right [dict get $cell pmos_right]
    set expected [dict create \
        A   [list [gate_point $nmos 0 n] [gate_point $right 0 s]] \
        B   [list [gate_point $nmos 1 s] [gate_point $left 0 s]] \
        Y   [list [contact_point $nmos 0] [contact_point $right 0]] \
        VSS [list [contact_point $nmos 1]] \
        VDD [list [contact_point $left 0] [contact_point $right 1]]]
    pin_problems $cell $expected
} -result {}

test pin-check-catches-wrong-net "a pin rectangle moved onto another net is caught" -body {
    set cell [draw tristate_inverter]
    dict set cell pins A [dict get $cell pins Y]
    set node [pin_node $cell A]
    expr {$node eq [node_at {*}[gate_point [dict get $cell nmos] 0 n]]}
} -result 0

test pin-check-catches-bare-rect "a pin rectangle off its metal is caught" -body {
    set cell [draw tristate_inverter]
    dict set cell pins EN [list m2 [lindex [dict get $cell pins EN] 1]]
    pin_node $cell EN
} -match glob -result "pin EN at * has no m2"

# ------------------------------------------------------------------------------
# Magic DRC over sizes
# ------------------------------------------------------------------------------
foreach {name generator options} {
    nominal      tristate_inverter {}
    wide         tristate_inverter {-wn 1.0 -wp 2.0 -fingers 2}
    narrow       tristate_inverter {-wn 0.15 -wp 0.15 -fingers 3}
    long         tristate_inverter {-l 0.5}
    stacked      tristate_inverter {-depth 3 -fingers 2}
    stacked-long tristate_inverter {-depth 3 -l 0.26 -l_enable 0.2 -wn 0.15}
    inverter     inverter          {}
    inverter-x3  inverter          {-wn 0.15 -wp 0.3 -l 0.2 -fingers 3}
    nand         startup_nand      {}
    nand-narrow  startup_nand      {-wn 0.15 -wp 0.15 -l 0.25}
} {
    test drc-$name "$generator $options is clean in Magic's DRC" -body {
        draw $generator {*}$options
        drc_count
    } -result 0
}

# ------------------------------------------------------------------------------
# Guard ring channel
# ------------------------------------------------------------------------------
# Inner sides of a p+ and an n+ ring run through the channel of each cell
foreach {generator options} {
    tristate_inverter {}
    tristate_inverter {-fingers 2}
    startup_nand {}
} {
    test channel-$generator-[llength $options] "ring sides fit the channel of $generator $options" -body {
        set cell [draw $generator {*}$options]
        set template [dict get $cell template]
        lassign [dict get $cell bbox] x1 - x2 -
        set inset [nonaring::rule NW.e]
        set contact [nonaring::rule Cnt.c]
        foreach {side diff cont} {pring psd psc nring nsd nsc} {
            lassign [dict get $template $side] y1 y2
            nonaring::paint $diff [list [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2]
            nonaring::paint $cont [list [expr {$x1 + $inset + $contact}] [expr {$y1 + $contact}] \
                                        [expr {$x2 - $inset - $contact}] [expr {$y2 - $contact}]]
            nonaring::paint m1 [list $x1 $y1 $x2 $y2]
        }
        set problems [drc_count]
        set rings [list [node_at [expr {$x1 + 2}] [lindex [dict get $template pring] 0] m1] \
                        [node_at [expr {$x1 + 2}] [lindex [dict get $template nring] 0] m1]]
        foreach name [dict keys [dict get $cell pins]] {
            if {$name in {VDD VSS}} { continue }
            if {[pin_node $cell $name] in $rings} {
                lappend problems "$name shorted to a ring"
            }
        }
        set problems
    } -result 0
}

# ------------------------------------------------------------------------------
# Delay cell and pair
# ------------------------------------------------------------------------------
test delay_cell-wn-below "delay_cell rejects a sensitive width below 0.15 um" -body {
    failure delay_cell -s_wn 0.145
} -match glob -result [list {NONARING PARAM delay_cell s_wn} "*below the minimum width 0.15 um (Act.a)"]

test delay_pair-tracks "delay_pair needs five track slots for its decode" -body {
    failure delay_pair -tracks 4
} -match glob -result [list {NONARING PARAM delay_pair tracks} "*below the 5 the decode needs"]

test delay_pair-origin "delay_pair sits on its shared rail at y = 0" -body {
    failure delay_pair -y 1.0
} -match glob -result [list {NONARING PARAM delay_pair y} "*must be 0*"]

test mirror-placement "a mirrored rectangle lands reflected about the axis" -body {
    nonaring::mirrored 44 {nonaring::placed {10 100 20 150}}
} -result {10 -62 20 -12}

test mirror-restored "drawing is upright again after a mirrored script fails" -body {
    catch {nonaring::mirrored 44 {error boom}}
    nonaring::placed {10 100 20 150}
} -result {10 100 20 150}

foreach tracks {0 5} {
    test delay_cell-pins-$tracks "delay cell pins reach every tri-state, $tracks track slots" -body {
        set cell [draw delay_cell -tracks $tracks]
        set stages [dict get $cell stages]
        set problems {}
        foreach {pin stage_pins} {
            D0 {0N A 0S A} D1 {1N A 1S A} Y {0N Y 0S Y 1N Y 1S Y}
            EN0N {0N EN} ENB0N {0N ENB} EN0S {0S EN} ENB0S {0S ENB}
            EN1N {1N EN} ENB1N {1N ENB} EN1S {1S EN} ENB1S {1S ENB}
            VDD {0N VDD 1S VDD} VSS {0N VSS 1S VSS}
        } {
            set node [pin_node $cell $pin]
            foreach {stage name} $stage_pins {
                set other [pin_node [dict get $stages $stage] $name]
                if {$other ne $node} {
                    lappend problems "$pin on $node, $stage $name on $other"
                }
            }
        }
        lappend problems [drc_count]
    } -result 0
}

test delay_pair-pins "pair pins reach their cells, and the turn joins FOUT to the return D1" -body {
    set pair [draw delay_pair]
    set axis [dict get $pair axis]
    set forward [dict get $pair forward cell]
    set return [dict get $pair return cell]
    set problems {}

    # Return cell pins as drawn, upside down
    set flipped [dict create]
    foreach name {D0 D1 Y} {
        lassign [dict get $return pins $name] layer rect
        dict set flipped $name [list $layer [nonaring::reflect $axis $rect]]
    }
    set forward_pins [dict get $forward pins]
    foreach {pin pins name} [list FIN $forward_pins D0 FOUT $forward_pins Y RIN $flipped D0 \
                                  ROUT $flipped Y FOUT $flipped D1] {
        if {[pin_node [dict create pins $pins] $name] ne [pin_node $pair $pin]} {
            lappend problems "$pin not on the net of $name"
        }
    }
    set nodes {}
    foreach pin {FIN FOUT RIN ROUT ACT TURN SENS VDD VSS} {
        lappend nodes [pin_node $pair $pin]
    }
    if {[llength [lsort -unique $nodes]] != 9} {
        lappend problems "pins share nodes: $nodes"
    }
    lappend problems [drc_count]
} -result 0

# ------------------------------------------------------------------------------
# Guard rings and dummy-edged rows
# ------------------------------------------------------------------------------
foreach {name options pattern} {
    type         {-type q -box {0 0 2 2}}           {type = q is not a known ring type*}
    box-count    {-box {0 0 2}}                     {box = {0 0 2} is not four coordinates*}
    box-empty    {-box {0 0 0 2}}                   {box = {0 0 0 2} is empty}
    box-reversed {-box {2 0 0 2}}                   {box = {2 0 0 2} is empty}
    box-narrow   {-box {0 0 2 0.205}}               {box = {0 0 2 0.205} is narrower than the tap spacing 0.21 um (Act.b)}
    box-off-grid {-box {0 0 2.002 2}}               {box = 2.002 um is off the 0.005 um grid*}
    box-garbled  {-box {0 0 2u 2}}                  {box = 2u is not a number}
    width-below  {-box {0 0 2 2} -width 0.295}      {width = 0.295 um is below the contacted tap width 0.3 um*}
    width-text   {-box {0 0 2 2} -width wide}       {width = wide is not a number}
} {
    set parameter [lindex [split $name -] 0]
    test guard_ring-$name "guard_ring rejects $options" -body {
        failure guard_ring {*}$options
    } -match glob -result [list [list NONARING PARAM guard_ring $parameter] "guard_ring: $pattern"]
}

foreach type {p n} {
    foreach box {{0 0 2 2} {0 0 0.21 0.21} {0 0 5.005 0.63}} {
        test drc-guard_ring-$type-[join $box _] "a $type ring round $box is clean in Magic's DRC" -body {
            draw guard_ring -type $type -box $box
            drc_count
        } -result 0
    }
}

test guard_ring-closed "the four sides of a ring are one node, and the box inside is not on it" -body {
    set ring [draw guard_ring -type p -box {0 0 2 2}]
    lassign [dict get $ring box] x1 y1 x2 y2
    set nodes {}
    foreach {x y} [list [expr {$x1 + 5}] 200 [expr {$x2 - 5}] 200 200 [expr {$y1 + 5}] 200 [expr {$y2 - 5}]] {
        lappend nodes [node_at $x $y $carries(m1)]
    }
    list [llength [lsort -unique $nodes]] [lindex [probe 200 200 psd] 0]
} -result {1 {}}

foreach {name options pattern} {
    unit         {-unit startup_nand}              {unit = startup_nand has no dummy form*}
    count-zero   {-count 0}                        {count = 0 is not a whole number of 1 or more}
    count-text   {-count four}                     {count = four is not a whole number of 1 or more}
    pitch-below  {-pitch 1.0}                      {pitch = 1.0 um is below the unit width *}
    pitch-grid   {-pitch 2.001}                    {pitch = 2.001 um is off the 0.005 um grid*}
    options      {-options {-x 1}}                 {options set x, which the row places}
    options-odd  {-options {-wn}}                  {options must come in -name value pairs}
} {
    set parameter [lindex [split $name -] 0]
    test dummy_array-$name "dummy_array rejects $options" -body {
        failure dummy_array {*}$options
    } -match glob -result [list [list NONARING PARAM dummy_array $parameter] "dummy_array: $pattern"]
}

# The TRO's own options; its cells are not drawn before the options pass
foreach {name options pattern} {
    gap-grid   {-gap 1.503}   {gap = 1.503 um is off the 0.005 um grid*}
    gap-text   {-gap wide}    {gap = wide is not a number}
    gap-below  {-gap 0.2}     {gap = 0.2 um is below the Metal2 spacing 0.21 um (Mn.b)}
    pairs      {-pairs 12}    {pairs is not a parameter (known: gap)}
} {
    set parameter [lindex [split $name -] 0]
    test tro-$name "tro rejects $options" -body {
        failure tro {*}$options
    } -match glob -result [list [list NONARING PARAM tro $parameter] "tro: $pattern"]
}

test dummy-flag "a stage rejects a dummy flag other than 0 or 1" -body {
    failure tristate_inverter -dummy 2
} -match glob -result [list {NONARING PARAM tristate_inverter dummy} "*dummy = 2 is not 0 or 1"]

foreach {name options} {
    abutted   {-count 4}
    spaced    {-count 2 -pitch 3.5}
    inverters {-unit inverter -count 3 -options {-fingers 2}}
    fingers   {-count 2 -options {-fingers 2 -wn 1.0}}
} {
    test dummy_array-$name "dummies of $options are off, units are not tied, rails are whole" -body {
        set row [draw dummy_array {*}$options]
        set vss [pin_node $row VSS]
        set vdd [pin_node $row VDD]
        set problems {}
        foreach dummy [dict get $row dummies] {
            foreach side {nmos pmos} rail [list $vss $vdd] {
                set stack [dict get $dummy $side]
                foreach k [dict keys [dict get $stack gates]] {
                    foreach gate_side {n s} {
                        lassign [gate_point $stack $k $gate_side] x y
                        set node [node_at $x $y poly]
                        if {$node eq $rail} { break }
                    }
                    if {$node ne $rail} {
                        lappend problems "$side gate $k of a dummy on $node"
                    }
                }
                foreach index [lsearch -all [dict get $stack contacts] *] {
                    if {[node_at {*}[contact_point $stack $index]] ne $rail} {
                        lappend problems "$side contact $index of a dummy off its rail"
                    }
                }
            }
        }
        foreach unit [dict get $row units] {
            foreach name {A Y} {
                if {[pin_node $unit $name] in [list $vss $vdd]} {
                    lappend problems "unit pin $name on a rail"
                }
            }
        }
        lappend problems [llength [dict get $row units]] [drc_count]
    } -match glob -result [list [dict get {abutted 4 spaced 2 inverters 3 fingers 2} $name] 0]
}

test tristate_row-pins "row pins lie on nets of their own, and both rings on their rails" -body {
    set row [draw tristate_row]
    set problems {}
    set nodes {}
    foreach index {1 2 3 4} {
        foreach name {A EN ENB Y} {
            lappend nodes [pin_node $row $name$index]
        }
    }
    foreach name {VDD VSS} {
        lappend nodes [pin_node $row $name]
    }
    if {[llength [lsort -unique $nodes]] != 18} {
        lappend problems "pins share nodes"
    }
    foreach ring [dict get $row rings] rail {VSS VDD} {
        foreach side [dict get $ring metal] {
            lassign [nonaring::rect_center $side] x y
            if {[node_at $x $y $carries(m1)] ne [pin_node $row $rail]} {
                lappend problems "[dict get $ring type] ring side at ($x,$y) off $rail"
            }
        }
    }
    lappend problems [drc_count]
} -result 0

test guarded_delay_cell-rings "ring inner sides run in the channel, on the template's strips" -body {
    set cell [draw guarded_delay_cell -tracks 0]
    set template [dict get $cell template]
    lassign [dict get $cell rings] p n
    lassign [dict get $p inner] - - - p_inner
    lassign [dict get $n inner] - n_inner - -
    list [expr {[list $p_inner [expr {$p_inner + [nonaring::ring_width]}]] eq [dict get $template pring]}] \
         [expr {[list [expr {$n_inner - [nonaring::ring_width]}] $n_inner] eq [dict get $template nring]}] \
         [expr {[pin_node $cell D0] ne [pin_node $cell VSS]}] [drc_count]
} -result {1 1 1 0}

cleanupTests
