# ------------------------------------------------------------------------------
# calibrate.tcl  TRO code per corner below the critical path
# ------------------------------------------------------------------------------
# tclsh calibration/calibrate.tcl [-jobs N] [-processes P...] [-netlist FILE]
#     [-rank DIV] [-out FOLDER]
# tclsh calibration/calibrate.tcl check [-codes FILE] [-netlist FILE] [-table FILE]
#
# Writes codes.tcl, rank.csv, confirm.csv and report.txt into calibration/
# (or -out). Rank decks keep their results under build/calibration and the
# accurate runs under build/tro, each with a key of its deck and netlist, so
# a stopped calibration resumes.

foreach part {model.tcl ../bench/tro/sweep.tcl ../bench/path/table.tcl ../bench/tro/track.tcl} {
    source [file join [file dirname [file normalize [info script]]] {*}[file split $part]]
}

namespace eval calib {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]

    # Rank decks: the fit codes and two check codes inside Length 4 to 7,
    # at the short form's cap or at the accurate step (-rank)
    variable short_div   25
    variable check_codes {{5 4} {7 7}}

    # Conditions of least predicted margin that a code runs before the rest,
    # so that a code that misses stops early
    variable miss_first 3

    # Residual errors of a margin, in %: the accurate step's bound (both
    # ways of the accurate step lie within 0.1 % of the run at 1/800,
    # Nonaring critical-path replica, section 7) and the path table's point
    # tolerance (section 4.2). The setup bisection's last bracket is added
    # from the table (bracket_part).
    variable step_bound  0.1
    variable table_bound [expr {100.0 * $::table::tolerance}]

    # Fixed clock of the guardband: the path at its slowest sign-off point
    variable fixed_point {ss 1.08 125}
    variable guard_vdd   1.20
}

# ------------------------------------------------------------------------------
# Conditions and the path
# ------------------------------------------------------------------------------
proc calib::conditions {process} {
    set found {}
    foreach temp $::table::temps {
        foreach vdd $::table::supplies {
            lappend found [list $process $vdd $temp]
        }
    }
    return $found
}

# The setup bisection's last bracket over the shortest path period, in %
proc calib::bracket_part {rows} {
    lassign $::fpath::bracket low high
    set last [expr {double($high - $low) / (2 ** $::fpath::steps)}]
    set shortest ""
    dict for {key row} $rows {
        set period [dict get $row period_ps]
        if {$shortest eq "" || $period < $shortest} {
            set shortest $period
        }
    }
    return [list [expr {100.0 * $last / $shortest}] $last $shortest]
}

proc calib::f_path {rows condition} {
    set key [table::key {*}$condition]
    if {![dict exists $rows $key]} {
        error "path table: no row for $key"
    }
    return [dict get $rows $key f_path_mhz]
}

# ------------------------------------------------------------------------------
# Rank decks
# ------------------------------------------------------------------------------
proc calib::rank_codes {} {
    variable check_codes
    return [concat $::model::fit_codes $check_codes]
}

proc calib::code_name {code} {
    return l[lindex $code 0]s[lindex $code 1]
}

proc calib::rank_settings {condition netlist div} {
    lassign $condition process vdd temp
    set settings [trofreq::settings [list -process $process -vdd $vdd -temp $temp \
        -length 0 -sensitivity 0 -netlist $netlist -div $div]]
    set volts [string map {. p} [format %.2f $vdd]]
    set name [format %s_%s_%sc [dict get $settings process] $volts [string map {- m} [format %g $temp]]]
    dict set settings dir [file join $::calib::root build calibration rank div$div $name]
    return $settings
}

proc calib::rank_deck {settings} {
    variable short_div
    set div [dict get $settings div]
    if {$div == $short_div} {
        set title "TRO codes of the delay model at the short form's cap"
    } elseif {$div == $::trofreq::cap_div} {
        set title "TRO codes of the delay model at the accurate step"
    } else {
        set title "TRO codes of the delay model at 1/$div of the Length 0 period"
    }
    set lines [list $title]
    lappend lines {*}[trofreq::circuit_lines $settings]
    lappend lines {*}[trofreq::probe_lines]
    foreach code [rank_codes] {
        lappend lines {*}[trofreq::code_lines {*}$code $div]
        set name [code_name $code]
        foreach {suffix value} {first $&tfirst last $&tlast high $&thigh low $&tlow retries $retries} {
            lappend lines "echo \"${name}_$suffix = $value\""
        }
        lappend lines "destroy all" ""
    }
    foreach {name value} {supply $supply probe_period $probe simulated $simulated} {
        lappend lines "echo \"$name = $value\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc calib::rank_names {} {
    set names {supply probe_period simulated}
    foreach code [rank_codes] {
        foreach suffix {first last high low retries} {
            lappend names [code_name $code]_$suffix
        }
    }
    return $names
}

# Periods in ns of the rank codes from the log of one rank deck
proc calib::rank_figures {text vdd} {
    set values [spice::measures $text [rank_names]]
    spice::require $values [rank_names] "the rank deck"
    if {abs([dict get $values supply] - $vdd) > 1e-3} {
        error "supply in the rank deck is [dict get $values supply] V, not the $vdd V asked for"
    }
    set found [dict create probe_period_ns [expr {1e9 * [dict get $values probe_period]}] \
        simulated_ns [dict get $values simulated]]
    foreach code [rank_codes] {
        set name [code_name $code]
        foreach suffix {first last high low} {
            if {[dict get $values ${name}_$suffix] <= 0} {
                error "the rank deck gives ${name}_$suffix = [dict get $values ${name}_$suffix]; CLK did not cross its levels in the window"
            }
        }
        set period [expr {1e9 * ([dict get $values ${name}_last] - [dict get $values ${name}_first])}]
        model::check_period $period "the rank deck's period of code ($code)"
        dict set found ${name}_period_ns $period
        dict set found ${name}_retries [expr {int([dict get $values ${name}_retries])}]
    }
    return $found
}

# One rank deck, run by a worker: prints its figures
proc calib::rank_run {arguments} {
    set options [options::parse $arguments [dict create process "" vdd "" temp "" netlist "" dir "" \
        div ""]]
    set settings [rank_settings [list [dict get $options process] [dict get $options vdd] \
        [dict get $options temp]] [dict get $options netlist] [dict get $options div]]
    dict set settings dir [dict get $options dir]
    set text [spice::simulate [dict get $settings dir] rank [rank_deck $settings]]
    dict for {name value} [rank_figures $text [dict get $settings vdd]] {
        puts "$name = [expr {[string match *_retries $name] ? $value : [format %.6f $value]}]"
    }
}

proc calib::rank_key {settings} {
    return [digest::text "[rank_deck $settings]\n[digest::file [dict get $settings netlist]]"]
}

# Rank figures of every condition, run where not cached
proc calib::rank_all {conditions netlist div jobs} {
    variable home
    set runs {}
    foreach condition $conditions {
        set settings [rank_settings $condition $netlist $div]
        lassign $condition process vdd temp
        set command [list [info nameofexecutable] [file join $home calibrate.tcl] rank-run \
            -process $process -vdd $vdd -temp $temp -netlist $netlist -div $div \
            -dir [dict get $settings dir]]
        lappend runs [list [dict get $settings dir] [rank_key $settings] $command "rank $condition"]
    }
    set required [lmap code [rank_codes] {string cat [code_name $code] _period_ns}]
    set results [dict create]
    foreach condition $conditions found [sweep::run_cached $runs $required $jobs] {
        dict set results $condition $found
    }
    return $results
}

# ------------------------------------------------------------------------------
# Accurate runs
# ------------------------------------------------------------------------------
# Figures of each {code condition} at the accurate step, through the runs
# and cache of bench/tro/sweep.tcl
proc calib::accurate {points netlist jobs} {
    set all {}
    foreach point $points {
        lassign $point code condition
        lassign $condition process vdd temp
        lappend all [trofreq::settings [list -process $process -vdd $vdd -temp $temp \
            -length [lindex $code 0] -sensitivity [lindex $code 1] -netlist $netlist]]
    }
    set results [dict create]
    foreach point $points found [sweep::accurate $all $jobs] {
        dict set results $point $found
    }
    return $results
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
# Predicted least margin of every code at one corner: MODELS maps each
# condition to its coefficients and SCALE to the factor on the model there
proc calib::predicted {conditions models scale rows} {
    set predicted [dict create]
    foreach code [model::codes] {
        set margins [dict create]
        foreach condition $conditions {
            set period [expr {[dict get $scale $condition] * \
                [model::predict [dict get $models $condition] $code]}]
            dict set margins $condition [model::margin [f_path $rows $condition] $period]
        }
        dict set predicted $code [lindex [model::extremes $margins] 0]
    }
    return $predicted
}

# Predicted margin of one code at each condition, least first
proc calib::conditions_by_margin {code conditions models scale rows} {
    set pairs {}
    foreach condition $conditions {
        set period [expr {[dict get $scale $condition] * \
            [model::predict [dict get $models $condition] $code]}]
        lappend pairs [list [model::margin [f_path $rows $condition] $period] $condition]
    }
    return [lmap pair [lsort -real -index 0 $pairs] {lindex $pair 1}]
}

# Status of a code from its accurate margins so far
proc calib::status {margins count delta} {
    dict for {condition value} $margins {
        if {$value < $delta} {
            return misses
        }
    }
    return [expr {[dict size $margins] == $count ? "holds" : "open"}]
}

proc calib::main {arguments} {
    variable home
    variable root
    variable step_bound
    variable table_bound
    variable miss_first

    set options [options::parse $arguments [dict create jobs 2 processes $::trofreq::processes \
        netlist "" out $home rank $::trofreq::cap_div]]
    set div [dict get $options rank]
    if {![string is integer -strict $div] || $div < 1} {
        error "-rank must be a positive integer, not '$div'"
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive integer, not '$jobs'"
    }
    set netlist [dict get $options netlist]
    if {$netlist eq ""} {
        set netlist [file join $root build signoff tro netlists tro.spice]
    }
    if {![file isfile $netlist]} {
        error "TRO netlist not found: $netlist (run signoff's pex first, or -netlist)"
    }
    lassign [table::read_table $::table::file] header rows
    lassign [bracket_part $rows] bracket_pct bracket_ps shortest_ps
    set delta [expr {$step_bound + $table_bound + $bracket_pct}]
    set processes [dict get $options processes]

    # 1. Rank decks and the model at every condition
    set conditions {}
    foreach process $processes {
        lappend conditions {*}[conditions $process]
    }
    set rank [rank_all $conditions $netlist $div $jobs]
    set models [dict create]
    foreach condition $conditions {
        set periods [dict create]
        foreach code $::model::fit_codes {
            dict set periods $code [dict get $rank $condition [code_name $code]_period_ns]
        }
        dict set models $condition [model::fit $periods]
    }

    # 2. First code of each corner, from the uncorrected model, at all 15
    set first [dict create]
    set points {}
    foreach process $processes {
        set own [conditions $process]
        set unit [dict create]
        foreach condition $own {
            dict set unit $condition 1.0
        }
        set predicted [predicted $own $models $unit $rows]
        set code [model::first_holding [model::order $predicted] $predicted $delta]
        dict set first $process $code
        foreach condition $own {
            lappend points [list $code $condition]
        }
    }
    set accurate [accurate $points $netlist $jobs]

    # Correction at each condition, and the corrected order
    set scale [dict create]
    set orders [dict create]
    set predictions [dict create]
    foreach process $processes {
        set own [conditions $process]
        set code [dict get $first $process]
        foreach condition $own {
            set run [dict get $accurate [list $code $condition] period_ns]
            dict set scale $condition [expr {$run / [model::predict [dict get $models $condition] $code]}]
        }
        set predicted [predicted $own $models $scale $rows]
        dict set predictions $process $predicted
        dict set orders $process [model::order $predicted]
    }

    # 3. Search in rounds
    set done [dict create]
    set rounds 0
    while {[dict size $done] < [llength $processes]} {
        incr rounds
        set points {}
        foreach process $processes {
            if {[dict exists $done $process]} {
                continue
            }
            set own [conditions $process]
            set status [dict create]
            foreach code [model::codes] {
                set margins [accurate_margins $accurate $code $own $rows]
                if {[dict size $margins]} {
                    dict set status $code [status $margins [llength $own] $delta]
                }
            }
            set next [model::step [dict get $orders $process] $status]
            if {[lindex $next 0] eq "done"} {
                dict set done $process [lindex $next 1]
                continue
            }
            set code [lindex $next 1]
            set left [lmap condition [conditions_by_margin $code $own $models $scale $rows] {
                expr {[dict exists $accurate [list $code $condition]] ? [continue] : $condition}
            }]
            if {[llength $left] == [llength $own]} {
                set left [lrange $left 0 [expr {$miss_first - 1}]]
            }
            foreach condition $left {
                lappend points [list $code $condition]
            }
        }
        if {[llength $points]} {
            set accurate [dict merge $accurate [accurate $points $netlist $jobs]]
        }
    }

    # The calibrated code of a corner is its best confirmed code that holds
    set calibrated [dict create]
    foreach process $processes {
        set own [conditions $process]
        set best ""
        foreach code [model::codes] {
            set margins [accurate_margins $accurate $code $own $rows]
            if {[dict size $margins] && [status $margins [llength $own] $delta] eq "holds"} {
                set least [lindex [model::extremes $margins] 0]
                if {$best eq "" || $least < [lindex $best 1]} {
                    set best [list $code $least]
                }
            }
        }
        dict set calibrated $process [lindex $best 0]
    }

    set context [dict create delta $delta bracket_pct $bracket_pct bracket_ps $bracket_ps \
        shortest_ps $shortest_ps netlist_sum [digest::file $netlist] \
        table_sum [digest::file $::table::file] rounds $rounds \
        arguments $arguments processes $processes rank_div $div]
    write_outputs [dict get $options out] $context $rows $rank $models $first $scale \
        $predictions $accurate $calibrated
}

# Accurate margins of a code at the conditions run so far
proc calib::accurate_margins {accurate code conditions rows} {
    set margins [dict create]
    foreach condition $conditions {
        if {[dict exists $accurate [list $code $condition]]} {
            dict set margins $condition [model::margin [f_path $rows $condition] \
                [dict get $accurate [list $code $condition] period_ns]]
        }
    }
    return $margins
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
proc calib::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc calib::command_line {arguments} {
    return "tclsh calibration/calibrate.tcl [join [lmap word $arguments {expr {[llength $word] > 1 ? "\"$word\"" : $word}}]]"
}

proc calib::write_outputs {out context rows rank models first scale predictions accurate calibrated} {
    variable fixed_point
    variable guard_vdd
    variable root
    set command [command_line [dict get $context arguments]]
    set revision [options::revision $root]
    set netlist_sum [dict get $context netlist_sum]
    set processes [dict get $context processes]
    set delta [dict get $context delta]
    set lead [list "# generated by the command below at revision $revision; do not edit" \
        "# command $command" "# sha256 $netlist_sum netlist" \
        "# sha256 [dict get $context table_sum] path table"]

    # Code table
    set lines [list "# ------------------------------------------------------------------------------" \
        "# codes.tcl  Calibrated TRO code for each process corner" \
        "# ------------------------------------------------------------------------------" \
        {*}$lead [format "# guard delta %.4f %%" $delta] \
        "# Each entry is a corner's {Length Sensitivity}; bench/tro/track.tcl reads it." \
        "set codes {"]
    foreach process $processes {
        lappend lines "    $process {[dict get $calibrated $process]}"
    }
    lappend lines "}"
    write_text [file join $out codes.tcl] [join $lines \n]\n

    # Rank decks: short-form periods and the model at each condition
    set columns {process vdd_v temp_c}
    foreach code [rank_codes] {
        lappend columns [code_name $code]_ns
    }
    lappend columns a_ns b_ns c_ns e_ns correction probe_period_ns simulated_ns wall_s
    set lines [list {*}$lead "# rank decks at 1/[dict get $context rank_div] of the Length 0 period" \
        [join $columns ,]]
    set rank_wall 0.0
    foreach condition [dict keys $models] {
        set found [dict get $rank $condition]
        set row $condition
        foreach code [rank_codes] {
            lappend row [format %.5f [dict get $found [code_name $code]_period_ns]]
        }
        foreach name {a b c e} {
            lappend row [format %.5f [dict get $models $condition $name]]
        }
        lappend row [expr {[dict exists $scale $condition] ? [format %.5f [dict get $scale $condition]] : ""}]
        lappend row [format %.5f [dict get $found probe_period_ns]] \
            [format %.2f [dict get $found simulated_ns]] [format %.1f [dict get $found wall_s]]
        set rank_wall [expr {$rank_wall + [dict get $found wall_s]}]
        lappend lines [join $row ,]
    }
    write_text [file join $out rank.csv] [join $lines \n]\n

    # Accurate runs with the model's errors
    set lines [list {*}$lead \
        "process,vdd_v,temp_c,length,sensitivity,f_tro_mhz,period_ns,f_path_mhz,margin_pct,model_err_pct,corrected_err_pct,cap_ps,retries,simulated_ns,wall_s"]
    set accurate_wall 0.0
    set model_errors {}
    set corrected_errors {}
    foreach point [lsort -command calib::point_order [dict keys $accurate]] {
        lassign $point code condition
        set found [dict get $accurate $point]
        set period [dict get $found period_ns]
        set model [model::predict [dict get $models $condition] $code]
        set model_err [expr {100.0 * ($model - $period) / $period}]
        set corrected_err [expr {100.0 * ([dict get $scale $condition] * $model - $period) / $period}]
        set process [lindex $condition 0]
        if {$code ne [dict get $first $process]} {
            lappend corrected_errors [list $corrected_err $code $condition]
        }
        lappend model_errors [list $model_err $code $condition]
        set f_path [f_path $rows $condition]
        lappend lines [join [list {*}$condition {*}$code [format %.4f [dict get $found f_tro_mhz]] \
            [format %.5f $period] $f_path [format %.3f [model::margin $f_path $period]] \
            [format %.3f $model_err] [format %.3f $corrected_err] [format %.3f [dict get $found cap_ps]] \
            [dict get $found retries] [format %.2f [dict get $found simulated_ns]] \
            [format %.1f [dict get $found wall_s]]] ,]
        set accurate_wall [expr {$accurate_wall + [dict get $found wall_s]}]
    }
    write_text [file join $out confirm.csv] [join $lines \n]\n

    # Report
    set lines [list "Calibration report" {*}$lead ""]
    lappend lines [format "guard delta = %.4f %% (accurate step %.2f %%, path table %.2f %%, setup bracket %.2f ps over the shortest path period %.1f ps = %.4f %%)" \
        $delta $::calib::step_bound $::calib::table_bound [dict get $context bracket_ps] \
        [dict get $context shortest_ps] [dict get $context bracket_pct]]
    lappend lines "rank decks at 1/[dict get $context rank_div] of the Length 0 period"
    lappend lines "rounds of the search = [dict get $context rounds]"
    lappend lines [format "rank decks: %d, %.3f core-hours; accurate runs: %d, %.3f core-hours; together %.3f core-hours (each run's wall time on a core of its own, cached runs included)" \
        [dict size $rank] [expr {$rank_wall / 3600}] [dict size $accurate] [expr {$accurate_wall / 3600}] \
        [expr {($rank_wall + $accurate_wall) / 3600}]]

    # Model errors: the rank decks' check codes against the model, and the
    # accurate runs against the model with and without its correction
    set check_errors {}
    foreach condition [dict keys $models] {
        foreach code $::calib::check_codes {
            set run [dict get $rank $condition [code_name $code]_period_ns]
            set model [model::predict [dict get $models $condition] $code]
            lappend check_errors [list [expr {100.0 * ($model - $run) / $run}] $code $condition]
        }
    }
    foreach {name list} [list "model against the check codes of the rank decks" $check_errors \
            "model against the accurate runs, uncorrected" $model_errors \
            "corrected model against the accurate runs of the other codes" $corrected_errors] {
        if {![llength $list]} {
            lappend lines "$name: no runs"
            continue
        }
        set sorted [lsort -real -index 0 $list]
        lassign [lindex $sorted 0] low low_code low_condition
        lassign [lindex $sorted end] high high_code high_condition
        lappend lines [format "%s: %d points, from %+.3f %% (code %s at %s) to %+.3f %% (code %s at %s)" \
            $name [llength $list] $low $low_code $low_condition $high $high_code $high_condition]
    }
    lappend lines ""

    set f_fixed [f_path $rows $fixed_point]
    foreach process $processes {
        set own [conditions $process]
        set code [dict get $calibrated $process]
        lappend lines "corner $process: calibrated code ($code), first code ([dict get $first $process])"
        foreach confirmed [model::codes] {
            set margins [accurate_margins $accurate $confirmed $own $rows]
            if {![dict size $margins]} {
                continue
            }
            lassign [model::extremes $margins] least where
            lappend lines [format "  code (%s): predicted least %+.3f %%, accurate least %+.3f %% at %s over %d conditions, %s" \
                $confirmed [dict get $predictions $process $confirmed] $least $where [dict size $margins] \
                [status $margins [llength $own] $delta]]
        }
        set margins [accurate_margins $accurate $code $own $rows]
        lassign [model::extremes $margins] least low greatest high
        set by_point [dict create]
        dict for {condition value} $margins {
            dict set by_point [lrange $condition 1 2] $value
        }
        set parts [model::split $by_point]
        lappend lines [format "  least margin %.3f %% at %s, greatest %.3f %% at %s" $least $low $greatest $high]
        lappend lines [format "  split of the greatest: least %.3f %% + supply %.3f %% + temperature %.3f %%" \
            [dict get $parts least] [dict get $parts supply] [dict get $parts temperature]]
        set temp [corner_temperature $process]
        set condition [list $process $guard_vdd $temp]
        set point [list $code $condition]
        if {[dict exists $accurate $point]} {
            set f_path [f_path $rows $condition]
            set f_tro [dict get $accurate $point f_tro_mhz]
            lappend lines [format "  guardband at %s V, %s C: f_path %.4f MHz, f_tro %.4f MHz, fixed clock %.4f MHz, reduction %.1f %%" \
                $guard_vdd $temp $f_path $f_tro $f_fixed [model::guardband_reduction $f_path $f_fixed $f_tro]]
        }
    }
    set text [join $lines \n]\n
    write_text [file join $out report.txt] $text
    puts -nonewline $text
}

# Sign-off temperature of a process corner (tro.limits.toml's corners)
proc calib::corner_temperature {process} {
    return [dict get {tt 27 ss 125 ff -40 sf 27 fs 27} $process]
}

proc calib::point_order {a b} {
    lassign $a code_a condition_a
    lassign $b code_b condition_b
    set x [list [lindex $condition_a 0] {*}$code_a [lindex $condition_a 2] [lindex $condition_a 1]]
    set y [list [lindex $condition_b 0] {*}$code_b [lindex $condition_b 2] [lindex $condition_b 1]]
    foreach u $x v $y {
        if {$u ne $v} {
            if {[string is double -strict $u] && [string is double -strict $v]} {
                return [expr {$u < $v ? -1 : 1}]
            }
            return [string compare $u $v]
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
# The code table must come from the netlist and path table given and name
# a code for every corner
proc calib::check {arguments} {
    variable home
    variable root
    set options [options::parse $arguments [dict create codes [file join $home codes.tcl] \
        netlist [file join $root build signoff tro netlists tro.spice] table $::table::file]]
    set path [dict get $options codes]
    if {![file isfile $path]} {
        error "code table not found: $path"
    }
    set text [sweep::read_file $path]
    foreach {name option what} {netlist netlist "extracted TRO netlist" {path table} table "path table"} {
        set sums [regexp -all -inline -line "^# sha256 (\[0-9a-f\]{64}) $name\$" $text]
        if {[llength $sums] != 2} {
            error "code table $path has [expr {[llength $sums] / 2}] $name checksum lines, not one"
        }
        set file [dict get $options $option]
        if {![file isfile $file]} {
            error "$what not found: $file"
        }
        if {[digest::file $file] ne [lindex $sums 1]} {
            error "code table $path was made on another $name than $file; run calibration/calibrate.tcl again"
        }
    }
    set found {}
    foreach process $::trofreq::processes {
        lappend found "$process ([track::code $path $process])"
    }
    puts "code table matches the extracted TRO: [join $found {, }]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set status [catch {
        if {[lindex $::argv 0] eq "rank-run"} {
            calib::rank_run [lrange $::argv 1 end]
        } elseif {[lindex $::argv 0] eq "check"} {
            calib::check [lrange $::argv 1 end]
        } else {
            calib::main $::argv
        }
    } message]
    if {$status} {
        puts stderr "calibrate: $message"
        exit 1
    }
}
