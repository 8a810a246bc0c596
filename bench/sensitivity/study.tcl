# ------------------------------------------------------------------------------
# study.tcl  Sensitivity study: write decks, run ngspice, report
# ------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench sensitivity decks.tcl]
source [file join $root bench sensitivity figures.tcl]

set folder [file join $root build sensitivity runs]
set jobs_max 3

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
proc write_decks {variants {corners ""}} {
    global root folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] [sensitivity::spiceinit]

    set decks {}
    foreach {condition model vdd temp} $sensitivity::leakage_conditions {
        set name leakage_$condition
        write_file [file join $folder $name.spice] \
            [sensitivity::leakage_deck $condition $model $vdd $temp $root]
        lappend decks $name
    }
    # Own supplies first, so that r is known early
    foreach own {1 0} {
        foreach {corner - - supplies} $sensitivity::corners {
            if {[llength $corners] && $corner ni $corners} {
                continue
            }
            foreach vdd $supplies {
                if {($vdd == [dict get $sensitivity::own_supply $corner]) != $own} {
                    continue
                }
                foreach variant $variants {
                    foreach mode {nominal sensitive} {
                        set name [sensitivity::ring_name $variant $mode $corner $vdd]
                        write_file [file join $folder $name.spice] \
                            [sensitivity::ring_deck $variant $mode $corner $vdd $root]
                        lappend decks $name
                    }
                }
            }
        }
    }
    return $decks
}

proc write_mixed_decks {variant corners} {
    global root folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] [sensitivity::spiceinit]
    set decks {}
    foreach corner $corners {
        set vdd [dict get $sensitivity::own_supply $corner]
        set name [sensitivity::ring_name $variant mixed $corner $vdd]
        write_file [file join $folder $name.spice] \
            [sensitivity::ring_deck $variant mixed $corner $vdd $root]
        lappend decks $name
    }
    return $decks
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# ngspice reads .spiceinit from its working folder, so every run starts there
proc start {name} {
    global running output
    set channel [open |[list ngspice -b $name.spice 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $name]
    dict set running $name [clock milliseconds]
    dict set output $name ""
}

proc finish {channel name} {
    global running output queue done
    dict append output $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    write_file $name.log [dict get $output $name]
    dict unset output $name
    set seconds [expr {([clock milliseconds] - [dict get $running $name]) / 1000.0}]
    dict unset running $name
    puts [format "%-44s %7.1f s%s" $name $seconds [expr {$status ? "  exit: $message" : ""}]]
    flush stdout
    if {[llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {![dict size $running]} {
        set done 1
    }
}

proc run_all {decks} {
    global folder jobs_max running output queue done
    cd $folder
    set running [dict create]
    set output [dict create]
    set queue $decks
    while {[llength $queue] && [dict size $running] < $jobs_max} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {[dict size $running]} {
        vwait done
    }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
proc log_path {name} {
    global folder
    return [file join $folder $name.log]
}

proc ring_figures {variant mode corner vdd} {
    sensitivity::ring [log_path [sensitivity::ring_name $variant $mode $corner $vdd]]
}

# Figures of one variant by corner: r and span at the corner's own supply, S
# of both rings and of the Length 7 loop from 1.08 V and 1.32 V
proc variant_figures {variant} {
    set rows [dict create]
    foreach {corner - - -} $sensitivity::corners {
        set own [dict get $sensitivity::own_supply $corner]
        set nominal [ring_figures $variant nominal $corner $own]
        set sensitive [ring_figures $variant sensitive $corner $own]
        set row [sensitivity::corner_row $nominal $sensitive]
        dict with row {
            dict set row span_fallback [sensitivity::span 7 $t_nominal $t_sensitive 3]
        }
        foreach mode {nominal sensitive} figures [list $nominal $sensitive] {
            foreach key {freq_mhz rise_ps fall_ps idd_ua cpu_s tran_ns} {
                dict set row ${key}_$mode [dict get $figures $key]
            }
            foreach vdd [list $sensitivity::v_low $sensitivity::v_high] side {low high} {
                set figures [ring_figures $variant $mode $corner $vdd]
                dict set row f_${side}_$mode [dict get $figures freq_mhz]
                dict set row t_${side}_$mode [dict get $figures delay_ps]
            }
            dict set row s_$mode [sensitivity::supply_sensitivity \
                [dict get $row f_low_$mode] [dict get $row f_high_$mode]]
        }
        set low [list [dict get $row t_low_nominal] [dict get $row t_low_sensitive]]
        set high [list [dict get $row t_high_nominal] [dict get $row t_high_sensitive]]
        foreach code {0 7} {
            dict set row s_loop_$code [sensitivity::loop_sensitivity 7 $code $low $high]
        }
        dict set rows $corner $row
    }
    return $rows
}

proc leakage_figures {} {
    set names {}
    foreach variant [sensitivity::variant_names] {
        foreach state [sensitivity::leakage_states] {
            lappend names [sensitivity::leakage_figure $variant $state]
        }
    }
    set result [dict create]
    foreach {condition - - -} $sensitivity::leakage_conditions {
        dict set result $condition [sensitivity::leakage [log_path leakage_$condition] $names]
    }
    return $result
}

# One row per variant, one column per corner
proc corner_table {intro all format args} {
    set corners [dict keys $sensitivity::own_supply]
    set rows {}
    dict for {variant figures} $all {
        set row [list $variant]
        foreach corner $corners {
            set values {}
            foreach key $args {
                lappend values [dict get $figures $corner $key]
            }
            lappend row [format $format {*}$values]
        }
        lappend rows $row
    }
    sensitivity::rst_table $intro [concat Variant $corners] $rows
}

# Tables of every variant with logs, and the ring, cost and mixed-ring tables
# of the drawn variant where one is named
proc report {{drawn ""}} {
    set corners [dict keys $sensitivity::own_supply]
    set all [dict create]
    foreach variant [sensitivity::variant_names] {
        if {[catch {variant_figures $variant} figures]} {
            puts "$variant: $figures\n"
            continue
        }
        dict set all $variant $figures
    }

    # Bounds and choice
    set rows {}
    dict for {variant figures} $all {
        set row [list $variant]
        foreach {key direction} {ratio min ratio max span_top min} {
            lassign [sensitivity::extreme $figures $key $direction] corner value
            lappend row [format "%.3f (%s)" $value $corner]
        }
        foreach key {span_top span_fallback} {
            set faults [sensitivity::faults $figures $key]
            lappend row [expr {[llength $faults] ? "fails" : "holds"}]
        }
        lappend rows $row
    }
    sensitivity::rst_table "Bounds, from ``tclsh bench/sensitivity/study.tcl report``." \
        {Variant "Least r" "Largest r" "Least span at Sensitivity 7" "Base of 4 pairs" "Base of 3 pairs"} $rows
    foreach key {span_top span_fallback} {
        if {[catch {sensitivity::choose $all $key} choice]} {
            puts "Largest least S of the sensitive ring with $key: $choice\n"
        } else {
            puts [format "Largest least S of the sensitive ring with %s: %s, %.3f /V (the first criterion, superseded by design review DR-8; not the choice)\n" $key {*}$choice]
        }
    }
    set chosen $drawn
    if {$chosen ne "" && ![dict exists $all $chosen]} {
        error "study: no figures for $chosen; run it first"
    }

    corner_table "Delay ratio r." $all %.3f ratio
    corner_table "Span at Sensitivity 7, base of 4 pairs." $all %.3f span_top
    corner_table "Span at Sensitivity 7, base of 3 pairs." $all %.3f span_fallback
    corner_table "S of the nominal and the sensitive ring, 1/V." $all "%.3f / %.3f" \
        s_nominal s_sensitive
    corner_table "S of the Length 7 loop at Sensitivity 0 and 7, 1/V." $all "%.3f / %.3f" \
        s_loop_0 s_loop_7

    # Leakage
    set leakage [leakage_figures]
    set rows {}
    foreach variant [sensitivity::variant_names] {
        set row [list $variant]
        foreach {condition - - -} $sensitivity::leakage_conditions {
            lappend row [format %.0f [sensitivity::idle_current [dict get $leakage $condition] $variant same]]
        }
        set other [sensitivity::idle_current [dict get $leakage ff_27c] $variant other]
        set same [sensitivity::idle_current [dict get $leakage ff_27c] $variant same]
        lappend row [format %.0f $other] [format "%.1f to %.1f" [expr {22 * $same / 1000}] [expr {22 * $other / 1000}]]
        lappend rows $row
    }
    sensitivity::rst_table "Idle cell current in pA, and 22 cells at ff_27c in nA." \
        [concat Variant [dict keys $leakage] [list "ff_27c, D1 other" "22 cells"]] $rows

    # Gate area
    set rows {}
    foreach variant [sensitivity::variant_names] {
        set tristate [sensitivity::gate_area $variant]
        lappend rows [list $variant [format %.3f $tristate] \
            [format %.3f [expr {2 * ($tristate + [sensitivity::nominal_gate_area])}]]]
    }
    sensitivity::rst_table "Gate area, um2." {Variant "Sensitive tri-state" "Delay cell"} $rows

    if {$chosen eq ""} {
        return
    }
    set figures [dict get $all $chosen]

    # Rings of the chosen variant
    set rows {}
    foreach {corner - - supplies} $sensitivity::corners {
        foreach vdd $supplies {
            set row [list "$corner, $vdd V"]
            foreach mode {nominal sensitive} {
                set ring [ring_figures $chosen $mode $corner $vdd]
                dict with ring {
                    lappend row [format %.2f $freq_mhz] \
                        [format "%.1f (%.0f/%.0f)" $delay_ps $rise_ps $fall_ps] [format %.1f $idd_ua]
                }
            }
            lappend rows $row
        }
    }
    sensitivity::rst_table "Rings of $chosen." \
        {Condition "Nominal MHz" "Nominal delay ps" "Nominal uA" \
         "Sensitive MHz" "Sensitive delay ps" "Sensitive uA"} $rows

    # Frequency plan and current, for every variant that holds the bounds
    dict for {variant rows} $all {
        if {[llength [sensitivity::faults $rows]]} {
            continue
        }
        set plan {}
        foreach corner $corners {
            set t_nominal [dict get $rows $corner t_nominal]
            set t_sensitive [dict get $rows $corner t_sensitive]
            set row [list $corner]
            foreach {length code} {0 0 7 0 0 7 7 7} {
                lappend row [format %.0f [sensitivity::loop_mhz $length $code $t_nominal $t_sensitive]]
            }
            set loop [sensitivity::loop_current [dict get $rows $corner idd_ua_nominal] \
                          [dict get $rows $corner freq_mhz_nominal] $sensitivity::stages \
                          $t_nominal $t_sensitive]
            lappend row [format %.1f $loop]
            lappend plan $row
        }
        sensitivity::rst_table "Loop plan, $variant." \
            {Corner "L0 S0 MHz" "L7 S0 MHz" "L0 S7 MHz" "L7 S7 MHz" "L0 S0 uA"} $plan
    }

    # Cost
    set rows {}
    set rates {}
    dict for {variant figures} $all {
        foreach mode {nominal sensitive} {
            set cpu [dict get $figures ss cpu_s_$mode]
            set span [dict get $figures ss tran_ns_$mode]
            lappend rates [expr {$cpu / $span}]
            if {$variant eq $chosen} {
                lappend rows [list "$mode, 9 cells" [format %.1f $cpu] [format %.0f $span] \
                    [format %.2f [expr {$cpu / $span}]]]
            }
        }
    }
    set path [log_path [sensitivity::ring_name $chosen mixed ss [dict get $sensitivity::own_supply ss]]]
    if {[file exists $path]} {
        set mixed [sensitivity::ring $path]
        lappend rows [list "mixed, 23 cells" [format %.1f [dict get $mixed cpu_s]] \
            [format %.0f [dict get $mixed tran_ns]] \
            [format %.2f [expr {[dict get $mixed cpu_s] / [dict get $mixed tran_ns]}]]]
    }
    sensitivity::rst_table "Cost of the $chosen rings at ss, 1.08 V." {Ring "Analysis (s)" "Simulated (ns)" "s per ns"} $rows
    puts [format "Nine-cell rings of every variant at ss: %.2f to %.2f s per ns\n" \
              [tcl::mathfunc::min {*}$rates] [tcl::mathfunc::max {*}$rates]]

    # Mixed rings
    set rows {}
    foreach corner $corners {
        set vdd [dict get $sensitivity::own_supply $corner]
        set path [log_path [sensitivity::ring_name $chosen mixed $corner $vdd]]
        if {![file exists $path]} {
            continue
        }
        set mixed [sensitivity::ring $path]
        set expected [expr {1e6 / (2 * (14 * [dict get $figures $corner t_sensitive] \
                                        + 9 * [dict get $figures $corner t_nominal]))}]
        lappend rows [list $corner [format %.2f [dict get $mixed freq_mhz]] [format %.2f $expected] \
            [format %+.2f [expr {100 * ([dict get $mixed freq_mhz] / $expected - 1)}]]]
    }
    if {[llength $rows]} {
        sensitivity::rst_table "Mixed ring of $chosen, 14 sensitive and 9 nominal cells." \
            {Corner "Measured MHz" "From the uniform rings MHz" "Difference %"} $rows
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
set command [lindex $argv 0]
switch -- $command {
    run {
        set variants [lrange $argv 1 end]
        if {[lindex $variants 0] eq "-jobs"} {
            set jobs_max [lindex $variants 1]
            set variants [lrange $variants 2 end]
            if {![string is integer -strict $jobs_max] || $jobs_max < 1} {
                puts stderr "study: -jobs takes a whole number of 1 or more"
                exit 1
            }
        }
        set corners {}
        if {[lindex $variants 0] eq "-corners"} {
            set corners [split [lindex $variants 1] ,]
            set variants [lrange $variants 2 end]
            foreach corner $corners {
                sensitivity::corner $corner
            }
        }
        if {![llength $variants]} {
            set variants [sensitivity::variant_names]
        }
        foreach variant $variants {
            sensitivity::variant $variant
        }
        run_all [write_decks $variants $corners]
    }
    mixed {
        set variant [lindex $argv 1]
        sensitivity::variant $variant
        set corners [lrange $argv 2 end]
        if {![llength $corners]} {
            set corners [dict keys $sensitivity::own_supply]
        }
        run_all [write_mixed_decks $variant $corners]
    }
    report {
        report [lindex $argv 1]
    }
    default {
        puts stderr "usage: tclsh bench/sensitivity/study.tcl run ?-jobs N? ?-corners c1,c2? ?variant ...? | mixed variant ?corner ...? | report ?drawn variant?"
        exit 1
    }
}
