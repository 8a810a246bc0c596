# ------------------------------------------------------------------------------
# decks.tcl  Delay-cell variants, ring and leakage decks
# ------------------------------------------------------------------------------
namespace eval sensitivity {
    variable stages 9
    variable step_ps 5
    variable settle_periods 2
    variable measured_periods 4

    # Sensitive tri-state variants. Widths and lengths in um, input devices
    # next to the rail and the enable device next to Y on each side.
    #        name       depth  wn_input  wp_input  l_input  wn_enable  wp_enable
    variable variants {
        stack       3      0.50      1.00      0.13     0.50       1.00
        stack_w15   3      0.75      1.50      0.13     0.75       1.50
        long_l020   2      0.50      1.00      0.20     0.50       1.00
        long_l025   2      0.50      1.00      0.25     0.50       1.00
        long_l026   2      0.50      1.00      0.26     0.50       1.00
        long_l030   2      0.50      1.00      0.30     0.50       1.00
        long_l035   2      0.50      1.00      0.35     0.50       1.00
        long_l040   2      0.50      1.00      0.40     0.50       1.00
        long_l041   2      0.50      1.00      0.41     0.50       1.00
        long_l045   2      0.50      1.00      0.45     0.50       1.00
        long_l050   2      0.50      1.00      0.50     0.50       1.00
        narrow_w025 2      0.25      0.50      0.13     0.50       1.00
        narrow_w022 2      0.22      0.44      0.13     0.50       1.00
        narrow_w020 2      0.20      0.40      0.13     0.50       1.00
        weak_w030   2      0.30      0.60      0.13     0.30       0.60
        weak_w028   2      0.28      0.56      0.13     0.28       0.56
    }

    #        corner  model   temp  supplies
    variable corners {
        tt      mos_tt   27   {1.08 1.20 1.32}
        ss      mos_ss  125   {1.08 1.32}
        ff      mos_ff  -40   {1.08 1.32}
        sf      mos_sf   27   {1.08 1.20 1.32}
        fs      mos_fs   27   {1.08 1.20 1.32}
    }
    variable own_supply {tt 1.20 ss 1.08 ff 1.32 sf 1.20 fs 1.20}

    # sg13_lv_nmos and sg13_lv_pmos length range and least width in um, as the
    # kit's KLayout device parameters give them (nmos_minL, nmos_maxL,
    # nmos_minW and the pmos ones)
    variable length_range {0.13 10.0}
    variable width_min    0.15

    # Rough nominal cell delay in ns, which sets the stop time. A ring up to
    # about 1.25 times slower (3.75 times for a sensitive ring) still completes
    # its measured periods, and a slower one fails its measure. At ff the
    # nominal ring of long_l050 at 1.08 V, loaded by 0.5 um input gates, did
    # not complete with 0.20 ns.
    variable delay_ceiling {tt 0.26 ss 0.33 ff 0.24 sf 0.27 fs 0.26}
    variable sensitive_ceiling 3.0

    # Leakage conditions: the five corners at their own supply, and ff at
    # 1.32 V and 27 C, where the standby row is held
    #        name        model   vdd   temp
    variable leakage_conditions {
        tt          mos_tt  1.20   27
        ss          mos_ss  1.08  125
        ff          mos_ff  1.32  -40
        sf          mos_sf  1.20   27
        fs          mos_fs  1.20   27
        ff_27c      mos_ff  1.32   27
    }
}

# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------
proc sensitivity::variant {name} {
    variable variants
    foreach {variant depth wn wp l wn_enable wp_enable} $variants {
        if {$variant eq $name} {
            check_size $name l $l
            foreach key {wn wp wn_enable wp_enable} {
                check_size $name $key [set $key]
            }
            return [dict create name $name depth $depth wn $wn wp $wp l $l \
                        wn_enable $wn_enable wp_enable $wp_enable]
        }
    }
    error "sensitivity: no variant named $name"
}

# Lengths within the LV models' range, widths at or above one finger
proc sensitivity::check_size {name key value} {
    variable length_range
    variable width_min
    if {![string is double -strict $value]} {
        error "sensitivity: $name: $key '$value' is not a number"
    }
    if {$key eq "l"} {
        lassign $length_range low high
        if {$value < $low || $value > $high} {
            error "sensitivity: $name: length $value um is outside the model range $low to $high um"
        }
    } elseif {$value < $width_min} {
        error "sensitivity: $name: $key $value um is below the $width_min um minimum width"
    }
}

proc sensitivity::variant_names {} {
    variable variants
    set names {}
    foreach {name - - - - - -} $variants {
        lappend names $name
    }
    return $names
}

# Sum of W x L over the devices of one tri-state, in um2
proc sensitivity::gate_area {name} {
    set params [variant $name]
    dict with params {}
    set inputs [expr {($depth - 1) * ($wn + $wp) * $l}]
    return [expr {$inputs + ($wn_enable + $wp_enable) * 0.13}]
}

proc sensitivity::nominal_gate_area {} {
    return [expr {(0.5 + 1.0) * 0.13 * 2}]
}

proc sensitivity::subckt {name} {
    set params [variant $name]
    dict with params {}
    set lines [list ".subckt tristate_$name A EN ENB Y VDD VSS"]
    set previous_n VSS
    set previous_p VDD
    for {set index 1} {$index < $depth} {incr index} {
        set node_n [expr {$index == $depth - 1 ? "nmid" : "nmid$index"}]
        set node_p [expr {$index == $depth - 1 ? "pmid" : "pmid$index"}]
        lappend lines [format "xmn%d %-6s A   %-6s VSS sg13_lv_nmos w=%su l=%su" \
                           $index $node_n $previous_n $wn $l]
        lappend lines [format "xmp%d %-6s A   %-6s VDD sg13_lv_pmos w=%su l=%su" \
                           $index $node_p $previous_p $wp $l]
        set previous_n $node_n
        set previous_p $node_p
    }
    lappend lines [format "xmn%d %-6s EN  %-6s VSS sg13_lv_nmos w=%su l=0.13u" \
                       $depth Y $previous_n $wn_enable]
    lappend lines [format "xmp%d %-6s ENB %-6s VDD sg13_lv_pmos w=%su l=0.13u" \
                       $depth Y $previous_p $wp_enable]
    lappend lines .ends
    return [join $lines \n]
}

# Delay cell of one variant: D0 and D1, each with a nominal and a sensitive
# tri-state on Y
proc sensitivity::cell_subckt {name} {
    return [join [list \
        ".subckt delay_cell_$name D0 D1 Y EN0 ENB0 EN0S ENB0S EN1 ENB1 EN1S ENB1S VDD VSS" \
        "x0n D0 EN0  ENB0  Y VDD VSS tristate_inverter" \
        "x0s D0 EN0S ENB0S Y VDD VSS tristate_$name" \
        "x1n D1 EN1  ENB1  Y VDD VSS tristate_inverter" \
        "x1s D1 EN1S ENB1S Y VDD VSS tristate_$name" \
        .ends] \n]
}

# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------
proc sensitivity::corner {name} {
    variable corners
    foreach {corner model temp supplies} $corners {
        if {$corner eq $name} {
            return [dict create model $model temp $temp supplies $supplies]
        }
    }
    error "sensitivity: no corner named $name"
}

proc sensitivity::banner {name description} {
    set rule "* [string repeat - 78]"
    return [join [list $rule "* $name  $description" $rule] \n]
}

proc sensitivity::header {model temp vdd root} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [join [list \
        ".lib $models $model" \
        ".include [file join $root netlist tristate_inverter.spice]" \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]
}

# Lines of the kit's .spiceinit with both PDK variables filled in. PDK is
# replaced by the kit's name because the shell may carry another kit in PDK.
proc sensitivity::spiceinit {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} ihp-sg13g2] $text]
}

proc sensitivity::supply_tag {vdd} {
    return [string map {. p} [format %.2f $vdd]]
}

proc sensitivity::ring_name {variant mode corner vdd} {
    return "ring_${variant}_${mode}_${corner}_[supply_tag $vdd]"
}

# Cell modes round the ring. The mixed ring holds the sensitive and nominal
# cells of the Length 7 loop at Sensitivity 7, with a ninth nominal cell in
# place of the NAND.
proc sensitivity::ring_modes {mode} {
    variable stages
    switch -- $mode {
        nominal   { return [lrepeat $stages nominal] }
        sensitive { return [lrepeat $stages sensitive] }
        mixed     { return [concat [lrepeat 14 sensitive] [lrepeat 9 nominal]] }
    }
    error "sensitivity: ring mode $mode is not nominal, sensitive or mixed"
}

proc sensitivity::stop_ns {corner mode} {
    variable settle_periods
    variable measured_periods
    variable delay_ceiling
    variable sensitive_ceiling
    set ceiling [dict get $delay_ceiling $corner]
    set period 0
    foreach cell [ring_modes $mode] {
        set factor [expr {$cell eq "sensitive" ? $sensitive_ceiling : 1}]
        set period [expr {$period + 2 * $ceiling * $factor}]
    }
    set periods [expr {$settle_periods + $measured_periods + 2}]
    return [expr {int(ceil($periods * $period))}]
}

# ------------------------------------------------------------------------------
# Ring deck
# ------------------------------------------------------------------------------
# Every ring node carries its own cell's four drains, the D0 inputs of the next
# cell, and the D1 tri-states of a return cell. The return cell's output is
# held at VDD by a source, as its enabled D0 tri-state holds it in the loop.
proc sensitivity::ring_deck {variant mode corner vdd root} {
    variable step_ps
    variable settle_periods
    variable measured_periods
    set modes [ring_modes $mode]
    set stages [llength $modes]
    set setup [corner $corner]
    set temp [dict get $setup temp]
    set name [ring_name $variant $mode $corner $vdd]
    set stop [stop_ns $corner $mode]

    set lines [list \
        "Delay-cell ring, $variant variant, $mode, $corner $vdd V $temp C" \
        [banner $name.spice "Delay-cell ring of $stages cells, generated"] \
        "" \
        [header [dict get $setup model] $temp $vdd $root] \
        "" [subckt $variant] "" [cell_subckt $variant] "" \
        "vsupply vdd    0 {vdd}" \
        "vground vss    0 0" \
        "vhigh   on     0 {vdd}" \
        "vlow    off    0 0" \
        "vreturn return 0 {vdd}" \
        ""]

    set initial {}
    for {set index 0} {$index < $stages} {incr index} {
        set previous [expr {($index + $stages - 1) % $stages}]
        if {[lindex $modes $index] eq "nominal"} {
            set enables "on  off off on "
        } else {
            set enables "off on  on  off"
        }
        lappend lines [format "xcell%d n%d vss n%d %s off on  off on  vdd vss delay_cell_%s" \
                           $index $previous $index $enables $variant]
        lappend lines [format "xreturn%dn n%d off on return vdd vss tristate_inverter" $index $index]
        lappend lines [format "xreturn%ds n%d off on return vdd vss tristate_%s" $index $index $variant]
        lappend initial [format "v(n%d)=%s" $index [expr {$index % 2 ? $vdd : 0}]]
    }
    set first [expr {$settle_periods + 1}]
    set last [expr {$first + $measured_periods}]
    lappend lines \
        "" ".ic [join $initial]" "" \
        ".control" \
        "set num_threads=1" \
        "tran ${step_ps}p ${stop}n 0 ${step_ps}p" \
        "let vmid = 0.5 * $vdd" \
        "" \
        "* $settle_periods periods to settle, $measured_periods measured" \
        "meas tran cross_first when v(n0)=\$&vmid rise=$first" \
        "meas tran cross_last  when v(n0)=\$&vmid rise=$last" \
        "meas tran supply_avg  avg i(vsupply) from=\$&cross_first to=\$&cross_last" \
        "" \
        "* one stage, both output edges" \
        "meas tran in_rise  when v(n3)=\$&vmid rise=$first" \
        "meas tran out_fall when v(n4)=\$&vmid fall=1 td=\$&in_rise" \
        "meas tran in_fall  when v(n3)=\$&vmid fall=$first" \
        "meas tran out_rise when v(n4)=\$&vmid rise=1 td=\$&in_fall" \
        "" \
        "let stages   = $stages" \
        "let tran_ns  = $stop" \
        "let freq_mhz = 1e-6 * $measured_periods / (cross_last - cross_first)" \
        "let rise_ps  = 1e12 * (out_rise - in_fall)" \
        "let fall_ps  = 1e12 * (out_fall - in_rise)" \
        "let idd_ua   = -1e6 * supply_avg" \
        "" \
        "* one print each, so that a failed measure drops only its own figure" \
        "print stages" \
        "print tran_ns" \
        "print freq_mhz" \
        "print rise_ps" \
        "print fall_ps" \
        "print idd_ua" \
        "rusage time" \
        "quit" \
        ".endc" \
        "" \
        ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Leakage deck
# ------------------------------------------------------------------------------
# One idle cell per variant and state. The enabled tri-state holds Y. D1 sits
# at the D0 level (return cells in a stopped loop) or at the other level.
# Each cell has its own supply and its own source for the inputs held high,
# and the figure is the sum of the two. Gate current into a high input is
# drawn from VDD through the driving cell in the loop, so it is counted here.
proc sensitivity::leakage_states {} {
    set states {}
    foreach enabled {nominal sensitive} {
        foreach d0 {low high} {
            foreach d1 {same other} {
                lappend states [list $enabled $d0 $d1]
            }
        }
    }
    return $states
}

proc sensitivity::leakage_deck {condition model vdd temp root} {
    set name "leakage_$condition"
    set lines [list \
        "Idle delay-cell leakage, $condition $vdd V $temp C" \
        [banner $name.spice "Idle delay-cell supply current, generated"] \
        "" \
        [header $model $temp $vdd $root] ""]
    foreach variant [variant_names] {
        lappend lines [subckt $variant] "" [cell_subckt $variant] ""
    }
    lappend lines "vground vss 0 0" ""

    set prints {}
    set index 0
    foreach variant [variant_names] {
        foreach state [leakage_states] {
            lassign $state enabled d0 d1
            set high high$index
            set d0_net [expr {$d0 eq "high" ? $high : "vss"}]
            set d1_net [expr {($d1 eq "same") == ($d0 eq "high") ? $high : "vss"}]
            if {$enabled eq "nominal"} {
                set enables [list $high vss vss $high]
            } else {
                set enables [list vss $high $high vss]
            }
            lappend lines \
                [format "vcell%d  supply%d 0 {vdd}" $index $index] \
                [format "vinput%d %s 0 {vdd}" $index $high] \
                [format "xcell%d %s %s y%d %s vss %s vss %s supply%d vss delay_cell_%s" \
                     $index $d0_net $d1_net $index $enables $high $high $index $variant]
            set figure [leakage_figure $variant $state]
            lappend prints "let $figure = -1e12 * (i(vcell$index) + i(vinput$index))" "print $figure"
            incr index
        }
    }
    lappend lines \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        {*}$prints \
        "quit" \
        ".endc" \
        "" \
        ".end"
    return [join $lines \n]\n
}
