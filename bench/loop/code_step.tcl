# ------------------------------------------------------------------------------
# code_step.tcl  Loop frequency after a Length step, live and with EN low
# ------------------------------------------------------------------------------
# Runs the schematic loop (start-up NAND and eleven delay pairs, ideal code
# sources) at tt, 1.20 V, 27 C. The Length code steps from 0 to 7 at one of
# several phases of the Length 0 period with EN high, and once with EN low
# between the codes. Prints the CLK frequency after the step against the
# frequency of a loop started at Length 7, over ten periods after 40 ns.

source [file join [file dirname [file normalize [info script]]] .. path fpath.tcl]

namespace eval code_step {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
    variable pairs 11
    variable always 4
    variable parallel 4

    # Times in ns
    variable step_time   30.0
    variable settle      40.0
    variable measure     120.0
    variable phases      {0.0 0.25 0.5 0.75}
    variable time_step   0.02
}

proc code_step::levels {code} {
    variable pairs
    variable always
    set last [expr {$always + $code}]
    set levels {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        lappend levels [expr {$pair <= $last}] [expr {$pair == $last}]
    }
    return $levels
}

# PWL of a control that may change level at the step
proc code_step::control {before after time} {
    set ramp 0.02
    set low [expr {$before ? "{vdd}" : 0}]
    set high [expr {$after ? "{vdd}" : 0}]
    return "pwl(0 $low ${time}n $low [expr {$time + $ramp}]n $high)"
}

proc code_step::deck {mode time} {
    variable pairs
    variable root
    variable settle
    variable measure
    variable time_step
    variable step_time

    set stop [expr {$time + $settle + $measure}]
    set lines [list "Loop Length step, $mode at $time ns"]
    lappend lines ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    foreach cell {tristate_inverter tristate_sensitive delay_cell decode_inverter decode_nand delay_pair startup_nand} {
        lappend lines ".include [file join $root netlist $cell.spice]"
    }
    lappend lines ".param vdd=1.2" ".temp 27" ""
    lappend lines "vsupply vdd 0 {vdd}" "vground vss 0 0" "vsens sens 0 0"

    # EN high from 1 ns; with EN low at the step it drops for the settling time
    switch -- $mode {
        live    { lappend lines "ven en 0 pwl(0 0 1n 0 1.02n {vdd})" }
        enabled { lappend lines "ven en 0 pwl(0 0 1n 0 1.02n {vdd})" }
        held {
            set off [expr {$time - 2.0}]
            set on [expr {$time + 20.0}]
            lappend lines "ven en 0 pwl(0 0 1n 0 1.02n {vdd} ${off}n {vdd} [expr {$off + 0.02}]n 0 ${on}n 0 [expr {$on + 0.02}]n {vdd})"
        }
    }

    # Codes: Length 0 before the step and 7 after; a loop started at 7 never steps
    set before [levels 0]
    set after [levels 7]
    if {$mode eq "enabled"} {
        set before $after
    }
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        set index [expr {2 * ($pair - 1)}]
        lappend lines "vact$pair act$pair 0 [control [lindex $before $index] [lindex $after $index] $time]"
        lappend lines "vturn$pair turn$pair 0 [control [lindex $before [expr {$index + 1}]] [lindex $after [expr {$index + 1}]] $time]"
    }
    lappend lines ""
    lappend lines "xnand en r1 f0 vdd vss startup_nand"
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        set next [expr {$pair + 1}]
        set rin [expr {$pair == $pairs ? "vss" : "r$next"}]
        lappend lines "xpair$pair f[expr {$pair - 1}] f$pair $rin r$pair act$pair turn$pair sens vdd vss delay_pair"
    }
    set from [expr {$time + $settle}]
    lappend lines "" ".control" "set num_threads=1" \
        "tran ${time_step}n ${stop}n 0 ${time_step}n" \
        "meas tran first when v(f0)=0.6 rise=1 from=${from}n" \
        "meas tran last when v(f0)=0.6 rise=11 from=${from}n" \
        "let f_mhz = 10 / (last - first) / 1e6" \
        "print f_mhz" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc code_step::run {name text} {
    variable root
    set dir [file join $root build code_step $name]
    file mkdir $dir
    ::spice::spiceinit $dir
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    return $dir
}

proc code_step::main {} {
    variable phases
    variable step_time
    variable parallel

    # Phases are fractions of 4.2 ns, about one Length 0 period at tt
    set jobs {}
    lappend jobs [list enabled $step_time]
    foreach phase $phases {
        lappend jobs [list live [expr {$step_time + 4.2 * $phase}]]
    }
    lappend jobs [list held $step_time]

    set running {}
    set results {}
    foreach job $jobs {
        lassign $job mode time
        set name "${mode}_[string map {. p} [format %.2f $time]]"
        set dir [run $name [deck $mode $time]]
        lappend running [list $name [open "|sh -c {cd $dir && SPICE_USERINIT_DIR=. ngspice -b deck.sp 2>&1}" r]]
        if {[llength $running] >= $parallel} {
            lappend results {*}[finish [lindex $running 0]]
            set running [lrange $running 1 end]
        }
    }
    foreach job $running {
        lappend results {*}[finish $job]
    }
    foreach {name value} $results {
        puts [format "%-16s f_mhz = %s" $name $value]
    }
}

proc code_step::finish {job} {
    lassign $job name channel
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "$name: ngspice failed: $message"
    }
    if {![regexp -line {^f_mhz\s*=\s*(\S+)\s*$} $output - value]} {
        error "$name: no frequency in the ngspice output"
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "$name: frequency '$value' is not a positive number"
    }
    return [list $name $value]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {code_step::main} message]} {
        puts stderr "code_step: $message"
        exit 1
    }
}
