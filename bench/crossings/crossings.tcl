# ------------------------------------------------------------------------------
# crossings.tcl  Shortest benches where the specification's ranges cross
# ------------------------------------------------------------------------------
#     tclsh bench/crossings/crossings.tcl run [-jobs N] [-only NAME,...] [-dir DIR]
#     tclsh bench/crossings/crossings.tcl one CROSSING BENCH [-dir DIR]
#     tclsh bench/crossings/crossings.tcl report [-dir DIR] [-out FILE]
#
# Sign-off pairs the slow process with low supply and heat and the fast one
# with high supply and cold (Nonaring architecture, section 9.4). Each
# crossing below runs the cells' benches and the TRO's startup and span
# benches once through `signoff sim` on the extracted netlists, the track
# bench where it is listed, and the standby bench, whose figure is reported
# beside its row, which is specified at 27 C. `run` gives each run a folder of its own under
# DIR (default build/crossings), at most -jobs at once (default 2), longest
# first, and skips every run whose result file is already there, so a stopped
# run resumes. `one` is a single run: it calls signoff, whose exit status is
# 1 when a row misses, and keeps the status, the time and the output in
# DIR/CROSSING/BENCH.txt. `report` judges every kept run and writes the
# generated tables of doc/crossings.rst (default doc/crossings_tables.rst).

source [file join [file dirname [file normalize [info script]]] .. options.tcl]
source [file join [file dirname [file normalize [info script]]] .. path ngspice.tcl]

namespace eval crossings {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]

    # Name, configuration, process, supply and temperature. An empty supply
    # and temperature keep the corner's own, as the wiring crossings do.
    variable crossings {
        ss_cold_low   signoff/tro.toml    ss 1.08 -40
        ss_cold_high  signoff/tro.toml    ss 1.32 -40
        ff_hot_low    signoff/tro.toml    ff 1.08 125
        ff_hot_high   signoff/tro.toml    ff 1.32 125
        sf_low_cold   signoff/tro.toml    sf 1.08 -40
        sf_low_hot    signoff/tro.toml    sf 1.08 125
        fs_low_cold   signoff/tro.toml    fs 1.08 -40
        fs_low_hot    signoff/tro.toml    fs 1.08 125
        rc_ff         signoff/tro_rc.toml ff {}   {}
        rc_ss         signoff/tro_rc.toml ss {}   {}
    }

    # Benches that every crossing runs, by block, and the crossings whose
    # calibrated code also runs the track bench (at the crossing's
    # temperature; the bench sweeps the supply itself)
    variable blocks {
        tristate_inverter {tristate}
        delay_cell        {ring}
        delay_pair        {pair pair_select strip}
        decoders          {decoder}
        output_buffer     {buffer}
        tro               {startup span standby}
    }
    variable track_crossings {sf_low_cold sf_low_hot fs_low_cold fs_low_hot}

    # Rows specified at 27 C: at a crossing at another temperature their
    # figures are reported beside the row, not judged
    variable room_temp 27

    # Files that hold the rows
    variable configs {signoff/tro.toml signoff/tro.limits.toml}

    # The TRO's benches run on the same configuration with ngspice's KLU
    # solver, which at ss, -40 C costs about a 25th of the default solver's
    # time and gives the same crossings (signoff/crossings.toml). The standby
    # bench, an operating point, does too: at ss, 1.08 V, -40 C the default
    # solver found no operating point in signoff's 30 minutes, and KLU found
    # one in 8 s. The cells' benches keep the default solver, under which the
    # decoder's operating point converges there and KLU's does not. The long
    # benches set the order of the runs.
    variable klu_benches  {startup span track standby}
    variable long_benches {startup span track}
    variable klu_configs {
        signoff/tro.toml    signoff/crossings.toml
        signoff/tro_rc.toml signoff/crossings_rc.toml
    }
}

# ------------------------------------------------------------------------------
# Crossings and runs
# ------------------------------------------------------------------------------
# Settings of a crossing: a dict of name, config, process, vdd and temp
proc crossings::crossing {name} {
    variable crossings
    foreach {key config process vdd temp} $crossings {
        if {$key eq $name} {
            return [dict create name $key config $config process $process vdd $vdd temp $temp]
        }
    }
    error "no crossing named '$name'"
}

proc crossings::names {} {
    variable crossings
    set names {}
    foreach {name config process vdd temp} $crossings {
        lappend names $name
    }
    return $names
}

# Benches of a crossing, in block order
proc crossings::benches {name} {
    variable blocks
    variable track_crossings
    set benches {}
    foreach {block list} $blocks {
        lappend benches {*}$list
    }
    if {$name in $track_crossings} {
        lappend benches track
    }
    return $benches
}

# signoff's command line of one run, with its own output folder
proc crossings::command {name bench dir} {
    variable klu_benches
    variable klu_configs
    set settings [crossing $name]
    set config [dict get $settings config]
    if {$bench in $klu_benches} {
        set config [dict get $klu_configs $config]
    }
    set command [list signoff sim $config $bench --corner [dict get $settings process]]
    if {$bench ne "track" && [dict get $settings vdd] ne ""} {
        lappend command --at vdd=[dict get $settings vdd]
    }
    if {[dict get $settings temp] ne ""} {
        lappend command --at temp=[dict get $settings temp]
    }
    lappend command --out [file join $dir $name $bench] -j 1
    return $command
}

proc crossings::result_file {dir name bench} {
    return [file join $dir $name $bench.txt]
}

# Rough cost order, longest first: the TRO's transient benches (KLU), three
# times as long with wire resistance; the cells' benches, about 25 times as
# long at ss, -40 C under the default solver
proc crossings::weight {name bench} {
    variable long_benches
    set settings [crossing $name]
    if {$bench in $long_benches} {
        set weight 100
    } elseif {[dict get $settings process] eq "ss" && [dict get $settings temp] eq "-40"} {
        set weight 25
    } else {
        set weight 1
    }
    if {[string match rc_* $name]} {
        set weight [expr {$weight * 3}]
    }
    return $weight
}

# Runs still to make, as {name bench} pairs, longest first; ONLY limits the
# crossings
proc crossings::todo {dir only} {
    set runs {}
    foreach name [names] {
        if {[llength $only] && $name ni $only} {
            continue
        }
        foreach bench [benches $name] {
            if {![file isfile [result_file $dir $name $bench]]} {
                lappend runs [list $name $bench [weight $name $bench]]
            }
        }
    }
    return [lmap run [lsort -integer -decreasing -index 2 $runs] {lrange $run 0 1}]
}

# One run: signoff's status, wall time and output, kept in the result file.
# Fails only when signoff cannot be started or the file cannot be written.
proc crossings::one {name bench dir} {
    variable root
    cd $root
    set command [command $name $bench $dir]
    set begun [clock milliseconds]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "signoff did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        set output [string trimright [string map {"child process exited abnormally" ""} $output]]
    }
    set seconds [expr {([clock milliseconds] - $begun) / 1000.0}]
    file mkdir [file join $dir $name]
    set channel [open [result_file $dir $name $bench] w]
    puts $channel "# crossing $name, bench $bench: $command"
    puts $channel "exit $status"
    puts $channel [format "seconds %.1f" $seconds]
    puts $channel $output
    close $channel
}

proc crossings::run {arguments} {
    variable root
    set options [options::parse $arguments [dict create jobs 2 only "" dir [file join $root build crossings]]]
    set only [split [dict get $options only] ,]
    foreach name $only {
        crossing $name
    }
    set dir [file normalize [dict get $options dir]]
    set runs [todo $dir $only]
    puts "crossings: [llength $runs] runs to make, [dict get $options jobs] at once"
    set commands [lmap run $runs {
        list [info nameofexecutable] [file join $::crossings::home crossings.tcl] one {*}$run -dir $dir
    }]
    variable started $runs
    set results [spice::run_jobs $commands [dict get $options jobs] crossings::ended]
    set failed 0
    foreach run $runs result $results {
        if {[dict get $result status] ne "0"} {
            puts "crossings: $run: [string trim [dict get $result output]]"
            set failed 1
        }
    }
    if {$failed} {
        error "some runs could not be made"
    }
}

proc crossings::ended {index result} {
    variable started
    puts [format "crossings: %s ended after %.0f s (%s)" [lindex $started $index] \
        [dict get $result wall_s] [clock format [clock seconds] -format %H:%M:%S]]
    flush stdout
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Rows of the [[spec]] tables of a TOML text: a dict by row name of figure,
# bench, at_room (1 when the row is specified at 27 C) and stretch
proc crossings::read_rows {text} {
    variable room_temp
    set rows [dict create]
    set block ""
    set fields {}
    foreach line [concat [split $text \n] {[end]}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$block eq "spec"} {
                foreach key {name figure} {
                    if {![dict exists $fields $key]} {
                        error "a \[\[spec\]\] table has no $key"
                    }
                }
                set figure [dict get $fields figure]
                if {![regexp {^([A-Za-z_0-9]+)\.([A-Za-z_0-9]+)$} $figure -> bench value]} {
                    error "row [dict get $fields name]: figure '$figure' is not BENCH.NAME"
                }
                set at_room 0
                if {[dict exists $fields at] &&
                    [regexp "temp\\s*=\\s*$room_temp\\M" [dict get $fields at]]} {
                    set at_room 1
                }
                set stretch [expr {[dict exists $fields stretch] && [dict get $fields stretch] eq "true"}]
                dict set rows [dict get $fields name] [dict create figure $figure bench $bench \
                    at_room $at_room stretch $stretch]
            }
            set block [expr {$line eq {[[spec]]} ? "spec" : ""}]
            set fields {}
            continue
        }
        if {$block eq "spec" && [regexp {^([a-z_]+)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            dict set fields $key [string trim $value \"]
        }
    }
    return $rows
}

proc crossings::rows {} {
    variable root
    variable configs
    set rows [dict create]
    foreach config $configs {
        set rows [dict merge $rows [read_rows [read_file [file join $root $config]]]]
    }
    return $rows
}

# Rows that a bench's figures fill, in the order of the files
proc crossings::bench_rows {rows bench} {
    set names {}
    dict for {name row} $rows {
        if {[dict get $row bench] eq $bench} {
            lappend names $name
        }
    }
    return $names
}

proc crossings::read_file {path} {
    if {![file isfile $path]} {
        error "file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
# Bounds of a limit as signoff prints it: "at most 380", "at least 1.3" or
# "at least 1.5, at most 2.5", as a dict of min and max (either may be "")
proc crossings::bounds {text} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {[regexp "^at least ($number), at most ($number)\$" $text -> low high]} {
        return [dict create min $low max $high]
    }
    if {[regexp "^at most ($number)\$" $text -> high]} {
        return [dict create min "" max $high]
    }
    if {[regexp "^at least ($number)\$" $text -> low]} {
        return [dict create min $low max ""]
    }
    error "cannot read the limit '$text'"
}

# Margin of a value inside its bounds, in the row's unit: negative outside
proc crossings::margin {value bounds} {
    set margins {}
    if {[dict get $bounds min] ne ""} {
        lappend margins [expr {$value - [dict get $bounds min]}]
    }
    if {[dict get $bounds max] ne ""} {
        lappend margins [expr {[dict get $bounds max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Row lines of signoff's output: a dict by row name of status (met, missed
# or no value), value, unit, limit and where; any other "row" line fails
proc crossings::row_lines {output} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set found [dict create]
    foreach line [split $output \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {[regexp {^row ([A-Za-z_0-9]+), not measured: (.*)$} $line -> name message]} {
            set entry [dict create status "no value" value "" unit "" limit "" where "" \
                message $message]
        } elseif {[regexp "^row (\[A-Za-z_0-9\]+), (met|missed): ($number) ?(\\S*) \\((at \[^)\]+)\\) at (\[^;\]+)" \
                       $line -> name status value unit limit where]} {
            set entry [dict create status $status value $value unit $unit limit $limit \
                where [string trim $where] message ""]
        } else {
            error "cannot read signoff's line '$line'"
        }
        if {[dict exists $found $name]} {
            error "row $name is printed twice"
        }
        dict set found $name $entry
    }
    return $found
}

# Kept result of one run: a dict of status, seconds and output
proc crossings::read_result {path} {
    set text [read_file $path]
    set lines [split $text \n]
    if {![regexp {^exit (\d+)$} [lindex $lines 1] -> status] ||
        ![regexp {^seconds ([0-9.]+)$} [lindex $lines 2] -> seconds]} {
        error "$path: not a result file (no exit and seconds lines)"
    }
    return [dict create status $status seconds $seconds output [join [lrange $lines 3 end] \n]]
}

# Judgement of one run of BENCH at CROSSING (its settings) against ROWS: a
# dict by row name of verdict (met, missed, no value, reported or stretch),
# value, unit, limit, margin and note. signoff exits 1 when a row other than
# a stretch row misses or gives no value. Fails on a run that gave no row
# line for one of its rows, on an exit status that the rows do not explain,
# on signoff words that disagree with the limit, and on output that cannot
# be read.
proc crossings::judge {settings bench rows result} {
    variable room_temp
    set output [dict get $result output]
    if {![regexp -line {^Not a sign-off\.} $output]} {
        error "signoff's output has no closing line; the run did not end: [string range [string trim $output] end-300 end]"
    }
    set lines [row_lines $output]
    set judged [dict create]
    set failing 0
    foreach name [bench_rows $rows $bench] {
        if {![dict exists $lines $name]} {
            error "no figure for row $name in the $bench run"
        }
        set line [dict get $lines $name]
        set status [dict get $line status]
        set verdict $status
        set margin ""
        set note [dict get $line message]
        if {$status ne "no value"} {
            set bounds [bounds [dict get $line limit]]
            set margin [margin [dict get $line value] $bounds]
            set ours [expr {$margin >= 0 ? "met" : "missed"}]
            if {$ours ne $status} {
                error "row $name: signoff says $status, but [dict get $line value] against '[dict get $line limit]' is $ours"
            }
        }
        set row [dict get $rows $name]
        if {$status ne "met" && ![dict get $row stretch]} {
            set failing 1
        }
        set temp [dict get $settings temp]
        if {[dict get $row stretch]} {
            set verdict stretch
            set note "stretch row, $status"
        } elseif {[dict get $row at_room] && $temp ne "" && $temp != $room_temp} {
            set verdict reported
            set note "specified at $room_temp C; $status against its limit at $temp C"
        }
        dict set judged $name [dict create verdict $verdict value [dict get $line value] \
            unit [dict get $line unit] limit [dict get $line limit] margin $margin note $note]
    }
    set status [dict get $result status]
    if {$status != 0 && !$failing} {
        error "the $bench run failed (exit $status) with every row met: [string range [string trim $output] end-300 end]"
    }
    if {$status == 0 && $failing} {
        error "the $bench run passed (exit 0) with a row that is not met"
    }
    return $judged
}

# The worst of several judged figures of one row: a failure to give a value
# first, then the least margin. ENTRIES is a list of {crossing judged-row}.
proc crossings::worst {entries} {
    set worst ""
    foreach entry $entries {
        lassign $entry name row
        if {$worst eq ""} {
            set worst $entry
            continue
        }
        set other [lindex $worst 1]
        if {[dict get $other verdict] eq "no value"} {
            continue
        }
        if {[dict get $row verdict] eq "no value" ||
            [dict get $row margin] < [dict get $other margin]} {
            set worst $entry
        }
    }
    if {$worst eq ""} {
        error "no figure to pick the worst of"
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
# A judged row as a table cell: its value to four digits, and its verdict
# where that is not met
proc crossings::cell {row} {
    set verdict [dict get $row verdict]
    if {[dict get $row value] eq ""} {
        return [expr {$verdict eq "no value" ? "no value" : "no value ($verdict)"}]
    }
    set value [format %.4g [dict get $row value]]
    return [expr {$verdict eq "met" ? $value : "$value ($verdict)"}]
}

# Column heading of a row: its name, unit and limit, from the first run
# that printed them
proc crossings::heading {judged rows name} {
    set bench [dict get $rows $name bench]
    foreach crossing [dict keys $judged] {
        if {![dict exists $judged $crossing $bench $name]} {
            continue
        }
        set row [dict get $judged $crossing $bench $name]
        if {[dict get $row limit] ne ""} {
            return "``$name`` ([dict get $row unit], [dict get $row limit])"
        }
    }
    return "``$name`` (no run printed its limit)"
}

proc crossings::where {name} {
    set settings [crossing $name]
    if {[dict get $settings vdd] eq ""} {
        return "[dict get $settings process] sign-off corner, wires with resistance"
    }
    return "[dict get $settings process], [dict get $settings vdd] V, [dict get $settings temp] C"
}

proc crossings::table {title header lines} {
    set text [list $title [string repeat - [string length $title]] "" \
        ".. list-table::" "   :header-rows: 1" ""]
    foreach line [concat [list $header] $lines] {
        set first 1
        foreach value $line {
            lappend text [expr {$first ? "   * - $value" : "     - $value"}]
            set first 0
        }
    }
    return [join $text \n]\n
}

# Every kept run judged: a dict by crossing and bench of judged rows, and
# the seconds of each run
proc crossings::judge_all {dir rows} {
    set judged [dict create]
    set seconds [dict create]
    foreach name [names] {
        foreach bench [benches $name] {
            set path [result_file $dir $name $bench]
            set result [read_result $path]
            if {[catch {judge [crossing $name] $bench $rows $result} found]} {
                error "$name, $bench: $found"
            }
            dict set judged $name $bench $found
            dict set seconds $name $bench [dict get $result seconds]
        }
    }
    return [list $judged $seconds]
}

proc crossings::report {arguments} {
    variable root
    variable blocks
    variable track_crossings
    set options [options::parse $arguments [dict create dir [file join $root build crossings] \
        out [file join $root doc crossings_tables.rst]]]
    set dir [dict get $options dir]
    set rows [rows]
    lassign [judge_all $dir $rows] judged seconds

    set text [list ".. Generated by bench/crossings/crossings.tcl report from the runs in" \
        "   build/crossings at commit [options::revision $root]; do not edit." ""]
    foreach {block list} $blocks {
        set names {}
        foreach bench $list {
            lappend names {*}[bench_rows $rows $bench]
        }
        set header [list Crossing]
        foreach name $names {
            lappend header [heading $judged $rows $name]
        }
        set lines {}
        foreach crossing [names] {
            set line [list [where $crossing]]
            foreach name $names {
                lappend line [cell [dict get $judged $crossing [dict get $rows $name bench] $name]]
            }
            lappend lines $line
        }
        set line [list "worst, judged rows"]
        foreach name $names {
            set entries {}
            foreach crossing [names] {
                set row [dict get $judged $crossing [dict get $rows $name bench] $name]
                if {[dict get $row verdict] in {met missed "no value"}} {
                    lappend entries [list $crossing $row]
                }
            }
            if {[llength $entries]} {
                lassign [worst $entries] crossing row
                lappend line "[cell $row] at [where $crossing]"
            } else {
                lappend line "none judged"
            }
        }
        lappend lines $line
        lappend text [table "Crossings: $block" $header $lines]
    }

    set header [list Crossing]
    foreach name [bench_rows $rows track] {
        lappend header [heading $judged $rows $name]
    }
    set lines {}
    foreach crossing $track_crossings {
        set line [list [where $crossing]]
        foreach name [bench_rows $rows track] {
            lappend line [cell [dict get $judged $crossing track $name]]
        }
        lappend lines $line
    }
    lappend text [table "Crossings: track at the calibrated code" $header $lines]

    set header [list Crossing]
    set all {}
    foreach {block list} $blocks {
        lappend all {*}$list
    }
    lappend all track
    foreach bench $all {
        lappend header $bench
    }
    set lines {}
    foreach crossing [names] {
        set line [list [where $crossing]]
        foreach bench $all {
            if {[dict exists $seconds $crossing $bench]} {
                lappend line [format %.0f [dict get $seconds $crossing $bench]]
            } else {
                lappend line ""
            }
        }
        lappend lines $line
    }
    lappend text [table "Crossings: wall seconds of each run on one core" $header $lines]

    set channel [open [dict get $options out] w]
    puts -nonewline $channel [join $text \n]
    close $channel
    puts "crossings: wrote [dict get $options out]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set arguments [lassign $::argv mode]
    set status [catch {
        switch -- $mode {
            run {
                crossings::run $arguments
            }
            one {
                set options [lassign $arguments name bench]
                crossings::crossing $name
                if {$bench ni [crossings::benches $name]} {
                    error "crossing $name has no bench '$bench'"
                }
                set options [options::parse $options [dict create dir [file join $crossings::root build crossings]]]
                crossings::one $name $bench [dict get $options dir]
            }
            report {
                crossings::report $arguments
            }
            default {
                error "use run, one or report, not '$mode'"
            }
        }
    } message]
    if {$status} {
        puts stderr "crossings: $message"
        exit 1
    }
}
