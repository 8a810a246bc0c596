# ------------------------------------------------------------------------------
# fpath.tcl  Critical-path maximum frequency from transistor-level runs
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] chain.tcl]

namespace eval fpath {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]

    variable processes {tt ss ff sf fs}

    # Corners of the specification and the supply sweep
    variable corners {
        tt   27
        ss  125
        ff  -40
        sf   27
        fs   27
    }
    variable supplies {1.08 1.14 1.20 1.26 1.32}
    variable parallel 2

    # Path transient, times in ns. Each launched edge gets a window of
    # window_base plus window_gate per gate, which holds clock-to-Q and the
    # whole chain at ss, 1.08 V, 125 C (about 0.15 ns a gate) with room to settle.
    variable ramp        0.05
    variable step        0.005
    variable first_edge  0.2
    variable window_base 1.0
    variable window_gate 0.2

    # Setup bench, bracket and reference setup in ps, other times in ns
    variable bracket     {0 400}
    variable steps       6
    variable reference   900
    variable push_out    1.10
    variable setup_step  0.001
    variable init_edge   0.2
    variable clock_fall  0.6
    variable test_edge   1.7
    variable settle      0.8

    variable runs      0
    variable simulated 0.0
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
proc fpath::settings {arguments} {
    variable root
    variable processes

    set names {corner CORNER process PROCESS vdd VDD temp TEMP dir DIR header HEADER}
    set settings [dict create corner "" process "" vdd "" temp "" dir "" header "" all 0 depth ""]
    foreach {key name} $names {
        if {[info exists ::env(SIGNOFF_$name)]} {
            dict set settings $key $::env(SIGNOFF_$name)
        }
    }

    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -corner - -process - -vdd - -temp - -dir - -header - -depth {
                if {![llength $arguments]} {
                    error "option $option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set settings [string range $option 1 end] $value
            }
            -all {
                dict set settings all 1
            }
            default {
                error "unknown option $option (use -corner, -process, -vdd, -temp, -dir, -header, -depth or -all)"
            }
        }
    }

    if {[dict get $settings depth] ne ""} {
        set depth [dict get $settings depth]
        if {![string is integer -strict $depth] || $depth < 1} {
            error "depth must be a positive integer, not '$depth'"
        }
    }
    if {[dict get $settings all]} {
        if {[dict get $settings header] ne ""} {
            error "-all runs every corner with its own model lines, so it takes no SIGNOFF_HEADER or -header"
        }
        if {[dict get $settings dir] eq ""} {
            dict set settings dir [file join $root build path]
        }
        return $settings
    }

    if {[dict get $settings process] eq ""} {
        dict set settings process [dict get $settings corner]
    }
    if {[dict get $settings process] ni $processes} {
        error "process must be one of $processes, not '[dict get $settings process]' (SIGNOFF_PROCESS or -process)"
    }
    if {[dict get $settings corner] eq ""} {
        dict set settings corner [dict get $settings process]
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $settings $key]]} {
            error "$key must be a number, not '[dict get $settings $key]' (SIGNOFF_[string toupper $key] or -$key)"
        }
    }
    if {[dict get $settings dir] eq ""} {
        dict set settings dir [file join $root build path [condition_name $settings]]
    }
    return $settings
}

# Folder name of one condition, for example ff_1p32_m40c
proc fpath::condition_name {settings} {
    set volts [string map {. p} [format %.2f [dict get $settings vdd]]]
    set temp [string map {- m} [format %g [dict get $settings temp]]]
    return "[dict get $settings process]_${volts}_${temp}c"
}

proc fpath::depth {settings} {
    if {[dict exists $settings depth] && [dict get $settings depth] ne ""} {
        return [dict get $settings depth]
    }
    return $::chain::depth
}

proc fpath::window {depth} {
    variable window_base
    variable window_gate
    return [expr {$window_base + $window_gate * $depth}]
}

# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------
proc fpath::kit_path {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args]
}

proc fpath::stdcell_netlist {} {
    return [kit_path libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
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
proc fpath::model_lines {settings} {
    set header [dict get $settings header]
    if {$header ne ""} {
        if {![file isfile $header]} {
            error "SIGNOFF_HEADER file not found: $header"
        }
        return [list ".include \"[file normalize $header]\""]
    }
    set models [kit_path libs.tech ngspice models cornerMOSlv.lib]
    return [list \
        ".lib $models mos_[dict get $settings process]" \
        ".temp [dict get $settings temp]" \
        ".param vdd=[dict get $settings vdd]"]
}

proc fpath::deck_head {title settings} {
    set lines [list $title]
    lappend lines {*}[model_lines $settings]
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

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
proc fpath::spiceinit {dir} {
    set lines [list "set num_threads=1"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi '[kit_path libs.tech ngspice osdi $model.osdi]'"
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# Lines of an ngspice log that void its results; failed measures are read apart
proc fpath::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error:\s*measure} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^\s*Undefined parameter|Too (few|many) parameters|singular matrix|could not find a valid modelname} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Runs one deck in the folder of the settings; returns the log text
proc fpath::simulate {settings name deck stop} {
    variable runs
    variable simulated

    set dir [dict get $settings dir]
    file mkdir $dir
    spiceinit $dir
    set file [file join $dir $name.sp]
    set channel [open $file w]
    puts -nonewline $channel $deck
    close $channel

    set saved [pwd]
    set had [info exists ::env(SPICE_USERINIT_DIR)]
    if {$had} {
        set old $::env(SPICE_USERINIT_DIR)
    }
    set ::env(SPICE_USERINIT_DIR) [file normalize $dir]
    cd $dir
    try {
        set status [catch {exec ngspice -b $name.sp 2>@1} output options]
    } finally {
        cd $saved
        if {$had} {
            set ::env(SPICE_USERINIT_DIR) $old
        } else {
            unset ::env(SPICE_USERINIT_DIR)
        }
    }
    set log [file join $dir $name.log]
    set channel [open $log w]
    puts $channel $output
    close $channel

    incr runs
    set simulated [expr {$simulated + $stop}]
    set errors [log_errors $output]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice could not run on $file: [lindex [split $output \n] 0]"
        }
        set cause [expr {[llength $errors] ? ": [lindex $errors 0]" : ""}]
        error "ngspice failed with exit status [lindex $code 2] on $file$cause (log $log)"
    }
    if {[llength $errors]} {
        error "ngspice reported an error on $file: [lindex $errors 0] (log $log)"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
# Values of the named measures as a dict; a measure that ngspice reports as
# failed maps to "failed". A missing, repeated or unreadable line is an error.
proc fpath::measures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*meas\w*\s+\w+\s+(\w+)\s.*\mfailed!?\s*$} $line - name]} {
            set name [string tolower $name]
            if {$name in $names} {
                dict set found $name failed
            }
            continue
        }
        if {![regexp {^\s*(\w+)\s*=} $line - name] || [string tolower $name] ni $names} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $found $name]} {
            error "measure $name printed twice by ngspice: '[string trim $line]'"
        }

        # A message on stderr can land inside a printed number, so the whole
        # line must have the form of a measure result.
        set number {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
        set form "^\\s*\\w+\\s*=\\s*($number)(?:\\s+targ=\\s*$number\\s+trig=\\s*$number)?\\s*\$"
        if {![regexp $form $line - value]} {
            error "cannot parse ngspice line '[string trim $line]'"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "measure $name missing from the ngspice log"
        }
    }
    return $found
}

proc fpath::require {values names what} {
    foreach name $names {
        if {[dict get $values $name] eq "failed"} {
            error "measure $name did not trigger in $what"
        }
    }
}

# Figures printed as "name = number", by one condition of fpath.tcl
proc fpath::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {![string is double -strict $value]} {
                error "cannot parse figure line '[string trim $line]'"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc fpath::check_supply {values vdd what} {
    set supply [dict get $values supply]
    if {abs($supply - $vdd) > 1e-3} {
        error "supply in $what is $supply V, not the $vdd V asked for"
    }
}

# ------------------------------------------------------------------------------
# Path run
# ------------------------------------------------------------------------------
proc fpath::path_names {depth} {
    set names {supply q_start q_launched q_end out_start out_launched out_end
               tcq_rise tcq_fall chain_rise chain_fall slew_rise slew_fall}
    for {set k 1} {$k <= $depth} {incr k} {
        lappend names edge_rise$k edge_fall$k
    }
    return $names
}

# Clock-to-Q and chain delays in ps from the path log
proc fpath::path_parts {text vdd depth} {
    set values [measures $text [path_names $depth]]
    require $values [path_names $depth] "the path run"
    check_supply $values $vdd "the path run"

    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    lassign [arrivals [chain_inversions $depth]] - out_rise
    set out_high [expr {$out_rise eq "rise"}]
    foreach {name expected} [list q_start 0 q_launched 1 q_end 0 \
            out_start [expr {!$out_high}] out_launched $out_high out_end [expr {!$out_high}]] {
        set level [dict get $values $name]
        if {($expected && $level <= $high) || (!$expected && $level >= $low)} {
            error "path run: $name is $level V, not [expr {$expected ? "high" : "low"}]; the chain did not settle or has the wrong sense"
        }
    }

    set parts [dict create]
    foreach name {tcq_rise tcq_fall chain_rise chain_fall slew_rise slew_fall} {
        set delay [expr {1e12 * [dict get $values $name]}]
        if {$delay <= 0} {
            error "path run: $name is $delay ps"
        }
        dict set parts ${name}_ps $delay
    }

    # per-gate crossing times
    set edges {}
    for {set k 1} {$k <= $depth} {incr k} {
        lappend edges [expr {1e12 * [dict get $values edge_rise$k]}] [expr {1e12 * [dict get $values edge_fall$k]}]
    }
    dict set parts edges $edges
    return $parts
}

# ------------------------------------------------------------------------------
# Setup bisection
# ------------------------------------------------------------------------------
proc fpath::setup_names {} {
    return {supply qstart_rise tcq_rise qend_rise qstart_fall tcq_fall qend_fall}
}

# Clock-to-Q in seconds of the long-setup reference run
proc fpath::setup_reference {text vdd} {
    set values [measures $text [setup_names]]
    require $values [setup_names] "the long-setup reference run"
    check_supply $values $vdd "the long-setup reference run"
    set reference [dict create]
    foreach polarity {rise fall} {
        set tcq [dict get $values tcq_$polarity]
        if {![setup_passes $values $polarity $tcq $vdd]} {
            error "the long-setup reference run fails for [expr {$polarity eq "rise" ? "rising" : "falling"}] data"
        }
        dict set reference $polarity $tcq
    }
    return $reference
}

# A run passes when clock-to-Q triggers on the clock edge under test, is at
# most 1.10 times the reference, and Q has reached 0.9 VDD (rising data) or
# 0.1 VDD (falling data) by the end of the run.
proc fpath::setup_passes {values polarity reference vdd} {
    variable push_out

    set start [dict get $values qstart_$polarity]
    set tcq [dict get $values tcq_$polarity]
    set end [dict get $values qend_$polarity]
    if {$start eq "failed" || $end eq "failed"} {
        error "Q level measure did not trigger in a setup run"
    }

    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    if {($polarity eq "rise" && $start >= $low) || ($polarity eq "fall" && $start <= $high)} {
        set data [expr {$polarity eq "rise" ? "rising" : "falling"}]
        error "Q of the flip-flop for $data data is $start V at the clock edge, so the old value was not loaded"
    }

    if {$tcq eq "failed" || $tcq <= 0} {
        return 0
    }
    # The push-out limit allows for rounding in the last printed digit
    if {$tcq > $push_out * $reference * (1 + 1e-9)} {
        return 0
    }
    if {$polarity eq "rise"} {
        return [expr {$end > $high}]
    }
    return [expr {$end < $low}]
}

# Bisects every polarity of a bracket dict {polarity {fail pass}} at once.
# trial takes a dict of setup times and returns a dict of pass flags. The
# passing end is kept, and each end must have been seen to fail or pass.
proc fpath::bisect {brackets steps trial} {
    set seen [dict create]
    dict for {polarity ends} $brackets {
        dict set seen $polarity {0 0}
    }

    for {set n 0} {$n < $steps} {incr n} {
        set middles [dict create]
        dict for {polarity ends} $brackets {
            lassign $ends fail pass
            dict set middles $polarity [expr {($fail + $pass) / 2.0}]
        }
        set passed [{*}$trial $middles]
        dict for {polarity middle} $middles {
            lassign [dict get $brackets $polarity] fail pass
            lassign [dict get $seen $polarity] fail_seen pass_seen
            if {[dict get $passed $polarity]} {
                dict set brackets $polarity [list $fail $middle]
                dict set seen $polarity [list $fail_seen 1]
            } else {
                dict set brackets $polarity [list $middle $pass]
                dict set seen $polarity [list 1 $pass_seen]
            }
        }
    }

    set result [dict create]
    dict for {polarity ends} $brackets {
        lassign $ends fail pass
        lassign [dict get $seen $polarity] fail_seen pass_seen
        set data [expr {$polarity eq "rise" ? "rising" : "falling"}]
        if {!$fail_seen} {
            error "setup bisection for $data data did not converge: no run failed down to $pass ps"
        }
        if {!$pass_seen} {
            error "setup bisection for $data data did not converge: no run passed up to $pass ps"
        }
        dict set result $polarity $pass
    }
    return $result
}

proc fpath::setup_times {settings ports slews} {
    variable reference
    variable bracket
    variable steps
    variable test_edge
    variable settle
    variable trial_count 0

    set vdd [dict get $settings vdd]
    set stop [expr {$test_edge + $settle}]
    set deck [setup_deck $settings $ports [dict create rise $reference fall $reference] $slews]
    set tcq_reference [setup_reference [simulate $settings setup_reference $deck $stop] $vdd]

    set trial [list apply {{settings ports slews tcq_reference stop setups} {
        variable trial_count
        incr trial_count
        set vdd [dict get $settings vdd]
        set deck [setup_deck $settings $ports $setups $slews]
        set text [simulate $settings setup_step$trial_count $deck $stop]
        set values [measures $text [setup_names]]
        check_supply $values $vdd "setup step $trial_count"
        set passed [dict create]
        foreach polarity {rise fall} {
            dict set passed $polarity [setup_passes $values $polarity [dict get $tcq_reference $polarity] $vdd]
        }
        return $passed
    } ::fpath} $settings $ports $slews $tcq_reference $stop]
    return [bisect [dict create rise $bracket fall $bracket] $steps $trial]
}

# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------
# For each launched edge, its clock-to-Q and chain delay and the setup of the
# data edge that reaches the capturing flip-flop; the slower sum sets the period.
proc fpath::combine {parts setups inversions} {
    lassign [arrivals $inversions] launch_rise arrive_rise launch_fall arrive_fall
    set result $parts
    foreach launch {rise fall} arrive [list $arrive_rise $arrive_fall] {
        set sum [expr {[dict get $parts tcq_${launch}_ps] + [dict get $parts chain_${launch}_ps] \
                       + [dict get $setups $arrive]}]
        dict set result launch_${launch}_ps $sum
    }
    dict set result setup_rise_ps [dict get $setups rise]
    dict set result setup_fall_ps [dict get $setups fall]
    set period [expr {max([dict get $result launch_rise_ps], [dict get $result launch_fall_ps])}]
    dict set result period_ps $period
    dict set result f_path_mhz [expr {1e6 / $period}]
    return $result
}

proc fpath::run_condition {settings} {
    variable runs
    variable simulated
    variable first_edge
    set runs 0
    set simulated 0.0

    set depth [depth $settings]
    set ports [read_ports [stdcell_netlist] [chain_cells]]
    set stop [expr {$first_edge + 2 * [window $depth]}]
    set text [simulate $settings path [path_deck $settings $ports] $stop]
    set parts [path_parts $text [dict get $settings vdd] $depth]
    set slews [dict create rise [dict get $parts slew_rise_ps] fall [dict get $parts slew_fall_ps]]
    set setups [setup_times $settings $ports $slews]

    set result [combine $parts $setups [chain_inversions $depth]]
    dict set result ngspice_runs $runs
    dict set result simulated_ns $simulated
    return $result
}

proc fpath::report {settings result} {
    set depth [depth $settings]
    puts [format "critical path at %s (%s), %.2f V, %g C, %d gates, %d inversions" \
        [dict get $settings corner] [dict get $settings process] [dict get $settings vdd] \
        [dict get $settings temp] $depth [chain_inversions $depth]]
    foreach name {tcq_rise_ps chain_rise_ps launch_rise_ps tcq_fall_ps chain_fall_ps launch_fall_ps
                  slew_rise_ps slew_fall_ps setup_rise_ps setup_fall_ps period_ps f_path_mhz} {
        puts [format "%-15s = %.2f" $name [dict get $result $name]]
    }
    puts [format "%-15s = %d" ngspice_runs [dict get $result ngspice_runs]]
    puts [format "%-15s = %.1f" simulated_ns [dict get $result simulated_ns]]
}

# ------------------------------------------------------------------------------
# Every corner and supply
# ------------------------------------------------------------------------------
# Each condition runs in its own tclsh, two at a time, so that at most two
# ngspice processes run at once.
proc fpath::run_all {settings} {
    variable corners
    variable supplies
    variable parallel
    variable pending
    variable outputs
    variable active 0
    variable failures {}

    set script [file join $fpath::home fpath.tcl]
    set pending {}
    foreach {process temp} $corners {
        foreach vdd $supplies {
            set condition [dict create process $process vdd $vdd temp $temp]
            set dir [file join [dict get $settings dir] [condition_name $condition]]
            set command [list [info nameofexecutable] $script -corner $process -process $process \
                -vdd $vdd -temp $temp -dir $dir]
            if {[dict get $settings depth] ne ""} {
                lappend command -depth [dict get $settings depth]
            }
            lappend pending [list "$process $vdd $temp" $command]
        }
    }
    set order [lmap job $pending {lindex $job 0}]
    set outputs [dict create]

    while {[llength $pending] || $active} {
        while {$active < $parallel && [llength $pending] && ![llength $failures]} {
            set pending [lassign $pending job]
            lassign $job key command
            set channel [open |[concat $command {2>@1}] r]
            fconfigure $channel -blocking 0
            dict set outputs $key ""
            fileevent $channel readable [list fpath::collect $channel $key]
            incr active
        }
        if {[llength $failures] && !$active} {
            break
        }
        vwait fpath::active
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    puts [format "%-7s %6s %6s %9s %8s %8s %9s %9s %7s %7s %8s %8s %9s %7s" corner vdd_v temp_c f_path_mhz \
        tcq_r_ps tcq_f_ps chain_r_ps chain_f_ps slew_r slew_f setup_r setup_f period_ps sim_ns]
    set runs 0
    set simulated 0.0
    foreach key $order {
        lassign $key process vdd temp
        set found [figures [dict get $outputs $key]]
        foreach name {f_path_mhz tcq_rise_ps tcq_fall_ps chain_rise_ps chain_fall_ps slew_rise_ps
                      slew_fall_ps setup_rise_ps setup_fall_ps period_ps ngspice_runs simulated_ns} {
            if {![dict exists $found $name]} {
                error "$key: figure $name missing from the output"
            }
        }
        dict with found {
            puts [format "%-7s %6.2f %6d %9.2f %8.1f %8.1f %9.1f %9.1f %7.1f %7.1f %8.2f %8.2f %9.1f %7.1f" \
                $process $vdd $temp $f_path_mhz $tcq_rise_ps $tcq_fall_ps $chain_rise_ps $chain_fall_ps \
                $slew_rise_ps $slew_fall_ps $setup_rise_ps $setup_fall_ps $period_ps $simulated_ns]
            incr runs $ngspice_runs
            set simulated [expr {$simulated + $simulated_ns}]
        }
    }
    puts [format "ngspice_runs    = %d" $runs]
    puts [format "simulated_ns    = %.1f" $simulated]
}

proc fpath::collect {channel key} {
    variable outputs
    variable active
    variable failures

    dict append outputs $key [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$key: [string trim [dict get $outputs $key]]"
    }
    incr active -1
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc fpath::main {arguments} {
    set settings [settings $arguments]
    if {[dict get $settings all]} {
        run_all $settings
        return
    }
    report $settings [run_condition $settings]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fpath::main $::argv} message]} {
        puts stderr "fpath: $message"
        exit 1
    }
}
