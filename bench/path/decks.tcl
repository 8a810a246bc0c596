# ------------------------------------------------------------------------------
# decks.tcl  Critical-path decks: the chain, the path run and the setup runs
# ------------------------------------------------------------------------------
# Sourced by fpath.tcl, which holds the namespace's settings.

# ------------------------------------------------------------------------------
# Standard cells
# ------------------------------------------------------------------------------
proc fpath::stdcell_netlist {} {
    return [spice::kit_path libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# Port order of each named subcircuit in a SPICE file
proc fpath::read_ports {file cells} {
    if {![file isfile $file]} {
        error "standard-cell netlist not found: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # continuation lines
    regsub -all {\n\+} $text " " text

    set ports [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] in $cells} {
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend pins $word
            }
            dict set ports [lindex $words 1] $pins
        }
    }
    foreach cell $cells {
        if {![dict exists $ports $cell]} {
            error "cell $cell not found in $file"
        }
    }
    return $ports
}

# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------
# One record per gate, from the launching flip-flop
proc fpath::chain_gates {depth} {
    set gates {}
    set count [llength $::chain::pattern]
    for {set k 0} {$k < $depth} {incr k} {
        lappend gates [lindex $::chain::pattern [expr {$k % $count}]]
    }
    return $gates
}

proc fpath::chain_inversions {depth} {
    set inversions 0
    foreach gate [chain_gates $depth] {
        switch -- [lindex $gate 3] {
            negative {incr inversions}
            positive {}
            default  {error "gate [lindex $gate 0] has sense '[lindex $gate 3]'"}
        }
    }
    return $inversions
}

# Data edge at the capturing flip-flop for each launched edge
proc fpath::arrivals {inversions} {
    if {$inversions % 2} {
        return {rise fall fall rise}
    }
    return {rise rise fall fall}
}

proc fpath::chain_cells {} {
    set cells [list [lindex $::chain::flop 0] [lindex $::chain::load 0]]
    foreach gate $::chain::pattern {
        lappend cells [lindex $gate 0]
    }
    return [lsort -unique $cells]
}

# Instance line; pins not named in the connections are left on open nodes
proc fpath::instance {name cell ports connections} {
    set nodes {}
    foreach pin [dict get $ports $cell] {
        if {[dict exists $connections $pin]} {
            lappend nodes [dict get $connections $pin]
        } elseif {$pin eq "VDD"} {
            lappend nodes vdd
        } elseif {$pin eq "VSS"} {
            lappend nodes vss
        } else {
            lappend nodes ${name}_[string tolower $pin]
        }
    }
    return "$name [join $nodes] $cell"
}

proc fpath::tie {level} {
    switch -- $level {
        high    {return vdd}
        low     {return vss}
        default {error "tie level must be high or low, not '$level'"}
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
proc fpath::deck_head {title settings} {
    set lines [list $title]
    lappend lines {*}[spice::model_lines $settings]
    lappend lines {*}[spice::solver_lines]
    lappend lines ".include [stdcell_netlist]" ""
    lappend lines "vsupply vdd 0 {vdd}" "vground vss 0 0" ""
    return $lines
}

# PWL points of linear ramps centred on the given times; levels are 0 or vdd
proc fpath::ramp_points {edges {ramp ""}} {
    if {$ramp eq ""} {
        set ramp $fpath::ramp
    }
    set points {}
    foreach {time levels} $edges {
        lassign $levels from to
        lappend points [format %.5fn [expr {$time - $ramp / 2}]] [level $from]
        lappend points [format %.5fn [expr {$time + $ramp / 2}]] [level $to]
    }
    return [join $points]
}

proc fpath::level {name} {
    return [expr {$name eq "vdd" ? "{vdd}" : $name}]
}

# Launching flip-flop, chain with loads and capturing flip-flop
proc fpath::path_deck {settings ports} {
    variable ramp
    variable step
    variable first_edge

    set depth [depth $settings]
    set window [window $depth]
    set vdd [dict get $settings vdd]
    set middle [expr {$vdd / 2.0}]
    set second_edge [expr {$first_edge + $window}]
    set stop [expr {$second_edge + $window}]
    lassign [arrivals [chain_inversions $depth]] - out_rise - out_fall

    lassign $::chain::flop flop clock data output reset held
    set lines [deck_head "Critical-path replica, $depth gates" $settings]

    lappend lines "vclock clk 0 pwl(0 0 [ramp_points [list \
        $first_edge {0 vdd} \
        [expr {$first_edge + $window / 2}] {vdd 0} \
        $second_edge {0 vdd}]])"
    lappend lines "vdata launch_d 0 pwl(0 {vdd} [ramp_points [list \
        [expr {$first_edge + 1.0}] {vdd 0}]])"
    lappend lines ""

    # The launching flip-flop must start with Q low so that the first edge
    # launches a rising edge. Its slave latch is bistable at the operating
    # point, so Q is steered low and checked before the first edge.
    lappend lines ".nodeset v(n0)=0"
    lappend lines [instance xlaunch $flop $ports [list $clock clk $data launch_d $output n0 $reset [tie $held]]]
    lappend lines ""

    set k 0
    foreach gate [chain_gates $depth] {
        lassign $gate cell input out - tied
        set connections [list $input n$k $out n[expr {$k + 1}]]
        foreach {pin level} $tied {
            lappend connections $pin [tie $level]
        }
        incr k
        lappend lines [instance xgate$k $cell $ports $connections]
        lassign $::chain::load load_cell load_input load_output
        lappend lines [instance xload$k $load_cell $ports [list $load_input n$k $load_output load$k]]
    }
    lappend lines ""
    lappend lines [instance xcapture $flop $ports [list $clock clk $data n$depth $output capture_q $reset [tie $held]]]
    lappend lines ""

    set before   [format %.4fn [expr {$first_edge - $ramp}]]
    set launched [format %.4fn [expr {$second_edge - $ramp}]]
    set end      [format %.4fn [expr {$stop - $ramp}]]
    set out      n$depth
    lappend lines ".control"
    lappend lines "tran ${step}n ${stop}n 0 ${step}n"

    # levels before each launched edge and at the end
    foreach {name node time} [list \
            supply       vdd  $before \
            q_start      n0   $before \
            q_launched   n0   $launched \
            q_end        n0   $end \
            out_start    $out $before \
            out_launched $out $launched \
            out_end      $out $end] {
        lappend lines [format "meas tran %-12s find v(%s) at=%s" $name $node $time]
    }

    # clock-to-Q and chain delays, 50 % to 50 %
    foreach {name from from_edge to to_edge} [list \
            tcq_rise   clk rise=1 n0   rise=1 \
            tcq_fall   clk rise=2 n0   fall=1 \
            chain_rise n0  rise=1 $out $out_rise=1 \
            chain_fall n0  fall=1 $out $out_fall=1] {
        lappend lines [format "meas tran %-12s trig v(%s) val=%s %s targ v(%s) val=%s %s" \
            $name $from $middle $from_edge $to $middle $to_edge]
    }

    # chain output edges, 20 % to 80 %
    set low  [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    lappend lines [format "meas tran %-12s trig v(%s) val=%s rise=1 targ v(%s) val=%s rise=1" \
        slew_rise $out $low $out $high]
    lappend lines [format "meas tran %-12s trig v(%s) val=%s fall=1 targ v(%s) val=%s fall=1" \
        slew_fall $out $high $out $low]

    # per-gate crossings
    for {set k 1} {$k <= $depth} {incr k} {
        lappend lines "meas tran edge_rise$k when v(n$k)=$middle cross=1"
        lappend lines "meas tran edge_fall$k when v(n$k)=$middle cross=2"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Lone flip-flops for rising and falling data, with one setup time and one
# data slew (20 % to 80 %) each, in ps
proc fpath::setup_deck {settings ports setups slews} {
    variable init_edge
    variable clock_fall
    variable test_edge
    variable settle
    variable setup_step

    set middle [expr {[dict get $settings vdd] / 2.0}]
    set stop [expr {$test_edge + $settle}]

    lassign $::chain::flop flop clock data output reset held
    set lines [deck_head "Setup of $flop, rising and falling data" $settings]
    lappend lines "vclock clk 0 pwl(0 0 [ramp_points [list \
        $init_edge {0 vdd} $clock_fall {vdd 0} $test_edge {0 vdd}]])"

    # The first clock edge loads the old value, the second the new one
    foreach polarity {rise fall} levels {{0 vdd} {vdd 0}} {
        set change [expr {$test_edge - [dict get $setups $polarity] / 1000.0}]
        # A linear ramp spends 60 % of its length between 20 % and 80 %
        set ramp [expr {[dict get $slews $polarity] / 0.6 / 1000.0}]
        lappend lines "vdata_$polarity d_$polarity 0 pwl(0 [level [lindex $levels 0]] [ramp_points [list $change $levels] $ramp])"
        lappend lines [instance xflop_$polarity $flop $ports [list $clock clk $data d_$polarity $output q_$polarity $reset [tie $held]]]
    }
    lappend lines ""

    set edge [format %.4fn $test_edge]
    set end [format %.4fn $stop]
    lappend lines ".control"
    lappend lines "tran ${setup_step}n ${stop}n 0 ${setup_step}n"
    lappend lines "meas tran supply find v(vdd) at=$edge"
    foreach polarity {rise fall} {
        lappend lines "meas tran qstart_$polarity find v(q_$polarity) at=$edge"
        lappend lines "meas tran tcq_$polarity trig v(clk) val=$middle rise=2 targ v(q_$polarity) val=$middle $polarity=1 td=$edge"
        lappend lines "meas tran qend_$polarity find v(q_$polarity) at=$end"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}
