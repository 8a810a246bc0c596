# ------------------------------------------------------------------------------
# sta.tcl  OpenSTA setup check of the critical-path replica
# ------------------------------------------------------------------------------
foreach part {fpath.tcl ../options.tcl} {
    source [file join [file dirname [file normalize [info script]]] $part]
}

namespace eval sta {
    variable root $::fpath::root
    variable program sta

    # Liberty conditions of the kit at the chain's supplies
    variable libraries {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}

    variable module path_replica
    variable clock  clk
    variable digits 5
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
proc sta::settings {arguments} {
    variable root
    variable libraries

    set settings [dict create depth $::chain::depth liberty typ_1p20V_25C]
    set settings [options::parse $arguments $settings]

    set depth [dict get $settings depth]
    if {![string is integer -strict $depth] || $depth < 1} {
        error "depth must be a positive integer, not '$depth'"
    }
    if {[dict get $settings liberty] ni $libraries} {
        error "liberty must be one of [join $libraries {, }], not '[dict get $settings liberty]'"
    }
    dict set settings dir [file join $root build path sta_[dict get $settings liberty]_d$depth]
    return $settings
}

proc sta::liberty_file {name} {
    set path [spice::kit_path libs.ref sg13g2_stdcell lib sg13g2_stdcell_$name.lib]
    if {![file readable $path]} {
        error "Liberty file not found: $path"
    }
    return $path
}

# Library slew of a linear ramp, as a fraction of its 0-100 % time, from the
# slew thresholds and derating in the library header
proc sta::slew_fraction {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set end [string first "cell (" $text]
    set header [string range $text 0 [expr {$end < 0 ? "end" : $end}]]

    set values [dict create lower 20 upper 80 derate 1]
    foreach {key attribute} {lower slew_lower_threshold_pct upper slew_upper_threshold_pct} {
        set found {}
        foreach edge {rise fall} {
            if {[regexp "\\m${attribute}_$edge\\s*:\\s*(\[^;\\s\]+)\\s*;" $header - value]} {
                lappend found $value
            }
        }
        if {[llength [lsort -unique -real $found]] > 1} {
            error "$path: $attribute differs between rise and fall ([join $found { and }])"
        }
        if {[llength $found]} {
            dict set values $key [lindex $found 0]
        }
    }
    if {[regexp {\mslew_derate_from_library\s*:\s*([^;\s]+)\s*;} $header - derate]} {
        dict set values derate $derate
    }
    set span [expr {[dict get $values upper] - [dict get $values lower]}]
    return [expr {$span / 100.0 * [dict get $values derate]}]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Tied inputs are written as 1'b1 and 1'b0, as the bench ties them straight
# to its rails. OpenSTA propagates these constants, which disables the xor2 arc
# conditioned on B and the other gates' side-input arcs. Tie cells give the same
# path, because OpenSTA also propagates their "1" and "0" functions.
#
# Note that the xor2 output slew is still the largest over every A to X arc,
# the disabled ones included, so the gate after each xor2 sees a slower edge
# than the B-low arc gives and the chain reads about 1.7 % slower than a hand
# sum of the Liberty tables.
proc sta::constant {level} {
    switch -- $level {
        high    {return 1'b1}
        low     {return 1'b0}
        default {error "tie level must be high or low, not '$level'"}
    }
}

proc sta::connections {pins} {
    set list {}
    foreach {pin net} $pins {
        lappend list ".$pin\($net\)"
    }
    return [join $list ", "]
}

proc sta::verilog {depth} {
    variable module
    variable clock

    lassign $::chain::flop flop clock_pin data output reset held
    lassign $::chain::load load_cell load_input load_output
    set gates [fpath::chain_gates $depth]

    set lines [list "// Critical-path replica, $depth gates" \
                   "module $module ($clock, launch_d);" \
                   "  input $clock;" \
                   "  input launch_d;" ""]
    for {set k 0} {$k <= $depth} {incr k} {
        lappend lines "  wire n$k;"
    }
    lappend lines ""

    lappend lines "  $flop launch ([connections [list $clock_pin $clock $data launch_d $reset [constant $held] $output n0]]);"
    set k 0
    foreach gate $gates {
        lassign $gate cell input out - tied
        set pins [list $input n$k]
        foreach {pin level} $tied {
            lappend pins $pin [constant $level]
        }
        incr k
        lappend pins $out n$k
        lappend lines "  $cell gate$k ([connections $pins]);"
        lappend lines "  $load_cell load$k ([connections [list $load_input n$k $load_output {}]]);"
    }
    lappend lines "  $flop capture ([connections [list $clock_pin $clock $data n$depth $reset [constant $held] $output {}]]);"
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Constraints and OpenSTA script
# ------------------------------------------------------------------------------
# Ideal clock with no latency or uncertainty. The transition is the library
# slew of the bench's linear clock ramp.
proc sta::sdc {period_ns transition_ns} {
    variable clock
    return [join [list \
        "set_units -time ns -capacitance pF" \
        [format "create_clock -name %s -period %.4f \[get_ports %s\]" $clock $period_ns $clock] \
        [format "set_clock_transition %.4f \[get_clocks %s\]" $transition_ns $clock]] \n]\n
}

proc sta::script {liberty dir depth} {
    variable module
    variable digits
    lassign $::chain::flop - clock_pin data output
    set instances [expr {2 * $depth + 2}]
    set check "report_checks -path_delay max -format full_clock_expanded -digits $digits\
        -from \[get_pins launch/$clock_pin\] -to \[get_pins capture/$data\]"

    set lines [list \
        [list read_liberty $liberty] \
        [list read_verilog [file join $dir chain.v]] \
        "if {!\[link_design $module\]} {" \
        "    puts stderr \"link_design $module failed\"" \
        "    exit 1" \
        "}" ""]

    # A missing cell only warns and becomes a black box
    lappend lines \
        "set count 0" \
        "foreach instance \[get_cells *\] {" \
        "    set cell \[get_property \$instance ref_name\]" \
        "    if {!\[llength \[get_lib_cells -quiet */\$cell\]\]} {" \
        "        puts stderr \"instance \[get_full_name \$instance\] has no Liberty cell \$cell\"" \
        "        exit 1" \
        "    }" \
        "    incr count" \
        "}" \
        "if {\$count != $instances} {" \
        "    puts stderr \"\$count instances linked, not $instances\"" \
        "    exit 1" \
        "}" ""
    lappend lines [list read_sdc [file join $dir constraints.sdc]] ""

    foreach {name through} [list worst "" launch_rise "-rise_through \[get_pins launch/$output\]" \
                                launch_fall "-fall_through \[get_pins launch/$output\]"] {
        lappend lines [list sta::redirect_file_begin [file join $dir $name.rpt]]
        lappend lines "report_units"
        lappend lines [string trim "$check $through"]
        lappend lines "sta::redirect_file_end"
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
proc sta::time_scale {text} {
    set found [regexp -all -inline -line {^\s*time\s+(\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "sta report: no time unit line (report_units)"
    }
    set unit [lindex $found 1]
    if {![regexp {^([0-9.]*)(fs|ps|ns|us)$} $unit - scale prefix]} {
        error "sta report: cannot read time unit '$unit'"
    }
    if {$scale eq ""} {
        set scale 1
    }
    if {![string is double -strict $scale]} {
        error "sta report: cannot read time unit '$unit'"
    }
    return [expr {$scale * [dict get {fs 1e-3 ps 1.0 ns 1e3 us 1e6} $prefix]}]
}

# One path of report_checks -format full_clock_expanded, times in ps. Each row
# of the path table has its numbers (any fields, then delay and time) and a
# description that may start with an edge mark.
proc sta::parse_report {text} {
    if {[string trim $text] eq ""} {
        error "sta report is empty"
    }
    set scale [time_scale $text]
    set result [dict create]
    foreach key {Startpoint Endpoint} {
        if {![regexp -line "^$key: (\\S+)" $text - name]} {
            error "sta report: no $key line"
        }
        dict set result [string tolower $key] $name
    }
    if {![regexp -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $text - slack status]} {
        error "sta report: no slack line"
    }

    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+\s+)*Time\s+Description\s*$} $line]} {
            set inside 1
            continue
        }
        if {!$inside || [string trim $line] eq "" || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp {slack \((MET|VIOLATED)\)} $line]} {
            break
        }
        if {![regexp {^\s*((?:-?[0-9]+\.[0-9]+\s+)+)(?:([\^v])\s+)?([A-Za-z].*)$} $line - numbers edge description]} {
            error "cannot parse sta report line '$line'"
        }
        set numbers [regexp -all -inline {\S+} $numbers]
        set time [lindex $numbers end]
        set delay [expr {[llength $numbers] > 1 ? [lindex $numbers end-1] : ""}]
        lappend rows [list $delay $time $edge [string trim $description]]
    }
    if {!$inside} {
        error "sta report: no path table"
    }

    set section arrival
    set clock_edges {}
    set pins {}
    foreach row $rows {
        lassign $row delay time edge description
        if {[regexp {^clock \S+ \((rise|fall) edge\)$} $description]} {
            lappend clock_edges $time
        }
        if {$section eq "arrival" && $edge ne ""} {
            lappend pins [list [lindex $description 0] $edge $delay]
        }
        if {$description eq "data arrival time" && $section eq "arrival"} {
            dict set result arrival $time
            set section required
        }
        if {$description eq "library setup time"} {
            dict set result setup [expr {-$delay}]
        }
    }
    foreach {key what} {arrival "data arrival time" setup "library setup time"} {
        if {![dict exists $result $key]} {
            error "sta report: no $what line"
        }
    }
    if {[llength $clock_edges] != 2} {
        error "sta report: [llength $clock_edges] clock edge lines, not 2 (launch and capture)"
    }

    # The start point's last pin in the arrival section is its output
    set launch {}
    foreach pin $pins {
        if {[string match "[dict get $result startpoint]/*" [lindex $pin 0]]} {
            set launch $pin
        }
    }
    if {![llength $launch]} {
        error "sta report: no pin of the start point [dict get $result startpoint] in the data path"
    }
    lassign $launch - launch_edge tcq
    set edges {^ rise v fall}
    dict set result launch [dict get $edges $launch_edge]
    dict set result capture [dict get $edges [lindex $pins end 1]]
    dict set result tcq $tcq
    dict set result period [expr {[lindex $clock_edges 1] - [lindex $clock_edges 0]}]
    dict set result slack $slack
    dict set result status $status

    foreach key {arrival setup tcq period slack} {
        dict set result $key [expr {$scale * [dict get $result $key]}]
    }

    # Rounded figures must close the check to within two steps of the last digit
    set decimals [string length [lindex [split $slack .] 1]]
    set tolerance [expr {2.0 * $scale * 10.0 ** -$decimals}]
    set closure [expr {[dict get $result period] - [dict get $result setup]
                       - [dict get $result arrival] - [dict get $result slack]}]
    if {abs($closure) > $tolerance} {
        error [format "sta report: period - setup - arrival - slack is %.3f ps, not zero" $closure]
    }
    return $result
}

proc sta::read_report {path} {
    if {![file isfile $path]} {
        error "sta report not written: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {parse_report $text} message]} {
        error "[file tail $path]: $message"
    }
    return $message
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
proc sta::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sta::run {settings} {
    variable program
    if {[auto_execok $program] eq ""} {
        error "$program (OpenSTA) not found on PATH"
    }
    set depth [dict get $settings depth]
    set dir [dict get $settings dir]
    set liberty [liberty_file [dict get $settings liberty]]
    set period_ns [fpath::window $depth]
    set transition_ns [expr {$fpath::ramp * [slew_fraction $liberty]}]

    file mkdir $dir
    foreach name {worst launch_rise launch_fall} {
        file delete [file join $dir $name.rpt]
    }
    write_file [file join $dir chain.v] [verilog $depth]
    write_file [file join $dir constraints.sdc] [sdc $period_ns $transition_ns]
    write_file [file join $dir run.tcl] [script $liberty $dir $depth]

    set log [file join $dir sta.log]
    set failed [catch {exec $program -no_init -no_splash -threads 1 -exit [file join $dir run.tcl] >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    # Any warning fails the run too, for a missing cell is only a warning
    set lines [regexp -all -inline -line {^(?:Error|Warning).*$} $text]
    if {$failed || [llength $lines]} {
        foreach line [lrange [split [string trim $text] \n] end-2 end] {
            if {$line ni $lines} {
                lappend lines $line
            }
        }
        error "OpenSTA run failed (see $log):\n[join $lines \n]"
    }

    set reports [dict create]
    foreach name {worst launch_rise launch_fall} {
        dict set reports $name [read_report [file join $dir $name.rpt]]
    }
    return [figures $reports $depth $period_ns]
}

# Worst path and each launch, checked against the chain's sense
proc sta::figures {reports depth period_ns} {
    lassign [fpath::arrivals [fpath::chain_inversions $depth]] - rise_arrives - fall_arrives
    dict for {name report} $reports {
        if {[dict get $report startpoint] ne "launch" || [dict get $report endpoint] ne "capture"} {
            error "$name.rpt: path from [dict get $report startpoint] to [dict get $report endpoint], not launch to capture"
        }
        if {[dict get $report status] ne "MET"} {
            error "$name.rpt: setup violated at a $period_ns ns clock, which must hold the whole path"
        }
    }
    foreach launch {rise fall} arrives [list $rise_arrives $fall_arrives] {
        set report [dict get $reports launch_$launch]
        if {[dict get $report launch] ne $launch || [dict get $report capture] ne $arrives} {
            error "launch_$launch.rpt: a $launch launch reaches D as [dict get $report capture], not $arrives as chain.tcl gives"
        }
    }

    set worst [dict get $reports worst]
    set slowest [expr {[dict get $reports launch_rise slack] <= [dict get $reports launch_fall slack] ? "rise" : "fall"}]
    if {[dict get $worst slack] != [dict get $reports launch_$slowest slack]} {
        error "worst path slack [dict get $worst slack] ps is not the smaller launch slack"
    }

    set result [dict create worst_launch [dict get $worst launch] clock_ps [dict get $worst period]]
    foreach launch {rise fall} {
        set report [dict get $reports launch_$launch]
        dict set result tcq_${launch}_ps [dict get $report tcq]
        dict set result chain_${launch}_ps [expr {[dict get $report arrival] - [dict get $report tcq]}]
        dict set result setup_${launch}_ps [dict get $report setup]
        dict set result launch_${launch}_ps [expr {[dict get $report period] - [dict get $report slack]}]
    }
    dict set result arrival_ps [dict get $worst arrival]
    dict set result setup_ps [dict get $worst setup]
    dict set result period_ps [expr {[dict get $worst period] - [dict get $worst slack]}]
    dict set result f_sta_mhz [expr {1e6 / [dict get $result period_ps]}]
    return $result
}

proc sta::report {settings result} {
    set depth [dict get $settings depth]
    set channel [open [file join [dict get $settings dir] worst.rpt] r]
    set text [read $channel]
    close $channel
    puts [string trim [string range $text [string first Startpoint: $text] end]]\n
    puts [format "OpenSTA setup check at %s, %d gates, %d inversions, %.0f ps clock, worst launch %s" \
        [dict get $settings liberty] $depth [fpath::chain_inversions $depth] \
        [dict get $result clock_ps] [dict get $result worst_launch]]
    foreach name {tcq_rise_ps chain_rise_ps setup_rise_ps launch_rise_ps
                  tcq_fall_ps chain_fall_ps setup_fall_ps launch_fall_ps
                  arrival_ps setup_ps period_ps f_sta_mhz} {
        puts [format "%-15s = %.2f" $name [dict get $result $name]]
    }
}

proc sta::main {arguments} {
    set settings [settings $arguments]
    report $settings [run $settings]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sta::main $::argv} message]} {
        puts stderr "sta: $message"
        exit 1
    }
}
